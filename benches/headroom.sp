* ------------------------------------------------------------------
* headroom.sp   first-stage tail voltage and saturation margins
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
* cascodes and mirror, read by device name from the schematic.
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
.endc
.end
