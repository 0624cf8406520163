* ------------------------------------------------------------------
* precharge.sp   level left between monitor inputs and pins by pre
* ------------------------------------------------------------------

.include cells/monitor.spice

* Channel 10 is selected with pre high, and the monitor is blanked, as
* through a visit's precharge.
xmon      mon_p mon_n en blank_mon iref_mon vref mon_out1 ibias_gain ibias_cmp ibias_mux vdd 0 monitor
xmux      inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15
+         inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15
+         mon_p mon_n sel0 sel1 sel2 sel3 pre conn ibias_mux vdd 0 mux

* ---------------------------------------------------------------- supplies and bias
vsupply   vdd        0    {vdd}
vref_src  vref_drive 0    {vdd/2}
rvref     vref_drive vref 10k
viref_sup iref_sup   0    {vdd}
iref_mon  iref_sup   iref_mon 1u
xdiode_gain ibias_gain ibias_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_cmp  ibias_cmp  ibias_cmp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- electrodes
* Channel 10's pins differ by 100 mV, the other pins rest at vdd/2.
vcm       cm    0     {vdd/2}
vp10      ep10  cm    50m
vn10      en10  cm    -50m
relec_p10 ep10  inp10 800k
relec_n10 en10  inn10 800k
relec_p0 cm inp0 800k
relec_p1 cm inp1 800k
relec_p2 cm inp2 800k
relec_p3 cm inp3 800k
relec_p4 cm inp4 800k
relec_p5 cm inp5 800k
relec_p6 cm inp6 800k
relec_p7 cm inp7 800k
relec_p8 cm inp8 800k
relec_p9 cm inp9 800k
relec_p11 cm inp11 800k
relec_p12 cm inp12 800k
relec_p13 cm inp13 800k
relec_p14 cm inp14 800k
relec_p15 cm inp15 800k
relec_n0 cm inn0 800k
relec_n1 cm inn1 800k
relec_n2 cm inn2 800k
relec_n3 cm inn3 800k
relec_n4 cm inn4 800k
relec_n5 cm inn5 800k
relec_n6 cm inn6 800k
relec_n7 cm inn7 800k
relec_n8 cm inn8 800k
relec_n9 cm inn9 800k
relec_n11 cm inn11 800k
relec_n12 cm inn12 800k
relec_n13 cm inn13 800k
relec_n14 cm inn14 800k
relec_n15 cm inn15 800k

* ---------------------------------------------------------------- controls
* sel = 10, pre high, conn low, the monitor blanked
ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vblank_m  blank_m_drive 0 {vdd}
rblank_m  blank_m_drive blank_mon 1k
vsel0     sel0_drive  0 0
rsel0     sel0_drive  sel0 1k
vsel1     sel1_drive  0 {vdd}
rsel1     sel1_drive  sel1 1k
vsel2     sel2_drive  0 0
rsel2     sel2_drive  sel2 1k
vsel3     sel3_drive  0 {vdd}
rsel3     sel3_drive  sel3 1k
vpre      pre_drive   0 {vdd}
rpre      pre_drive   pre 1k
vconn     conn_drive  0 0
rconn     conn_drive  conn 1k

.control
* The differential part is what conn later shares with channel k's
* pins; the common part meets channel k's CMRR.
op
let residue_p = (v(mon_p) - v(inp10))*1e3
let residue_n = (v(mon_n) - v(inn10))*1e3
let residue = abs(residue_p - residue_n)
let residue_common = (residue_p + residue_n)/2
echo "precharge_residue_p_mv = $&residue_p"
echo "precharge_residue_n_mv = $&residue_n"
echo "precharge_residue_common_mv = $&residue_common"
echo "precharge_residue_mv = $&residue"
.endc
.end
