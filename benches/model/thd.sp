* ------------------------------------------------------------------
* thd.sp   the Verilog-A channel under one sine through the electrodes
* ------------------------------------------------------------------

* fitted .model card, vdd, and the sine's peak, tone and range level
.include parameters.inc

nchannel  inp inn range vref out petalyn

vref_src  vref  0 {vdd/2}
vrange    range 0 {range_level}

* electrodes, differential sine from 2 ms
vcm       cm   0  {vdd/2}
vp        ep   cm sin(0 {peak/2} {tone} 2m)
vn        em   cm sin(0 {-peak/2} {tone} 2m)
relec_p   ep   inp 800k
relec_n   em   inn 800k

* The small amplitudes need the tight tolerance, so that the
* integration error stays under the limiter's own harmonics.
.options method=gear reltol=1e-7 abstol=1e-15 vntol=1e-12

.control
save v(out)
set numdgt=15
set wr_singlescale
set wr_vecnames
tran 1u 120m 0 1u
wrdata sine.txt v(out)
.endc
.end
