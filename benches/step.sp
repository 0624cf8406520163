* ------------------------------------------------------------------
* step.sp   out1 recovery after 10 mV input steps, high range
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

* electrodes, a 10 mV differential step at 2 ms with a 1 us edge
vcm       cm   0  {vdd/2}
vp        ep   cm pwl(0 0 2m 0 2.001m 5m)
vn        em   cm pwl(0 0 2m 0 2.001m -5m)
relec_p   ep   inp 800k
relec_n   em   inn 800k

* en rises at 0
ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear

.control
save v(xdut.out1)
* Fifteen digits, because steps near a breakpoint can be shorter than the
* last digit of the default ten and would print as repeated times.
set numdgt=15
set wr_singlescale
set wr_vecnames

* positive step
tran 10u 50m 0 10u
wrdata step_pos.txt v(xdut.out1)

* negative step
alter @vp[pwl] = [ 0 0 2e-3 0 2.001e-3 -5e-3 ]
alter @vn[pwl] = [ 0 0 2e-3 0 2.001e-3 5e-3 ]
tran 10u 50m 0 10u
wrdata step_neg.txt v(xdut.out1)
.endc
.end
