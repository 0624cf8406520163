* ------------------------------------------------------------------
* enable.sp   output settling after en rises, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/channel_rest.inc
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 loop channel_gated
* The detector loop is open for the target operating points only.
vloop     loop 0 0

* electrodes at rest
vcm       cm   0  {vdd/2}
relec_p   cm   inp 800k
relec_n   cm   inn 800k

* en rises at 0; ven_hold lifts it for the target operating point only
ven       en_pulse    0 pulse(0 {vdd} 0 20n 20n 1 2)
ven_hold  en_drive    en_pulse 0
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear

.control
save v(out) v(xdut.out1) v(xdut.aa_out) v(xdut.settle) v(vref) v(vdd)
* Fifteen digits, because steps near a breakpoint can be shorter than the
* last digit of the default ten and would print as repeated times.
set numdgt=15
set wr_singlescale
set wr_vecnames

* targets from the enabled operating point
op
let vdd_now = v(vdd)
set vdd_level = "$&vdd_now"
alter ven_hold dc=$vdd_level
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
let shift_high = v(out) - v(xdut.aa_out)
let vref_op = v(vref)
echo "vref = $&vref_op" > enable_targets.txt
echo "vdd = $vdd_level" >> enable_targets.txt
echo "shift_high = $&shift_high" >> enable_targets.txt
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
let shift_low = v(out) - v(xdut.aa_out)
echo "shift_low = $&shift_low" >> enable_targets.txt
alter ven_hold dc=0
alter vloop dc=$vdd_level

* low range
tran 2u 20m 0 10u
wrdata enable_low.txt v(out) v(xdut.out1) v(xdut.settle)

* high range
alter vrange dc=$vdd_level
tran 2u 20m 0 10u
wrdata enable_high.txt v(out) v(xdut.out1) v(xdut.settle)
.endc
.end
