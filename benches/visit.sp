* ------------------------------------------------------------------
* visit.sp   one monitor visit of channel 0 under range_ctrl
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
.param floor_uv     = 22.6
.param field_uv     = 100
.param monitor_uv   = 3.25
.param n_shift      = 0
.param count_up     = 16
.param count_down   = 13
.param pre_length   = 1
.param sweep_period = 1
.csparam floor_uv   = {floor_uv}
.csparam count_up   = {count_up}
.csparam count_down = {count_down}
.csparam samples    = {64*pow(2, n_shift)}
.csparam visit_vdd  = {vdd}
.csparam stop       = {(6 + 32*pre_length + 104 + 256*pow(2, n_shift))/32768}

* ---------------------------------------------------------------- channel 0
xch       inp0 inn0 range0 en blank_ch iref vref out vdd 0 channel
ven       en_drive 0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive en 1k
vblank_ch blank_ch 0 0

* electrodes: seeded floors half on each side, the field potential on one
vcm       cm 0 {vdd/2}
vclk_adc  clk   0 {vdd}
vclk_b    clk_b 0 0
afloor_p  %vd([ep_floor cm]) floor_p
afield    %vd([ep ep_floor]) field
afloor_n  %vd([em cm]) floor_n
.model floor_p filesource (file="$ROOT/tests/cases/visit_floor_p.pwl" amploffset=[0] amplscale=[{floor_uv*1e-6/sqrt(2)}])
.model floor_n filesource (file="$ROOT/tests/cases/visit_floor_n.pwl" amploffset=[0] amplscale=[{-floor_uv*1e-6/sqrt(2)}])
.model field   filesource (file="$ROOT/tests/cases/visit_field.pwl"   amploffset=[0] amplscale=[{field_uv*1e-6}])
relec_p   ep inp0 800k
relec_n   em inn0 800k

* the other fifteen electrode pairs at rest
relec_r   cm rest 50k

* ---------------------------------------------------------------- monitor path
xmux      inp0 rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+         inn0 rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+         mon_p mon_n sel0 sel1 sel2 sel3 pre conn ibias_mux vdd 0 mux

* The monitor's own input noise, which ngspice's transient leaves out,
* sized from the band bench's .noise figure.
amonitor  %vd([mon_in mon_p]) monitor_noise
.model monitor_noise filesource (file="$ROOT/tests/cases/visit_monitor.pwl" amploffset=[0] amplscale=[{monitor_uv*1e-6}])

viref_m   iref_m_sup 0 {vdd}
iref_m    iref_m_sup iref_m 1u
xmon      mon_in mon_n mon_en blank iref_m vref out1m ibias_gain ibias_cmp ibias_mux vdd 0 monitor
xgain     out1m gout vref blank ibias_gain vdd 0 gain
xcmp      gout vref vref strobe swap tneg dec ibias_cmp vdd 0 comparator

* ---------------------------------------------------------------- range_ctrl
.include benches/range_ctrl.inc

* KLU took this run from 13.4 to 9.6 minutes at tt.  Five of the 64
* decisions differ between the two solvers, so the count moves between
* them, while the logic and the model still agree.
.options method=gear klu

.control
echo "count_up = $&count_up" > visit_config.txt
echo "count_down = $&count_down" >> visit_config.txt
echo "samples = $&samples" >> visit_config.txt
echo "floor_uv = $&floor_uv" >> visit_config.txt
echo "vdd = $&visit_vdd" >> visit_config.txt
save v(strobe) v(swap) v(tneg) v(dec) v(range0) v(out) v(pre) v(conn) v(gout) v(out1m)
+ v(count13) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 2u $&stop 0 5u
set wr_singlescale
set wr_vecnames
wrdata visit.txt v(strobe) v(swap) v(tneg) v(dec) v(range0) v(out) v(pre) v(conn)
+ v(count13) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
