* ------------------------------------------------------------------
* pseudo.sp   pseudo-resistor pair resistance and out1 offset
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/channel_rest.inc
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel_rest
.include cells/input_network.spice

* electrodes at rest
vcm       cm   0  {vdd/2}
relec_p   cm   inp 800k
relec_n   cm   inn 800k

ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

* A second input network, biased by a second bias block, has its amplifier
* side held by sources so that a DC current flows through each pair.  It is
* the subcircuit that first_stage instantiates, at the same pr_bias.
xbias2    iref2 vref range en vdd 0 vdd vdd vdd pr_bias2 pr_well2 rep_e2 rep_e2 vdd 0 vdd bias
viref2    iref2_sup 0 {vdd}
iref2     iref2_sup iref2 1u
xnet2     cm cm vref fb2 in_p2 in_n2 pr_bias2 pr_well2 settle_off settle_b_off vdd 0 input_network
vstep     vref_step vref 10m
vfb2      vref_step fb2   0
vin_n2    in_n2 vref 0
vin_p2    vref_step in_p2 0
vset_off  settle_off 0 0
vsetb_off settle_b_off 0 {vdd}

.control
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
let out1_offset_mv = (v(xdut.out1) - v(vref))*1e3
echo "out1_offset_mv = $&out1_offset_mv"

* both signs, averaged, since the pair is symmetric only to first order
let in_pos = abs(i(vin_n2))
let ip_pos = abs(i(vin_p2))
set in_pos = "$&in_pos"
set ip_pos = "$&ip_pos"
alter vstep dc=-10m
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
let pr_res_n_gohm = 20e-3/($in_pos + abs(i(vin_n2)))/1e9
let pr_res_p_gohm = 20e-3/($ip_pos + abs(i(vin_p2)))/1e9
echo "pr_res_n_gohm = $&pr_res_n_gohm"
echo "pr_res_p_gohm = $&pr_res_p_gohm"
.endc
.end
