* ------------------------------------------------------------------
* sweep.sp   a monitor sweep of sixteen electrode pairs
* ------------------------------------------------------------------

.include cells/channel.spice
.include cells/monitor.spice
.include cells/mux.spice
.include cells/gain.spice
.include cells/comparator.spice
.include benches/fixture.inc

* ---------------------------------------------------------------- configuration
* N = 64 for a transistor-level visit; count_up and count_down are the
* N = 64 thresholds of the datasheet's monitor section at tt.
.param monitor_uv   = 3.25
.param n_shift      = 0
.param count_up     = 16
.param count_down   = 13
.param pre_length   = 1
.param sweep_period = 1
.csparam count_up   = {count_up}
.csparam count_down = {count_down}
.csparam samples    = {64*pow(2, n_shift)}
.csparam visit_vdd  = {vdd}
.csparam stop       = {(6 + 16*(32*pre_length + 100 + 256*pow(2, n_shift)) + 4)/32768}

* ---------------------------------------------------------------- electrodes
* Each pin carries a channel's 10.6 pF input capacitance to vref in place
* of the channel.  Electrode pair j carries floor_j, its visit's seeded
* floor delayed to the visit's start, so each visit sees the sequence of
* the visit bench.
vcm       cm    0 {vdd/2}
vclk_adc  clk   0 {vdd}
vclk_b    clk_b 0 0
.param visit_start = {(32*pre_length + 100 + 256*pow(2, n_shift))/32768}
.param floor0 = {0.3*11.3}
afloor_p0 %vd([ep0 cm]) floor_p0
afloor_n0 %vd([em0 cm]) floor_n0
.model floor_p0 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor0*1e-6/sqrt(2)}] timeoffset={132u + 0*visit_start})
.model floor_n0 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor0*1e-6/sqrt(2)}] timeoffset={132u + 0*visit_start})
relec_p0  ep0 inp0 800k
relec_n0  em0 inn0 800k
xcin_p0   inp0 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n0   inn0 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor1 = {0.5*11.3}
afloor_p1 %vd([ep1 cm]) floor_p1
afloor_n1 %vd([em1 cm]) floor_n1
.model floor_p1 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor1*1e-6/sqrt(2)}] timeoffset={132u + 1*visit_start})
.model floor_n1 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor1*1e-6/sqrt(2)}] timeoffset={132u + 1*visit_start})
relec_p1  ep1 inp1 800k
relec_n1  em1 inn1 800k
xcin_p1   inp1 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n1   inn1 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor2 = {0.7*11.3}
afloor_p2 %vd([ep2 cm]) floor_p2
afloor_n2 %vd([em2 cm]) floor_n2
.model floor_p2 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor2*1e-6/sqrt(2)}] timeoffset={132u + 2*visit_start})
.model floor_n2 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor2*1e-6/sqrt(2)}] timeoffset={132u + 2*visit_start})
relec_p2  ep2 inp2 800k
relec_n2  em2 inn2 800k
xcin_p2   inp2 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n2   inn2 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor3 = {0.8*11.3}
afloor_p3 %vd([ep3 cm]) floor_p3
afloor_n3 %vd([em3 cm]) floor_n3
.model floor_p3 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor3*1e-6/sqrt(2)}] timeoffset={132u + 3*visit_start})
.model floor_n3 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor3*1e-6/sqrt(2)}] timeoffset={132u + 3*visit_start})
relec_p3  ep3 inp3 800k
relec_n3  em3 inn3 800k
xcin_p3   inp3 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n3   inn3 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor4 = {0.9*11.3}
afloor_p4 %vd([ep4 cm]) floor_p4
afloor_n4 %vd([em4 cm]) floor_n4
.model floor_p4 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor4*1e-6/sqrt(2)}] timeoffset={132u + 4*visit_start})
.model floor_n4 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor4*1e-6/sqrt(2)}] timeoffset={132u + 4*visit_start})
relec_p4  ep4 inp4 800k
relec_n4  em4 inn4 800k
xcin_p4   inp4 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n4   inn4 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor5 = {0.95*11.3}
afloor_p5 %vd([ep5 cm]) floor_p5
afloor_n5 %vd([em5 cm]) floor_n5
.model floor_p5 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor5*1e-6/sqrt(2)}] timeoffset={132u + 5*visit_start})
.model floor_n5 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor5*1e-6/sqrt(2)}] timeoffset={132u + 5*visit_start})
relec_p5  ep5 inp5 800k
relec_n5  em5 inn5 800k
xcin_p5   inp5 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n5   inn5 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor6 = {1.0*11.3}
afloor_p6 %vd([ep6 cm]) floor_p6
afloor_n6 %vd([em6 cm]) floor_n6
.model floor_p6 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor6*1e-6/sqrt(2)}] timeoffset={132u + 6*visit_start})
.model floor_n6 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor6*1e-6/sqrt(2)}] timeoffset={132u + 6*visit_start})
relec_p6  ep6 inp6 800k
relec_n6  em6 inn6 800k
xcin_p6   inp6 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n6   inn6 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor7 = {1.05*11.3}
afloor_p7 %vd([ep7 cm]) floor_p7
afloor_n7 %vd([em7 cm]) floor_n7
.model floor_p7 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor7*1e-6/sqrt(2)}] timeoffset={132u + 7*visit_start})
.model floor_n7 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor7*1e-6/sqrt(2)}] timeoffset={132u + 7*visit_start})
relec_p7  ep7 inp7 800k
relec_n7  em7 inn7 800k
xcin_p7   inp7 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n7   inn7 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor8 = {1.1*11.3}
afloor_p8 %vd([ep8 cm]) floor_p8
afloor_n8 %vd([em8 cm]) floor_n8
.model floor_p8 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor8*1e-6/sqrt(2)}] timeoffset={132u + 8*visit_start})
.model floor_n8 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor8*1e-6/sqrt(2)}] timeoffset={132u + 8*visit_start})
relec_p8  ep8 inp8 800k
relec_n8  em8 inn8 800k
xcin_p8   inp8 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n8   inn8 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor9 = {1.2*11.3}
afloor_p9 %vd([ep9 cm]) floor_p9
afloor_n9 %vd([em9 cm]) floor_n9
.model floor_p9 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor9*1e-6/sqrt(2)}] timeoffset={132u + 9*visit_start})
.model floor_n9 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor9*1e-6/sqrt(2)}] timeoffset={132u + 9*visit_start})
relec_p9  ep9 inp9 800k
relec_n9  em9 inn9 800k
xcin_p9   inp9 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n9   inn9 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor10 = {1.3*11.3}
afloor_p10 %vd([ep10 cm]) floor_p10
afloor_n10 %vd([em10 cm]) floor_n10
.model floor_p10 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor10*1e-6/sqrt(2)}] timeoffset={132u + 10*visit_start})
.model floor_n10 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor10*1e-6/sqrt(2)}] timeoffset={132u + 10*visit_start})
relec_p10  ep10 inp10 800k
relec_n10  em10 inn10 800k
xcin_p10   inp10 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n10   inn10 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor11 = {1.5*11.3}
afloor_p11 %vd([ep11 cm]) floor_p11
afloor_n11 %vd([em11 cm]) floor_n11
.model floor_p11 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor11*1e-6/sqrt(2)}] timeoffset={132u + 11*visit_start})
.model floor_n11 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor11*1e-6/sqrt(2)}] timeoffset={132u + 11*visit_start})
relec_p11  ep11 inp11 800k
relec_n11  em11 inn11 800k
xcin_p11   inp11 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n11   inn11 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor12 = {1.7*11.3}
afloor_p12 %vd([ep12 cm]) floor_p12
afloor_n12 %vd([em12 cm]) floor_n12
.model floor_p12 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor12*1e-6/sqrt(2)}] timeoffset={132u + 12*visit_start})
.model floor_n12 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor12*1e-6/sqrt(2)}] timeoffset={132u + 12*visit_start})
relec_p12  ep12 inp12 800k
relec_n12  em12 inn12 800k
xcin_p12   inp12 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n12   inn12 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor13 = {2.0*11.3}
afloor_p13 %vd([ep13 cm]) floor_p13
afloor_n13 %vd([em13 cm]) floor_n13
.model floor_p13 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor13*1e-6/sqrt(2)}] timeoffset={132u + 13*visit_start})
.model floor_n13 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor13*1e-6/sqrt(2)}] timeoffset={132u + 13*visit_start})
relec_p13  ep13 inp13 800k
relec_n13  em13 inn13 800k
xcin_p13   inp13 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n13   inn13 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor14 = {2.5*11.3}
afloor_p14 %vd([ep14 cm]) floor_p14
afloor_n14 %vd([em14 cm]) floor_n14
.model floor_p14 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor14*1e-6/sqrt(2)}] timeoffset={132u + 14*visit_start})
.model floor_n14 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor14*1e-6/sqrt(2)}] timeoffset={132u + 14*visit_start})
relec_p14  ep14 inp14 800k
relec_n14  em14 inn14 800k
xcin_p14   inp14 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n14   inn14 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
.param floor15 = {3.0*11.3}
afloor_p15 %vd([ep15 cm]) floor_p15
afloor_n15 %vd([em15 cm]) floor_n15
.model floor_p15 filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor15*1e-6/sqrt(2)}] timeoffset={132u + 15*visit_start})
.model floor_n15 filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor15*1e-6/sqrt(2)}] timeoffset={132u + 15*visit_start})
relec_p15  ep15 inp15 800k
relec_n15  em15 inn15 800k
xcin_p15   inp15 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106
xcin_n15   inn15 vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106

* ---------------------------------------------------------------- monitor path
xmux      inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15
+         inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15
+         mon_p mon_n sel0 sel1 sel2 sel3 pre conn ibias_mux vdd 0 mux

* The monitor's own input noise, which ngspice's transient leaves out,
* sized from the band bench's .noise figure; make sweep writes its file,
* long enough for the sixteen visits.
amonitor  %vd([mon_in mon_p]) monitor_noise
.model monitor_noise filesource (file="$ROOT/build/sweep/monitor.pwl" amploffset=[0] amplscale=[{monitor_uv*1e-6}])

viref_m   iref_m_sup 0 {vdd}
iref_m    iref_m_sup iref_m 1u
xmon      mon_in mon_n mon_en blank iref_m vref out1m ibias_gain ibias_cmp ibias_mux vdd 0 monitor
xgain     out1m gout vref blank ibias_gain vdd 0 gain
xcmp      gout vref vref strobe swap tneg dec ibias_cmp vdd 0 comparator

* ---------------------------------------------------------------- range_ctrl
.include benches/range_ctrl.inc

* KLU, as in the visit bench
.options method=gear klu

.control
echo "count_up = $&count_up" > sweep_config.txt
echo "count_down = $&count_down" >> sweep_config.txt
echo "samples = $&samples" >> sweep_config.txt
echo "vdd = $&visit_vdd" >> sweep_config.txt
save v(strobe) v(swap) v(tneg) v(dec) v(range0) v(pre) v(conn) v(gout) v(out1m)
+ v(range1) v(range2) v(range3) v(range4) v(range5) v(range6) v(range7) v(range8)
+ v(range9) v(range10) v(range11) v(range12) v(range13) v(range14) v(range15)
+ v(count13) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 2u $&stop 0 5u
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(strobe) v(swap) v(tneg) v(dec) v(range0) v(pre) v(conn)
+ v(range1) v(range2) v(range3) v(range4) v(range5) v(range6) v(range7) v(range8)
+ v(range9) v(range10) v(range11) v(range12) v(range13) v(range14) v(range15)
+ v(count13) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
