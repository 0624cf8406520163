* ------------------------------------------------------------------
* distortion.sp   channel at 1 mV peak and 200 Hz, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* electrodes, 1 mV peak differential from 2 ms
vcm       cm   0  {vdd/2}
vp        ep   cm sin(0 0.5m 200 2m)
vn        em   cm sin(0 -0.5m 200 2m)
relec_p   ep   inp 800k
relec_n   em   inn 800k

ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear

* The last two periods of 40 ms read the harmonics within a few percent
* of a 120 ms run.
.control
save v(out)
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 5u 40m 0 5u
wrdata distortion_high.txt v(out)

alter vrange dc=0
tran 5u 40m 0 5u
wrdata distortion_low.txt v(out)
.endc
.end
