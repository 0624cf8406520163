* ------------------------------------------------------------------
* range_ctrl.inc   range_ctrl through d_cosim, with its configuration
* ------------------------------------------------------------------

* The deck sets n_shift, count_up, count_down, pre_length and
* sweep_period.  range_ctrl drives sel0 to sel3, pre, conn, blank,
* strobe, swap, tneg, mon_en and range0 through 1 kOhm, range1 to range15
* and count0 to count13 directly, and reads dec.

* ---------------------------------------------------------------- clock, reset and configuration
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
+     qr1 qr2 qr3 qr4 qr5 qr6 qr7 qr8 qr9 qr10 qr11 qr12 qr13 qr14 qr15
+     qc13 qc12 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0]
+    [sel3_d sel2_d sel1_d sel0_d pre_d conn_d blank_d strobe_d swap_d tneg_d mon_en_d range0_d
+     range1 range2 range3 range4 range5 range6 range7 range8 range9 range10 range11 range12 range13 range14 range15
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
