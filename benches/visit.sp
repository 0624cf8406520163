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
vclk      logic_clk  0 pulse(0 {vdd} 10u 20n 20n {0.5/32768} {1/32768})
vrst      logic_rst  0 pwl(0 0 {4/32768} 0 {4/32768 + 20n} {vdd})
vauto     logic_auto 0 {vdd}
vlow      logic_low  0 0

.func bit(x, n) {floor(x/pow(2, n)) - 2*floor(x/pow(2, n + 1))}
vn2  n2  0 {vdd*bit(n_shift, 2)}
vn1  n1  0 {vdd*bit(n_shift, 1)}
vn0  n0  0 {vdd*bit(n_shift, 0)}
vu13 u13 0 {vdd*bit(count_up, 13)}
vu12 u12 0 {vdd*bit(count_up, 12)}
vu11 u11 0 {vdd*bit(count_up, 11)}
vu10 u10 0 {vdd*bit(count_up, 10)}
vu9  u9  0 {vdd*bit(count_up, 9)}
vu8  u8  0 {vdd*bit(count_up, 8)}
vu7  u7  0 {vdd*bit(count_up, 7)}
vu6  u6  0 {vdd*bit(count_up, 6)}
vu5  u5  0 {vdd*bit(count_up, 5)}
vu4  u4  0 {vdd*bit(count_up, 4)}
vu3  u3  0 {vdd*bit(count_up, 3)}
vu2  u2  0 {vdd*bit(count_up, 2)}
vu1  u1  0 {vdd*bit(count_up, 1)}
vu0  u0  0 {vdd*bit(count_up, 0)}
vd13 d13 0 {vdd*bit(count_down, 13)}
vd12 d12 0 {vdd*bit(count_down, 12)}
vd11 d11 0 {vdd*bit(count_down, 11)}
vd10 d10 0 {vdd*bit(count_down, 10)}
vd9  d9  0 {vdd*bit(count_down, 9)}
vd8  d8  0 {vdd*bit(count_down, 8)}
vd7  d7  0 {vdd*bit(count_down, 7)}
vd6  d6  0 {vdd*bit(count_down, 6)}
vd5  d5  0 {vdd*bit(count_down, 5)}
vd4  d4  0 {vdd*bit(count_down, 4)}
vd3  d3  0 {vdd*bit(count_down, 3)}
vd2  d2  0 {vdd*bit(count_down, 2)}
vd1  d1  0 {vdd*bit(count_down, 1)}
vd0  d0  0 {vdd*bit(count_down, 0)}
vp7  p7  0 {vdd*bit(pre_length, 7)}
vp6  p6  0 {vdd*bit(pre_length, 6)}
vp5  p5  0 {vdd*bit(pre_length, 5)}
vp4  p4  0 {vdd*bit(pre_length, 4)}
vp3  p3  0 {vdd*bit(pre_length, 3)}
vp2  p2  0 {vdd*bit(pre_length, 2)}
vp1  p1  0 {vdd*bit(pre_length, 1)}
vp0  p0  0 {vdd*bit(pre_length, 0)}
vs0  s0  0 {vdd*bit(sweep_period, 0)}

* inputs, each vector most significant bit first
ain  [logic_clk logic_rst logic_auto
+     logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+     n2 n1 n0
+     u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+     d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+     p7 p6 p5 p4 p3 p2 p1 p0
+     logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low s0
+     dec]
+    [dclk drst dauto
+     m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+     ns2 ns1 ns0
+     cu13 cu12 cu11 cu10 cu9 cu8 cu7 cu6 cu5 cu4 cu3 cu2 cu1 cu0
+     cd13 cd12 cd11 cd10 cd9 cd8 cd7 cd6 cd5 cd4 cd3 cd2 cd1 cd0
+     pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0
+     si11 si10 si9 si8 si7 si6 si5 si4 si3 si2 si1 si0
+     dcmp] to_logic
* One threshold for both levels: a band between them reads as unknown, and
* Icarus then sees two rising clock edges for one.
.model to_logic adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd})

adut [dclk drst dauto
+     m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+     ns2 ns1 ns0
+     cu13 cu12 cu11 cu10 cu9 cu8 cu7 cu6 cu5 cu4 cu3 cu2 cu1 cu0
+     cd13 cd12 cd11 cd10 cd9 cd8 cd7 cd6 cd5 cd4 cd3 cd2 cd1 cd0
+     pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0
+     si11 si10 si9 si8 si7 si6 si5 si4 si3 si2 si1 si0
+     dcmp]
+    [qsel3 qsel2 qsel1 qsel0 qpre qconn qblank qstrobe qswap qtneg qmon_en
+     qr15 qr14 qr13 qr12 qr11 qr10 qr9 qr8 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0
+     qc13 qc12 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0] range_ctrl
.model range_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/range_ctrl.vvp"]

* outputs at the supply's levels with 10 ns edges, through 1 kOhm
aout [qsel3 qsel2 qsel1 qsel0 qpre qconn qblank qstrobe qswap qtneg qmon_en qr0
+     qc13 qc12 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0]
+    [sel3_d sel2_d sel1_d sel0_d pre_d conn_d blank_d strobe_d swap_d tneg_d mon_en_d range0_d
+     count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] to_supply
.model to_supply dac_bridge (out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
rsel3   sel3_d   sel3   1k
rsel2   sel2_d   sel2   1k
rsel1   sel1_d   sel1   1k
rsel0   sel0_d   sel0   1k
rpre    pre_d    pre    1k
rconn   conn_d   conn   1k
rblank  blank_d  blank  1k
rstrobe strobe_d strobe 1k
rswap   swap_d   swap   1k
rtneg   tneg_d   tneg   1k
rmon_en mon_en_d mon_en 1k
rrange0 range0_d range0 1k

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
