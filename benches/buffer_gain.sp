* ------------------------------------------------------------------
* buffer_gain.sp   ADC buffer alone, gain into the sampler
* ------------------------------------------------------------------

.include cells/buffer.spice

* ---------------------------------------------------------------- device
xbuf      in   out   ibias   vdd  0  buffer

* ---------------------------------------------------------------- supply and input
vsupply   vdd        0          {vdd}
ibuf      ibias      0          100n
vsource   in         0          dc {vdd/2} ac 1

* ---------------------------------------------------------------- ADC sampler in track
xgaten    out     vdd  sample  0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep    out     0    sample  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample   sample  0    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---------------------------------------------------------------- figures
.control
save v(out) v(sample)
ac lin 1 1k 1k
let gain = mag(v(sample))
echo "gain = $&gain"
.endc

.end
