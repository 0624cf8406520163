* ------------------------------------------------------------------
* tone.sp   settle pulses under a 3 mV peak tone, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* electrodes, 3 mV peak differential at 200 Hz from 2 ms
vcm       cm   0  {vdd/2}
vp        ep   cm sin(0 1.5m 200 2m)
vn        em   cm sin(0 -1.5m 200 2m)
relec_p   ep   inp 800k
relec_n   em   inn 800k

* en rises at 0
ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear

.control
save v(xdut.out1) v(xdut.settle) v(vdd)
* Fifteen digits, because steps near a breakpoint can be shorter than the
* last digit of the default ten and would print as repeated times.
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 5u 102m 0 10u
wrdata tone_high.txt v(xdut.out1) v(xdut.settle) v(vdd)

alter vrange dc=0
tran 5u 102m 0 10u
wrdata tone_low.txt v(xdut.out1) v(xdut.settle) v(vdd)
.endc
.end
