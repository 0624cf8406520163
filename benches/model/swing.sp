* ------------------------------------------------------------------
* swing.sp   channel overdriven at 1 kHz, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

* electrodes, 10 mV peak differential from 2 ms, about twice the swing
vcm       cm   0  {vdd/2}
vp        ep   cm sin(0 5m 1000 2m)
vn        em   cm sin(0 -5m 1000 2m)
relec_p   ep   inp 800k
relec_n   em   inn 800k

ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear

.control
save v(out)
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 2u 14m 0 2u
wrdata swing_high.txt v(out)

alter vrange dc=0
tran 2u 14m 0 2u
wrdata swing_low.txt v(out)
.endc
.end
