* ------------------------------------------------------------------
* antialias_corner.sp   antialias follower alone, its corner
* ------------------------------------------------------------------

.include cells/antialias.spice

* ---------------------------------------------------------------- device
xaa       in   out   out   ibias   vdd  0  antialias

* ---------------------------------------------------------------- supply and input
vsupply   vdd        0          {vdd}
iaa       ibias      0          100n
vsource   in         0          dc {vdd/2} ac 1

* ---------------------------------------------------------------- figures
.control
save v(out)

* corner, 3 dB below the 10 Hz gain
ac dec 50 10 10meg
let out_db = db(v(out))
let freq   = mag(frequency)
let level  = out_db[0] - 3
let k      = 1
while out_db[k] > level
  let k = k + 1
end
let slope      = (level - out_db[k-1])/(out_db[k] - out_db[k-1])
let corner_khz = freq[k-1]*(freq[k]/freq[k-1])^slope/1e3
echo "corner_khz = $&corner_khz"
.endc

.end
