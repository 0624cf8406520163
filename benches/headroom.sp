* ------------------------------------------------------------------
* headroom.sp   first-stage tail voltage, saturation margins, fold currents
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

* electrodes at rest
vcm       cm   0  {vdd/2}
relec_p   cm   inp 800k
relec_n   cm   inn 800k

ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

* The margin is the least of |vds| - |vdsat| over the tail, pair, sinks,
* cascodes and mirror, read by device name from the schematic.  The fold
* share is the smaller mirror device current (XPm1, XPm2) over the sink
* diode's (XNsd), since one sink unit is the nominal folded-branch current.
.control
* high range
op
let tail_vsd_high_v = v(vdd) - v(xdut.xopen.xfs.xota.tail)
echo "tail_vsd_high_v = $&tail_vsd_high_v"
let margin = 10
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xns1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xfs.xota.xns1a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xns2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xfs.xota.xns2a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_margin_high_v = margin
echo "sat_margin_high_v = $&sat_margin_high_v"
let fold_least = min(abs(@m.xdut.xopen.xfs.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[id]), abs(@m.xdut.xopen.xfs.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[id]))
let fold_share_high = fold_least / abs(@m.xdut.xopen.xfs.xota.xnsd.msky130_fd_pr__nfet_01v8[id])
echo "fold_share_high = $&fold_share_high"

* low range
alter vrange dc=0
op
let tail_vsd_low_v = v(vdd) - v(xdut.xopen.xfs.xota.tail)
echo "tail_vsd_low_v = $&tail_vsd_low_v"
let margin = 10
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xns1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xfs.xota.xns1a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xns2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xfs.xota.xns2a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xopen.xfs.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xfs.xota.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_margin_low_v = margin
echo "sat_margin_low_v = $&sat_margin_low_v"
let fold_least = min(abs(@m.xdut.xopen.xfs.xota.xpm1.msky130_fd_pr__pfet_01v8_lvt[id]), abs(@m.xdut.xopen.xfs.xota.xpm2.msky130_fd_pr__pfet_01v8_lvt[id]))
let fold_share_low = fold_least / abs(@m.xdut.xopen.xfs.xota.xnsd.msky130_fd_pr__nfet_01v8[id])
echo "fold_share_low = $&fold_share_low"
.endc
.end
