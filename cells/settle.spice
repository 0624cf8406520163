* ------------------------------------------------------------------
* settle.spice   settle timer for enable and range edges
* ------------------------------------------------------------------

.subckt settle en range blank trigger ibias settle settle_b vdd vss

* Logic pfets are drawn at L=0.35 because a minimum-length pfet leaks up
* to 25 nA at ff and 70 C, which is most of the quiescent budget.

* ---------------------------------------------------------------- bias
xdiode     ibias        ibias     vdd          vdd  sky130_fd_pr__pfet_01v8    w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ weak inversion at 10 nA, long L to match
xcopy      nbias        ibias     vdd          vdd  sky130_fd_pr__pfet_01v8    w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as the diode, 10 nA
xndiode    nbias        nbias     vss          vss  sky130_fd_pr__nfet_01v8    w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as xstarven, long L to match

* ---------------------------------------------------------------- enable inverter
xenp       en_b         en        vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ one gate load, L for leakage
xenn       en_b         en        vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ one gate load

* ---------------------------------------------------------------- timing capacitor
xcharge    ramp         ibias     vdd          vdd  sky130_fd_pr__pfet_01v8    w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as the diode, 10 nA
xtimer     ramp         vss                         sky130_fd_pr__cap_mim_m3_1 w=60   l=60                                         $ 7.2 pF, 0.5 ms to the inverter threshold, drawn as four 30 um units
xclear     ramp         reset     vss          vss  sky130_fd_pr__nfet_01v8    w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ empties 7.2 pF in tens of ns, L for leakage
xblank     ramp         blank     vss          vss  sky130_fd_pr__nfet_01v8    w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as xclear
xtrigger   ramp         trigger   vss          vss  sky130_fd_pr__nfet_01v8    w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as xclear

* ---------------------------------------------------------------- ramp inverter
* Plain stacked inverters, with no hysteresis: a latch here folds the gmin
* steps of the operating point (every node starts near vss, so the ramp
* must cross its trip point on the way), and the point then often failed
* to converge.  The ramp is quiet (24 uV of kT/C on 7.2 pF) and rises at
* 1.4 mV/us, faster than supply ripple moves the trip point, so it crosses once.
xrampp1    ramp_upper   ramp      vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar to about 1 uA
xrampp2    running      ramp      ramp_upper   vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar to about 1 uA
xrampn2    running      ramp      ramp_lower   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar to about 1 uA
xrampn1    ramp_lower   ramp      vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar to about 1 uA

* ---------------------------------------------------------------- output drivers
xsetbp     settle_b     running   vdd          vdd  sky130_fd_pr__pfet_01v8    w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 50 fF in a few ns, L for leakage
xsetbn     settle_b     running   vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 50 fF in a few ns
xsetp      settle       settle_b  vdd          vdd  sky130_fd_pr__pfet_01v8    w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 50 fF in a few ns, L for leakage
* settle falls through a starved pull-down, about 60 us, after settle_b has
* risen.  The nMOS switches then turn off slowly and return their channel
* charge to out1 and vref, not to the floating inputs: the step that each
* pulse leaves on out falls from 12 and 18 mV (fast edge, high and low
* range) to under 2 mV.  A 10 us edge was still too fast for the low
* range's loop (20 mV there).  xsetst alone holds settle low: a keeper
* fed back from settle folded the gmin steps of the operating point.
xsetn      settle       settle_b  settle_foot  vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsetst     settle_foot  nbias     vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ near 1.3 nA from nbias, sets the slow fall

* ---------------------------------------------------------------- range delay
* The bypass pair lets the delay follow range while en is low and the
* bias is off, to avoid a stale copy of range at the next enable.
xstarvep   delay_top    ibias     vdd          vdd  sky130_fd_pr__pfet_01v8    w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as the diode, 10 nA
xbypassp   delay_top    en        vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, speed not needed
xdelayp    delayed      range     delay_top    vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, current set by xstarvep
xdelayn    delayed      range     delay_bottom vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, current set by xstarven
xbypassn   delay_bottom en_b      vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, speed not needed
xstarven   delay_bottom nbias     vss          vss  sky130_fd_pr__nfet_01v8    w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as xndiode, 10 nA
xdelaycap  delayed      vss                         sky130_fd_pr__cap_mim_m3_1 w=3    l=3                                          $ 20 fF, with the gates about 3.5 us at 10 nA

* ---------------------------------------------------------------- delay inverter
* No hysteresis, for the same reason as the ramp inverter.
xlagp1     lag_upper    delayed   vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xlagp2     lagged       delayed   lag_upper    vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xlagn2     lagged       delayed   lag_lower    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xlagn1     lag_lower    delayed   vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge

* ---------------------------------------------------------------- complements
xrangebp   range_b      range     vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two gate loads, L for leakage
xrangebn   range_b      range     vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two gate loads
xlagbp     lagged_b     lagged    vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two gate loads, L for leakage
xlagbn     lagged_b     lagged    vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two gate loads

* ---------------------------------------------------------------- reset gate
* reset = !en | (range ^ lagged); blank and the detector's trigger clear
* the ramp beside it through their own devices.
xresetp0   reset        en        vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear, L for leakage
xresetp1   reset_head   range     vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear, L for leakage
xresetp2   reset_head   lagged    vdd          vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear, L for leakage
xresetp3   reset        range_b   reset_head   vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear, L for leakage
xresetp4   reset        lagged_b  reset_head   vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear, L for leakage
xresetn0   reset        en        reset_foot   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear
xresetn1   reset_foot   range     match_high   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear
xresetn2   match_high   lagged    vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear
xresetn3   reset_foot   range_b   match_low    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear
xresetn4   match_low    lagged_b  vss          vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ drives only xclear

.ends settle
