* ------------------------------------------------------------------
* comparator.sp   four-phase trip points, decision time and current
* ------------------------------------------------------------------

.include cells/bias.spice
.include cells/gain.spice
.include cells/comparator.spice

* ---------------------------------------------------------------- devices
* The comparator and the gain stage have their own supplies, so that each
* current reads alone.  inn has its own source, offset by vdelta, which
* moves the comparator's input without touching the gain stage's ref.
xbias     iref vref range en ibias_tail ibias_sink ibias_gain ibias_cmp ibias_settle pr_bias pr_well rep rep
+         vdd 0 ibias_detector bias
xgain     in out vref blank ibias_gain vdd_gain 0 gain
xcmp      out inn vref_cmp strobe swap tneg dec ibias_cmp vdd_cmp 0 comparator
vref_meas vref vref_cmp 0
cdec      dec 0 10f

* ---------------------------------------------------------------- supplies and references
vsupply   vdd        0          {vdd}
vgain     vdd_gain   0          {vdd}
vcmp      vdd_cmp    0          {vdd}
vref_src  vref_drive 0          {vdd/2}
rvref     vref_drive vref       10k
viref_sup iref_sup   0          {vdd}
iref      iref_sup   iref       1u
ven       en_drive   0          {vdd}
ren       en_drive   en         1k
vrange    range_drive 0         {vdd}
rrange    range_drive range     1k
vblank    blank_drive 0         0
rblank    blank_drive blank     1k

* quiet gain input, the monitor's out1 at rest
vin       in_drive   vref_drive 0
rin       in_drive   in         10k
vdelta    inn_drive  vref_drive 0
rinn      inn_drive  inn        10k

* ---------------------------------------------------------------- sequence
* Clocks of 30.52 us, one strobe every four.  A run holds phases 2, 3, 0,
* 1 and 2 in that order, strobes rising at 10, 132.07, 254.14, 376.21 and
* 498.28 us; swap and tneg move two clocks before each strobe.  The first
* strobe is not read, since its race starts from the operating point and
* not from the state that a previous strobe leaves.
vstrobe   strobe_drive 0 pulse(0 {vdd} 10u 20n 20n 30.5u 122.07u)
rstrobe   strobe_drive strobe 1k
vswap     swap_drive 0 pwl(0 0 71.03u 0 71.05u {vdd} 193.1u {vdd} 193.12u 0 315.17u 0 315.19u {vdd}
+                          437.24u {vdd} 437.26u 0)
rswap     swap_drive swap 1k
vtneg     tneg_drive 0 pwl(0 {vdd} 71.03u {vdd} 71.05u 0 315.17u 0 315.19u {vdd})
rtneg     tneg_drive tneg 1k

* The output latch starts in one state; a symmetric operating point
* leaves it at mid-rail.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
save v(out) v(inn) v(vref) v(vdd) v(dec) v(strobe) i(vcmp) i(vgain) i(vref_meas)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- rest point
op
let gain_offset_mv = (v(out) - v(vref))*1e3
let gain_supply_na = -i(vgain)*1e9
let half_vdd = v(vdd)/2

* ---------------------------------------------------------------- trip points
* Each phase is found by bisection on vdelta, 9 steps from +/-20 mV.  dec
* is read 28 us after its strobe rises, and the input 2 us after it rises.
* Steps stay at 0.1 us: at 0.5 us the latch's regeneration, a few tens of
* nanoseconds, was not resolved and decisions near the trip came out at
* random.
* Every value that outlives a run is kept in the const plot, since each
* tran opens a plot of its own.
setplot const
let strobe_at = vector(4)
let strobe_at[0] = 254.14e-6
let strobe_at[1] = 376.21e-6
let strobe_at[2] = 498.28e-6
let strobe_at[3] = 132.07e-6
let trip = vector(4)
let delta_trip = vector(4)
let gain_offset_mv = op1.gain_offset_mv
let phase = 0
let lo = 0
let hi = 0
let mid = 0
let x_lo = 0
let x_hi = 0
let side_lo = 0
let side_hi = 0
let step = 0
let t_read = 0
let t_input = 0
let t_stop = 0
while phase lt 4
  let const.t_read = strobe_at[phase] + 28e-6
  let const.t_input = strobe_at[phase] + 2e-6
  let const.t_stop = strobe_at[phase] + 30e-6
  let const.lo = -0.02
  let const.hi = 0.02
  alter vdelta dc = $&const.lo
  tran 0.1u $&const.t_stop 0 0.1u
  meas tran d_end find v(dec) at=$&const.t_read
  meas tran x_end find v(out) at=$&const.t_input
  meas tran n_end find v(inn) at=$&const.t_input
  let const.side_lo = d_end gt 0.9
  let const.x_lo = x_end - n_end
  alter vdelta dc = $&const.hi
  tran 0.1u $&const.t_stop 0 0.1u
  meas tran d_end find v(dec) at=$&const.t_read
  meas tran x_end find v(out) at=$&const.t_input
  meas tran n_end find v(inn) at=$&const.t_input
  let const.side_hi = d_end gt 0.9
  let const.x_hi = x_end - n_end
  if const.side_lo eq const.side_hi
    echo "error: phase $&const.phase does not trip within +/-20 mV"
    quit 1
  end
  let const.step = 0
  while const.step lt 9
    let const.mid = (const.lo + const.hi)/2
    alter vdelta dc = $&const.mid
    tran 0.1u $&const.t_stop 0 0.1u
    meas tran d_end find v(dec) at=$&const.t_read
    meas tran x_end find v(out) at=$&const.t_input
    meas tran n_end find v(inn) at=$&const.t_input
    if (d_end gt 0.9) eq const.side_lo
      let const.lo = const.mid
      let const.x_lo = x_end - n_end
    else
      let const.hi = const.mid
      let const.x_hi = x_end - n_end
    end
    let const.step = const.step + 1
  end
  let const.trip[const.phase] = (const.x_lo + const.x_hi)/2*1e3
  let const.delta_trip[const.phase] = (const.lo + const.hi)/2
  let const.phase = const.phase + 1
end
setplot const
let trip_upper_direct_mv  = trip[0]
let trip_upper_swapped_mv = trip[1]
let trip_lower_direct_mv  = trip[2]
let trip_lower_swapped_mv = trip[3]
echo "trip_upper_direct_mv = $&trip_upper_direct_mv"
echo "trip_upper_swapped_mv = $&trip_upper_swapped_mv"
echo "trip_lower_direct_mv = $&trip_lower_direct_mv"
echo "trip_lower_swapped_mv = $&trip_lower_swapped_mv"
echo "gain_offset_mv = $&gain_offset_mv" > trips.txt
echo "trip_upper_direct_mv = $&trip_upper_direct_mv" >> trips.txt
echo "trip_upper_swapped_mv = $&trip_upper_swapped_mv" >> trips.txt
echo "trip_lower_direct_mv = $&trip_lower_direct_mv" >> trips.txt
echo "trip_lower_swapped_mv = $&trip_lower_swapped_mv" >> trips.txt

* ---------------------------------------------------------------- decision time and current
* Phase 3 leaves dec low, so phase 0 over its trip gives a rising dec.  A
* decision that never comes prints as -1, which fails any upper limit.
* The current is the mean over the four sample periods after the first.
let half = op1.half_vdd
let delta = 0
let decision_1mv_us = -1
let decision_100uv_us = -1
let supply_na = 0
let vref_load_na = 0
foreach overdrive 1e-3 1e-4
  let const.delta = delta_trip[0] - $overdrive
  alter vdelta dc = $&const.delta
  tran 0.1u 290u 0 0.1u
  let t_decision = -1e-6
  meas tran t_decision trig v(strobe) val=$&const.half td=250u rise=1 targ v(dec) val=$&const.half td=250u rise=1
  if $overdrive gt 5e-4
    let const.decision_1mv_us = t_decision*1e6
  else
    let const.decision_100uv_us = t_decision*1e6
  end
end

* Gear integration for the current alone: trapezoidal steps rang by
* several hundred nanoamperes on the bias pin after each strobe edge.
* Gear's long steps in turn hold the latch at its balance point, so the
* trip points and decision times above are taken with trapezoidal steps.
option method=gear
tran 0.2u 620.35u 0 0.5u
meas tran i_mean avg i(vcmp) from=132.07u to=620.35u
meas tran i_vref avg i(vref_meas) from=132.07u to=620.35u
let const.supply_na = -i_mean*1e9
let const.vref_load_na = i_vref*1e9
setplot const
echo "decision_1mv_us = $&decision_1mv_us"
echo "decision_100uv_us = $&decision_100uv_us"
echo "supply_na = $&supply_na"
echo "vref_load_na = $&vref_load_na"
.endc
.end
