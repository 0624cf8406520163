* ------------------------------------------------------------------
* linearity_large.sp   distortion and out1 shift at 3 mV peak
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* electrodes, 3 mV peak differential from 2 ms
vcm       cm   0  {vdd/2}
vp        ep   cm sin(0 1.5m 200 2m)
vn        em   cm sin(0 -1.5m 200 2m)
relec_p   ep   inp 800k
relec_n   em   inn 800k

* en rises at 0, so the settle pulse ends well before the sine starts
ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear

.control
save v(out) v(xdut.out1)
set numdgt=15
set wr_singlescale
set wr_vecnames

* high range
tran 5u 120m 0 5u
wrdata linearity_large_200hz_high.txt v(out) v(xdut.out1)
alter @vp[sin] = [ 0 1.5e-3 1000 2e-3 ]
alter @vn[sin] = [ 0 -1.5e-3 1000 2e-3 ]
tran 5u 120m 0 5u
wrdata linearity_large_1khz_high.txt v(out) v(xdut.out1)

* low range
alter vrange dc=0
tran 5u 120m 0 5u
wrdata linearity_large_1khz_low.txt v(out) v(xdut.out1)
alter @vp[sin] = [ 0 1.5e-3 200 2e-3 ]
alter @vn[sin] = [ 0 -1.5e-3 200 2e-3 ]
tran 5u 120m 0 5u
wrdata linearity_large_200hz_low.txt v(out) v(xdut.out1)
.endc
.end
