* ------------------------------------------------------------------
* step.sp   recovery after input steps and a blanked artefact
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* electrodes
* Each side holds on_p or on_n from 2 ms and off_p or off_n from 3 ms,
* with 1 us edges; a step has on = off, the artefact has off = 0.
.param on_p = 5m
.param on_n = -5m
.param off_p = 5m
.param off_n = -5m
.param blank_on = 0
vcm       cm   0  {vdd/2}
vp        ep   cm pwl(0 0 2m 0 2.001m {on_p} 3m {on_p} 3.001m {off_p})
vn        em   cm pwl(0 0 2m 0 2.001m {on_n} 3m {on_n} 3.001m {off_n})
relec_p   ep   inp 800k
relec_n   em   inn 800k

* en rises at 0; blank, when used, is high from 1.9 to 3.1 ms
ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
.param range_on = 1
vrange    range_drive 0 {range_on*vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 pwl(0 0 1.9m 0 1.90002m {blank_on*vdd} 3.1m {blank_on*vdd} 3.10002m 0)
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear reltol=1e-5

.control
save v(out) v(xdut.out1) v(xdut.settle) v(vdd)
* Fifteen digits, because steps near a breakpoint can be shorter than the
* last digit of the default ten and would print as repeated times.
set numdgt=15
set wr_singlescale
set wr_vecnames

* The high range runs first; the loop's last line selects the low range.
foreach range high low
  * differential steps of 10 and 100 mV, each sign
  alterparam on_p = 5m
  alterparam on_n = -5m
  alterparam off_p = 5m
  alterparam off_n = -5m
  reset
  tran 2u 6m 0 5u
  wrdata step_pos10_{$range}.txt v(out) v(xdut.out1) v(xdut.settle) v(vdd)

  alterparam on_p = -5m
  alterparam on_n = 5m
  alterparam off_p = -5m
  alterparam off_n = 5m
  reset
  tran 2u 6m 0 5u
  wrdata step_neg10_{$range}.txt v(out) v(xdut.out1) v(xdut.settle) v(vdd)

  alterparam on_p = 50m
  alterparam on_n = -50m
  alterparam off_p = 50m
  alterparam off_n = -50m
  reset
  tran 2u 6m 0 5u
  wrdata step_pos100_{$range}.txt v(out) v(xdut.out1) v(xdut.settle) v(vdd)

  alterparam on_p = -50m
  alterparam on_n = 50m
  alterparam off_p = -50m
  alterparam off_n = 50m
  reset
  tran 2u 6m 0 5u
  wrdata step_neg100_{$range}.txt v(out) v(xdut.out1) v(xdut.settle) v(vdd)

  * common-mode step of 100 mV
  alterparam on_p = 100m
  alterparam on_n = 100m
  alterparam off_p = 100m
  alterparam off_n = 100m
  reset
  tran 2u 6m 0 5u
  wrdata step_cm100_{$range}.txt v(out) v(xdut.out1) v(xdut.settle) v(vdd)

  * 100 mV differential artefact from 2 to 3 ms, blanked
  alterparam on_p = 50m
  alterparam on_n = -50m
  alterparam off_p = 0
  alterparam off_n = 0
  alterparam blank_on = 1
  reset
  tran 2u 6.1m 0 5u
  wrdata blank_{$range}.txt v(out) v(xdut.out1) v(xdut.settle) v(vdd) v(blank)
  alterparam blank_on = 0
  alterparam range_on = 0
end
.endc
.end
