* ------------------------------------------------------------------
* antialias_buffer.sp   antialias filter and ADC buffer figures
* ------------------------------------------------------------------

.include cells/antialias.spice
.include cells/buffer.spice

* ---------------------------------------------------------------- device
xaa       in   aa    aa    ibias_aa   vdd  0  antialias
xbuf      aa   out   ibias_buf  vdd  0  buffer

* ---------------------------------------------------------------- supply and bias
vsupply   vdd        0          {vdd}
iaa       ibias_aa   0          100n
ibuf      ibias_buf  0          100n

* ---------------------------------------------------------------- input
* The source resistor is noiseless so that the noise figure is the
* filter's own.
vsource   source     0          dc {vdd/2} ac 1
rsource   source     in         100k noisy=0

* ---------------------------------------------------------------- sampler
* Track 20 us and hold 30 us.  The capacitor is cleared to 0 V during
* hold, and the clear switch opens 0.1 us before each track phase.
vtrack    track      0          pulse(0 {vdd} 30u 20n 20n 19.98u 50u)
vtrackb   track_b    0          pulse({vdd} 0 30u 20n 20n 19.98u 50u)
vclear    clear      0          pulse({vdd} 0 29.9u 20n 20n 20.18u 50u)
xgaten    out     track    sample  0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ADC gate, 1 um
xgatep    out     track_b  sample  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ADC gate, 1 um
xclear    sample  clear    0       0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears 1 pF in hold
xsample   sample  0        sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                         $ 1 pF

* A 0.2 mV settling bound needs a tighter tolerance than the default.
.options reltol=1e-5

* ---------------------------------------------------------------- figures
.control

* operating point
op
let idd_ua      = -i(vsupply)*1e6
let buf_shift_v = v(out) - v(aa)
let out_dc      = v(out)
set out_dc      = "$&out_dc"
echo "idd_ua = $&idd_ua"
echo "buf_shift_v = $&buf_shift_v"

* gain at 1 kHz
ac lin 1 1k 1k
let aa_gain_1k_db    = db(v(aa))
let chain_gain_1k_db = db(v(out))
let buf_gain         = mag(v(out)/v(aa))
echo "aa_gain_1k_db = $&aa_gain_1k_db"
echo "chain_gain_1k_db = $&chain_gain_1k_db"
echo "buf_gain = $&buf_gain"

* corner, 3 dB below the 10 Hz gain
ac dec 50 10 10meg
let aa_db = db(v(aa))
let freq  = mag(frequency)
let level = aa_db[0] - 3
let k     = 1
while aa_db[k] > level
  let k = k + 1
end
let slope         = (level - aa_db[k-1])/(aa_db[k] - aa_db[k-1])
let aa_corner_khz = freq[k-1]*(freq[k]/freq[k-1])^slope/1e3
echo "aa_corner_khz = $&aa_corner_khz"

* noise
* The integrated plot is the current one after noise.
noise v(aa) vsource dec 50 300 5k
let aa_noise_uv = inoise_total*1e6
echo "aa_noise_uv = $&aa_noise_uv"

* tail headroom over the input range
dc vsource 0.45 1.15 0.01
let tail_vsd = v(vdd) - v(xaa.tail)
let aa_tail_vsd_min_v = vecmin(tail_vsd)
echo "aa_tail_vsd_min_v = $&aa_tail_vsd_min_v"

* sampler settling
* The sample is read 10 ns before the last track phase ends.
tran 10n 150.05u 0 20n
linearize v(sample)
let sample_end     = v(sample)[14999]
let track_error_mv = (sample_end - $out_dc)*1e3
echo "track_error_mv = $&track_error_mv"
.endc

.end
