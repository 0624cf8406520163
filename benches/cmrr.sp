* ------------------------------------------------------------------
* cmrr.sp   common-mode rejection at 1 kHz, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/channel_rest.inc
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel_rest

* electrodes, 1 V differential from vp and vn, 1 V common mode from vcm
vcm       cm   0  dc {vdd/2} ac 0
vp        ep   cm dc 0 ac 0.5 0
vn        em   cm dc 0 ac 0.5 180
relec_p   ep   inp 800k
relec_n   em   inn 800k

ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.control
save v(out) v(xdut.settle) v(vdd)
set wr_singlescale
set wr_vecnames

* high range
* Element currents of picoamperes leave ngspice's gmin steps fragile, and
* an operating point that falls back to its 10 us transient leaves settle
* high.  The point is then retried with other factors of the gmin steps
* (the default is 10); a miss after all of them stops the run.
op
foreach aid gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
  if v(xdut.settle) > 0.5*v(vdd)
    echo "note: the operating point fell back to a short transient; retried with $aid"
    option $aid
    op
  end
end
if v(xdut.settle) > 0.5*v(vdd)
  echo "error: settle is high at the operating point, which did not converge"
  quit 1
end
alter vcm acmag=0
alter vp acmag=0.5
alter vn acmag=0.5
ac lin 1 1k 1k
set dm_plot = $curplot
alter vcm acmag=1
alter vp acmag=0
alter vn acmag=0
ac lin 1 1k 1k
let out_dm = {$dm_plot}.v(out)
let out_cm = v(out)
wrdata cmrr_high.txt out_dm out_cm

* low range
alter vrange dc=0
op
foreach aid gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
  if v(xdut.settle) > 0.5*v(vdd)
    echo "note: the operating point fell back to a short transient; retried with $aid"
    option $aid
    op
  end
end
if v(xdut.settle) > 0.5*v(vdd)
  echo "error: settle is high at the operating point, which did not converge"
  quit 1
end
alter vcm acmag=0
alter vp acmag=0.5
alter vn acmag=0.5
ac lin 1 1k 1k
set dm_plot = $curplot
alter vcm acmag=1
alter vp acmag=0
alter vn acmag=0
ac lin 1 1k 1k
let out_dm = {$dm_plot}.v(out)
let out_cm = v(out)
wrdata cmrr_low.txt out_dm out_cm
.endc
.end
