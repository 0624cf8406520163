* ------------------------------------------------------------------
* ota.spice   folded-cascode OTA with range-switched load
* ------------------------------------------------------------------
.subckt ota in_p in_n out1 range settle vref ibias_tail ibias_sink vdd vss

* tail diode
* The diode carries its own cascode at the units' current density, so the
* diode unit sits at the same drain-source voltage as the tail units.
XPtd   td_k  ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one tail unit, 0.5 uA high, large for matching
XPtdc  ibias_tail ibias_tail td_k td_k sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ an eighth of XPtc, own well

* tail
* The tail node sits at vref plus the pair's Vsg, so without a cascode the
* units carried the whole supply ripple across their drains.  Their
* output conductance turned it into a common-mode tail current, and the
* folded mirror's mismatch made that differential (PSRR 69 to 72 dB in 30
* samples).  XPtc shares the units' gate and is 32 times wider for its
* current, which leaves the units 0.19 to 0.22 V.
XPt1   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ eight units, 4 uA high
XPt2   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPt3   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPt4   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPt5   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPt6   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPt7   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPt8   tail_k ibias_tail vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPtc   tail   ibias_tail tail_k tail_k sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=11.6 pd=65.16 ps=81.45 $ tail cascode, own well

* input pair
* Wells on the tail node remove body effect; 400 um by 1 um keeps the pair
* near weak inversion and gives the gate area that 1/f needs.
XM1    fold_p in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=64 pd=12 ps=53   $ 2 uA high, 0.5 uA low
XM2    fold_n in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=64 pd=12 ps=53

* sink diode
XNsd   ibias_sink ibias_sink sdd vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ one sink unit, 0.5 uA high
XRsd1  sdd  sd1  vss  sky130_fd_pr__res_high_po w=0.35 l=100                                       $ six units for the unit current
XRsd2  sd1  sd2  vss  sky130_fd_pr__res_high_po w=0.35 l=100
XRsd3  sd2  sd3  vss  sky130_fd_pr__res_high_po w=0.35 l=100
XRsd4  sd3  sd4  vss  sky130_fd_pr__res_high_po w=0.35 l=100
XRsd5  sd4  sd5  vss  sky130_fd_pr__res_high_po w=0.35 l=100
XRsd6  sd5  vss  vss  sky130_fd_pr__res_high_po w=0.35 l=100

* degenerated sinks
* Five units a side carry 2.5 uA high, 0.5 uA above the pair's share.
* 117 kOhm drops 0.3 V and divides the sinks' noise current by 1 + gm*R,
* near 4 in the high range.
XNs1a  fold_p ibias_sink sp vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6            $ sink unit, 32 um2 for 1/f
XNs1b  fold_p ibias_sink sp vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNs1c  fold_p ibias_sink sp vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNs1d  fold_p ibias_sink sp vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNs1e  fold_p ibias_sink sp vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRs1   sp   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=117                                       $ 117 kOhm, sinks at 5.13 units
XNs2a  fold_n ibias_sink sn vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNs2b  fold_n ibias_sink sn vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNs2c  fold_n ibias_sink sn vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNs2d  fold_n ibias_sink sn vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNs2e  fold_n ibias_sink sn vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRs2   sn   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=117

* nMOS cascodes
* Gates share the sink diode; the lvt cascode's lower Vgs leaves the
* sinks about 0.2 V of drain-source voltage with no extra bias branch.
* mir follows vdd, and a single cascode passed 1.3% of it to fold_p, where
* the pair's drain conductance turned it into a differential current.  XNc3
* stacks on XNc1 with the same gate and 12 times its W/L, so XNc1 keeps
* 80 to 100 mV and fold_p moves 0.08% of a supply step.
XNc1   mid_p ibias_sink fold_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt and wide, low Vgs
XNc3   mir  ibias_sink mid_p vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32 $ wide, its Vgs sets XNc1's Vds
XNc2   out1 ibias_sink fold_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cascoded pMOS mirror
* The cascodes have their wells on their sources, so XPm keeps 0.17 V over
* its Vdsat and XPc2 passes little of the supply to out1.  At 32/0.5 um the
* diode XPc1 sat 6 mV over its Vdsat at ff_hot in the low range; at 8/0.5 um
* it keeps 58 mV.
XPm1   pm1  mir  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ low gm/Id for low noise
XPm2   pm2  mir  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPc1   mir  mir  pm1  pm1  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ self-biased cascode, own well
XPc2   out1 mir  pm2  pm2  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load segments
* One segment is fixed; three join out1 in the high range only, so C_L
* scales by 4 with the bias.  A segment that is off is parked at vref.
* All four stay on while settle is high, since the unity-gain settle loop
* in the low range has too little phase margin with one segment.
XGn1   seg_b range  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ seg_b = NOR(range, settle)
XGn2   seg_b settle vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XGp1   gx    range  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3   $ series pair, twice the width
XGp2   seg_b settle gx   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XGn3   seg   seg_b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ seg, minimum inverter
XGp3   seg   seg_b  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XCL0   out1 vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                  $ about 1 pF, sets the upper corner
XCL1   seg1 vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCL2   seg2 vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCL3   seg3 vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XSn1   out1 seg   seg1 vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4 ps=1.4  $ long, its resistance leads the settle loop
XSp1   out1 seg_b seg1 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4 ps=1.4
XSn2   out1 seg   seg2 vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4 ps=1.4
XSp2   out1 seg_b seg2 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4 ps=1.4
XSn3   out1 seg   seg3 vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4 ps=1.4
XSp3   out1 seg_b seg3 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4 ps=1.4
XKn1   vref seg_b seg1 vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ park switches
XKp1   vref seg   seg1 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKn2   vref seg_b seg2 vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKp2   vref seg   seg2 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKn3   vref seg_b seg3 vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKp3   vref seg   seg3 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends ota
