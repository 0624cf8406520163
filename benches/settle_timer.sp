* ------------------------------------------------------------------
* settle_timer.sp   settle pulse widths and quiescent current
* ------------------------------------------------------------------

.include cells/settle.spice

* ---------------------------------------------------------------- device
x1        en  range  0  0  ibias  settle  settle_b  vdd  0  settle
csettle   settle    0  50f
csettleb  settle_b  0  50f

* ---------------------------------------------------------------- supply and stimulus
vsupply   vdd        0          {vdd}
ven       en_drive   0          pulse(0 {vdd} 100u 20n 20n 10m 20m)
ren       en_drive   en         1k
vrange    range_drive 0         pulse(0 {vdd} 1.5m 20n 20n 1.49998m 10m)
rrange    range_drive range     1k

* The bias block sinks 10 nA only while en is high.
isink     ibias      0          pwl(0 0 100u 0 101u 10n)

* Gear integration, because trapezoidal rings by about 10 mV on the
* outputs once the steps grow to a microsecond.
.options method=gear
.tran 0.1u 4.5m 0 1u

* ---------------------------------------------------------------- figures
.control
save v(vdd) v(en) v(range) v(settle) v(settle_b) v(x1.reset) i(vsupply) @isink[current]
run

let half       = v(vdd)/2
let en_mid     = v(en) - half
let range_mid  = v(range) - half
let settle_mid = v(settle) - half
let reset_mid  = v(x1.reset) - half

* edge times, -1 when absent
let t_enable   = -1
let t_rise     = -1
let t_fall     = -1
let t_end1     = -1
let t_end2     = -1
let t_end3     = -1
let t_clear1   = -1
let t_clear2   = -1
let t_done1    = -1
let t_done2    = -1
meas tran t_enable  when en_mid=0     rise=1
meas tran t_rise    when range_mid=0  rise=1
meas tran t_fall    when range_mid=0  fall=1
meas tran t_end1    when settle_mid=0 fall=1
meas tran t_end2    when settle_mid=0 fall=1  td=1.4m
meas tran t_end3    when settle_mid=0 fall=1  td=2.9m
meas tran t_clear1  when reset_mid=0  rise=1  td=1.4m
meas tran t_done1   when reset_mid=0  fall=1  td=1.4m
meas tran t_clear2  when reset_mid=0  rise=1  td=2.9m
meas tran t_done2   when reset_mid=0  fall=1  td=2.9m

let settle_enable_ms     = -1
let settle_range_rise_ms = -1
let settle_range_fall_ms = -1
let discharge_min_us     = -1
if t_enable > 0 & t_end1 > t_enable
  let settle_enable_ms = (t_end1 - t_enable)*1e3
end
if t_rise > 0 & t_end2 > t_rise
  let settle_range_rise_ms = (t_end2 - t_rise)*1e3
end
if t_fall > 0 & t_end3 > t_fall
  let settle_range_fall_ms = (t_end3 - t_fall)*1e3
end
if t_done1 > t_clear1 & t_clear1 > 0 & t_done2 > t_clear2 & t_clear2 > 0
  let discharge_min_us = min(t_done1 - t_clear1, t_done2 - t_clear2)*1e6
end

* settle edge count
let high       = settle_mid gt 0
let count      = length(high)
let previous   = high[0,count-2]
let current    = high[1,count-1]
let settle_falls = mean(previous gt current)*(count-1)
let settle_rises = mean(current gt previous)*(count-1)

* steady rail error and quiescent current, from a complete run only
let rail_error_mv    = -1
let idd_quiescent_na = -1
if vecmax(time) > 4.49e-3
  meas tran high_min   min v(settle)          from=20u   to=90u
  meas tran low_max    max v(settle)          from=1.2m  to=1.45m
  meas tran bhigh_min  min v(settle_b)        from=1.2m  to=1.45m
  meas tran blow_max   max v(settle_b)        from=20u   to=90u
  meas tran idd_mean   avg i(vsupply)         from=4.0m  to=4.5m
  meas tran sink_mean  avg @isink[current]    from=4.0m  to=4.5m
  let rail_error_mv    = floor(max(vecmax(v(vdd)) - min(high_min, bhigh_min), max(low_max, blow_max))*1e5 + 0.5)/100
  let idd_quiescent_na = (-idd_mean - sink_mean)*1e9
end

echo "settle_enable_ms = $&settle_enable_ms"
echo "settle_range_rise_ms = $&settle_range_rise_ms"
echo "settle_range_fall_ms = $&settle_range_fall_ms"
echo "discharge_min_us = $&discharge_min_us"
echo "idd_quiescent_na = $&idd_quiescent_na"
echo "settle_falls = $&settle_falls"
echo "settle_rises = $&settle_rises"
echo "rail_error_mv = $&rail_error_mv"
.endc

.end
