* ------------------------------------------------------------------
* detector.spice   out1 window detector with hold timer
* ------------------------------------------------------------------

* The window edges are taps of a four-diode pMOS stack at vdd/4 and
* 3vdd/4, that is vref -/+ vdd/4, so nothing here draws current from vref.
.subckt detector out1 en ibias trigger vdd vss

* ---------------------------------------------------------------- enable
xenp       en_b       en         vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two gate loads, L for leakage
xenn       en_b       en         vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ two gate loads

* ---------------------------------------------------------------- bias
* bias sinks 10 nA from the diode; every source below is one 0.5/4 finger.
xdiode     ibias      ibias      vdd        vdd        sky130_fd_pr__pfet_01v8     w=1    l=4    nf=2 ad=0.145 as=0.29 pd=1.58  ps=2.58  $ 2 fingers, 10 nA
xoff       ibias      en         vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ every source off while en is low
xfeed      nbias      ibias      vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 5 nA into the nMOS diode
xndiode    nbias      nbias      vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one finger, matches xtail_hi

* ---------------------------------------------------------------- window taps
* Each diode has its well on its own source, so all four carry the same
* current at the same Vsg and the taps divide vdd by exact quarters.
xstack_en  stack_top  en_b       vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ nA through it, microvolts lost
xstack1    tap_hi     tap_hi     stack_top  stack_top  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L, a few nA at vdd/4
xstack2    tap_mid    tap_mid    tap_hi     tap_hi     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as xstack1
xstack3    tap_lo     tap_lo     tap_mid    tap_mid    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as xstack1
xstack4    vss        vss        tap_lo     tap_lo     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as xstack1

* ---------------------------------------------------------------- upper comparator
* above_b falls when out1 rises past tap_hi.  The sourcing side mirrors
* the reference device, so the comparator draws its tail alone at rest.
xtail_hi   tail_hi    nbias      vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 5 nA
xupper_in  upper_a    out1       tail_hi    vss        sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 4 um2 keeps the offset to a few mV
xupper_ref upper_b    tap_hi     tail_hi    vss        sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as xupper_in
xupper_da  upper_a    upper_a    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror unit
xupper_db  upper_b    upper_b    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror unit
xupper_mb  above_b    upper_b    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ sources the tail while inside
xupper_ma  upper_n    upper_a    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ turns the tail round while above
xupper_dn  upper_n    upper_n    vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror unit
xupper_mn  above_b    upper_n    vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ sinks the tail while above
xupper_en  above_b    en         vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ reads inside while en is low

* ---------------------------------------------------------------- lower comparator
* below rises when out1 falls past tap_lo, the mirror image of the above.
xtail_lo   tail_lo    ibias      vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 5 nA
xlower_in  lower_a    out1       tail_lo    tail_lo    sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 4 um2 keeps the offset to a few mV
xlower_ref lower_b    tap_lo     tail_lo    tail_lo    sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as xlower_in
xlower_da  lower_a    lower_a    vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror unit
xlower_db  lower_b    lower_b    vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror unit
xlower_mb  below      lower_b    vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ sinks the tail while inside
xlower_ma  lower_p    lower_a    vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ turns the tail round while below
xlower_dp  lower_p    lower_p    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror unit
xlower_mp  below      lower_p    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ sources the tail while below
xlower_en  below      en_b       vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ reads inside while en is low
xbelow_p   below_b    below      vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar while below is slow
xbelow_n   below_b    below      vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar while below is slow

* ---------------------------------------------------------------- hold timer
* 5 nA charges the capacitor while out1 is outside; the series pair
* empties it within a microsecond once out1 is back inside.
xcharge    charge_top ibias      vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 5 nA
xcharge_a  hold       above_b    charge_top vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L for leakage
xcharge_b  hold       below_b    charge_top vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L for leakage
xclear_a   hold       above_b    clear_mid  vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L for leakage
xclear_b   clear_mid  below_b    vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L for leakage
xhold      hold       vss                              sky130_fd_pr__cap_mim_m3_1  w=18.5 l=18.5                                       $ 0.68 pF, near 100 us to the inverter threshold

* ---------------------------------------------------------------- hold inverter
* Plain stacked inverters, with no hysteresis: a latch in this path folds
* the gmin steps of the operating point once out1 crosses the window there,
* and the point then often failed to converge.  The ramps are slow and quiet
* (5 nA into 0.68 pF), so the inverters need no snap action.
xholdp1    hold_upper hold       vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xholdp2    tripped_b  hold       hold_upper vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xholdn2    tripped_b  hold       hold_lower vss        sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xholdn1    hold_lower hold       vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge

* ---------------------------------------------------------------- release delay
* The trigger is held about 0.4 ms after out1 is back.  After out1 has sat
* at its upper rail, the pseudo-resistor followers and midpoints of the
* drawn first stage take about 0.3 ms at tt to return, and the current they
* carry once settle falls would walk out1 off by up to 20 mV.
xstretch_p stretch    tripped_b  vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ fills the capacitor within microseconds
xstretch_c stretch    vss                              sky130_fd_pr__cap_mim_m3_1  w=16   l=16                                         $ 0.5 pF, about 0.4 ms with xleak
xstretch_e stretch    en_b       vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ empty while en is low
xleak      stretch    nbias      vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ one long device, near 1 nA; a stack of short ones stalled the operating point, and L=20 gave no ss solution

* ---------------------------------------------------------------- release inverter
xrelp1     rel_upper  stretch    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xrelp2     trigger_b  stretch    rel_upper  vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xreln2     trigger_b  stretch    rel_lower  vss        sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge
xreln1     rel_lower  stretch    vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L limits crowbar on the slow edge

* ---------------------------------------------------------------- output
xtrigp     trigger    trigger_b  vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ settle's clear device and its wire
xtrign     trigger    trigger_b  vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ settle's clear device and its wire

.ends detector
