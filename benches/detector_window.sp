* ------------------------------------------------------------------
* detector_window.sp   window edges of the detector alone
* ------------------------------------------------------------------

.include cells/detector.spice

vsupply   vdd      0    {vdd}
vhalf     half     0    {vdd/2}

* 10 nA sunk from ibias, as the bias block does
ibias     ibias    0    pwl(0 0 1u 0 2u 10n)

* en rises after a reset
ven       en       0    pwl(0 0 20u 0 21u {vdd})

* out1 at vdd/2, then ramped at 0.25 V/ms up to 0.6 V above, down to
* 0.6 V below and back.  Each edge is crossed about 1 ms into its ramp,
* far slower than the comparators.
vout1     out1     0    pwl(0 {vdd/2} 0.2m {vdd/2} 2.6m {vdd/2+0.6} 7.4m {vdd/2-0.6} 9.8m {vdd/2})

xdet      out1 en ibias trigger vdd 0 detector
ctrigger  trigger  0    10f

.options method=gear

.control
save v(out1) v(half) v(vdd) v(xdet.above_b) v(xdet.below) v(trigger)
tran 2u 9.8m 0 2u

* each edge is out1 where its comparator output crosses vdd/2
meas tran t_upper when v(xdet.above_b)=v(half) fall=1
meas tran t_lower when v(xdet.below)=v(half) rise=1
meas tran out1_upper find v(out1) at=t_upper
meas tran out1_lower find v(out1) at=t_lower

let quarter = v(vdd)[0] / 4
let window_upper_v = out1_upper - v(half)[0]
let window_lower_v = v(half)[0] - out1_lower
let error_upper = abs(window_upper_v - quarter)
let error_lower = abs(window_lower_v - quarter)
if error_upper > error_lower
  let window_error_mv = 1000 * error_upper
else
  let window_error_mv = 1000 * error_lower
end
echo "window_upper_v = $&window_upper_v"
echo "window_lower_v = $&window_lower_v"
echo "window_error_mv = $&window_error_mv"
.endc
.end
