* ------------------------------------------------------------------
* window.sp   detector edges, hold, release and out1 levels
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* ---------------------------------------------------------------- detector alone
* Two copies, each with 10 nA standing in for the bias block's output, as
* in the settle timer's testbench.  The ramp copy's input jumps to 0.3 V
* beyond vref and ramps outward at 0.25 V/ms through each edge, upward
* from 0.5 to 1.6 ms and downward from 2.8 to 3.9 ms.  The step copy's
* input steps 0.7 V up from 0.5 to 0.9 ms and 0.6 V down from 2.8 to
* 3.2 ms, and its own supply source reads its current.
xramp     ramp en_window ibias_ramp trigger_ramp vdd 0 detector
iramp     ibias_ramp 0    pwl(0 0 1u 0 2u 10n)
vramp     ramp       0    pwl(0 {vdd/2} 0.5m {vdd/2} 0.501m {vdd/2+0.3} 1.6m {vdd/2+0.575} 1.601m {vdd/2}
+                             2.8m {vdd/2} 2.801m {vdd/2-0.3} 3.9m {vdd/2-0.575} 3.901m {vdd/2})
ctr_ramp  trigger_ramp 0  10f

xstep     step en_window ibias_step trigger_step vdd_step 0 detector
vstep_sup vdd_step   0    {vdd}
istep     ibias_step 0    pwl(0 0 1u 0 2u 10n)
vstep     step       0    pwl(0 {vdd/2} 0.5m {vdd/2} 0.501m {vdd/2+0.7} 0.9m {vdd/2+0.7} 0.901m {vdd/2}
+                             2.8m {vdd/2} 2.801m {vdd/2-0.6} 3.2m {vdd/2-0.6} 3.201m {vdd/2})
ctr_step  trigger_step 0  10f

ven_win   en_window  0    pulse(0 {vdd} 0 20n 20n 1 2)

* ---------------------------------------------------------------- channel
* Differential input, per side: +/-1.5 mV from 1 to 1.2 ms and from 1.4 to
* 1.6 ms (3 mV peaks of either sign), then 50 mV from 2 ms and -50 mV from
* 4 ms, each of which takes out1 to a rail until the detector restarts
* the settle pulse.
vcm       cm   0  {vdd/2}
vp        ep   cm pwl(0 0 1m 0 1.001m 1.5m 1.2m 1.5m 1.201m 0 1.4m 0 1.401m -1.5m 1.6m -1.5m 1.601m 0
+                     2m 0 2.001m 50m 4m 50m 4.001m -50m)
vn        em   cm pwl(0 0 1m 0 1.001m -1.5m 1.2m -1.5m 1.201m 0 1.4m 0 1.401m 1.5m 1.6m 1.5m 1.601m 0
+                     2m 0 2.001m -50m 4m -50m 4.001m 50m)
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
save v(ramp) v(xramp.above_b) v(xramp.below) v(step) v(xstep.above_b) v(xstep.below)
+ v(trigger_step) i(vstep_sup) v(xdut.out1) v(vref) v(vdd)
* Fifteen digits, because steps near a breakpoint can be shorter than the
* last digit of the default ten and would print as repeated times.
set numdgt=15
set wr_singlescale
set wr_vecnames

* detector and out1 in the high range
tran 1u 5.2m 0 2u
wrdata window_high.txt v(ramp) v(xramp.above_b) v(xramp.below) v(step) v(xstep.above_b)
+ v(xstep.below) v(trigger_step) i(vstep_sup) v(xdut.out1) v(vref) v(vdd)

* out1 in the low range
alter vrange dc=0
tran 1u 5.2m 0 2u
wrdata window_low.txt v(xdut.out1) v(vref) v(vdd)
.endc
.end
