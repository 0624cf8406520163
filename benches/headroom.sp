* ------------------------------------------------------------------
* headroom.sp   first-stage tail voltage, saturation margins, fold currents
* ------------------------------------------------------------------

* Device operating points need device names, which the extracted first
* stage does not keep.  Its extraction is capacitance only, so the DC
* operating point is the schematic's: this testbench builds the first stage
* from the schematic subcircuits, with the bias block that feeds it.
.include cells/input_network.spice
.include cells/ota.spice

* ---------------------------------------------------------------- first stage and bias
xbias     iref vref range en ibias_tail ibias_sink ibias_aa ibias_buf ibias_settle pr_bias pr_well rep_e rep_e vdd 0
+ ibias_detector bias
xnet      inp inn vref out1 in_p in_n pr_bias pr_well settle settle_b vdd 0 input_network
xota      in_p in_n out1 range settle vref ibias_tail ibias_sink vdd 0 ota

* ---------------------------------------------------------------- supplies and references
vsupply   vdd        0    {vdd}
vref_src  vref_drive 0    {vdd/2}
rvref     vref_drive vref 10k
viref_sup iref_sup   0    {vdd}
iref      iref_sup   iref 1u
vaa_load  ibias_aa   0    {vdd/2}
vbuf_load ibias_buf  0    {vdd/2}
vset_load ibias_settle 0  {vdd/2}
vdet_load ibias_detector 0 {vdd/2}

* ---------------------------------------------------------------- electrodes and controls
vcm       cm   0  {vdd/2}
relec_p   cm   inp 800k
relec_n   cm   inn 800k
ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vsettle   settle      0 0
vsettle_b settle_b    0 {vdd}

* The margin is the least of |vds| - |vdsat| over the tail and its
* cascode, pair, sinks, cascodes and mirror, read by device name from the
* schematic.  The fold share is the smaller mirror device current (XPm1,
* XPm2) over the sink diode's (XNsd), since one sink unit is the nominal
* folded-branch current.
.control
* high range
op
let tail_vsd_high_v = v(vdd) - v(xota.tail)
echo "tail_vsd_high_v = $&tail_vsd_high_v"
let margin = 10
let margin = min(margin, abs(@m.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xptc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xptc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xns1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xns1a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xota.xns2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xns2a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xnc3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xnc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_margin_high_v = margin
echo "sat_margin_high_v = $&sat_margin_high_v"
let fold_least = min(abs(@m.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[id]), abs(@m.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[id]))
let fold_share_high = fold_least / abs(@m.xota.xnsd.msky130_fd_pr__nfet_01v8[id])
echo "fold_share_high = $&fold_share_high"

* low range
alter vrange dc=0
op
let tail_vsd_low_v = v(vdd) - v(xota.tail)
echo "tail_vsd_low_v = $&tail_vsd_low_v"
let margin = 10
let margin = min(margin, abs(@m.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xptc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xptc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xns1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xns1a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xota.xns2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xns2a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xnc3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xnc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_margin_low_v = margin
echo "sat_margin_low_v = $&sat_margin_low_v"
let fold_least = min(abs(@m.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[id]), abs(@m.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[id]))
let fold_share_low = fold_least / abs(@m.xota.xnsd.msky130_fd_pr__nfet_01v8[id])
echo "fold_share_low = $&fold_share_low"
.endc
.end
