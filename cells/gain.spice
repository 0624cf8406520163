* ------------------------------------------------------------------
* gain.spice   band-pass gain after the monitor's first stage
* ------------------------------------------------------------------

* Two capacitive-feedback stages, each with a transconductor from its
* output back to its summing node, give the second-order high-pass as two
* poles near 190 Hz.  Each pole is gm/C with gm from a bias current in
* weak inversion, so it follows that current and the thermal voltage and
* not a sheet resistance.  The first stage's offset stops at the second
* stage's input capacitors, so only the second transconductor's offset
* reaches out.
.subckt gain in out ref blank ibias vdd vss

* ---------------------------------------------------------------- bias
* Ratios are copies of one geometry in each mirror.  Fingers of one
* device did not track a single finger at ff_hot (three times the current).
XPb    ibias ibias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=8 m=10  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ten units of 10 nA
XPt1   tail1 ibias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=8 m=16  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 160 nA, first stage tail
XPt2   tail2 ibias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=8 m=10  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 100 nA, second stage tail
XPn    nb    ibias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=8       ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 10 nA

* nanoampere and picoampere steps
* Every element below is a long device under a short wide one on the same
* gate.  The long devices then sit near 0.1 V in the diode and the output
* alike.  The picoampere pMOS are not lvt: an lvt diode at 25 pA sat
* 10 mV below vdd at ff_hot, where its long device left saturation.
XNd    nbk   nb    vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8   m=40  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 fingers, 0.25 nA each
XNdc   nb    nb    nbk  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5 m=40  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 times the W/L of each finger below
XNo    nok   nb    vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8         ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, 0.25 nA
XNoc   pb    nb    nok  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5       ad=1.16 as=1.16 pd=8.58 ps=8.58
XPd    pbk   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=8   m=10  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ten fingers, 25 pA each
XPdc   pb    pb    pbk  vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.5 m=10  ad=1.16 as=1.16 pd=8.58 ps=8.58
XPo    pok   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=8         ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, 25 pA
XPoc   gfb   pb    pok  vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.5       ad=1.16 as=1.16 pd=8.58 ps=8.58
XNg    ngk   gfb   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8         ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first transconductor's tail diode
XNgc   gfb   gfb   ngk  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5       ad=1.16 as=1.16 pd=8.58 ps=8.58

* blank inverter
XIn    blank_b blank vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ minimum logic
XIp    blank_b blank vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* ---------------------------------------------------------------- stages
Xs1    in  mid ref blank blank_b tail1 gfb vdd vss gain_first
Xs2    mid out ref blank blank_b tail2 nb  vdd vss gain_second

* The second stage's 100 nA against the comparator's 2 pF hold capacitor
* sets the pole near 9 kHz, and with the monitor's own pole near 6.6 kHz
* the path's upper corner near 5 kHz.
.ends gain

* ---------------------------------------------------------------- first stage
.subckt gain_first in out ref blank blank_b tail gfb vdd vss

* capacitors
XCin   sum in   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=10 m=10                                    $ 10 units, 1 pF
XCf    sum out  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=3  m=3                                     $ 3 units, 0.3 pF

* amplifier
XM1    d1   ref  tail tail sky130_fd_pr__pfet_01v8_lvt w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58      $ wells on the tail
XM2    out  sum  tail tail sky130_fd_pr__pfet_01v8_lvt w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1    d1   d1   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ long for output resistance
XN2    out  d1   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor from out into sum
* Small devices keep its mirror pole far above the corner; the offset
* they leave stops at the next stage's input capacitors.
XG1    g1   out  gs   vss  sky130_fd_pr__nfet_01v8     w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2    sum  ref  gs   vss  sky130_fd_pr__nfet_01v8     w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XGt    gtk  gfb  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=8  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 25 pA tail
XGtc   gs   gfb  gtk  vss  sky130_fd_pr__nfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGp1   g1   g1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XGp2   sum  g1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58

* blank reset across the feedback capacitors
XRn    out  blank   sum vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRp    out  blank_b sum vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends gain_first

* ---------------------------------------------------------------- second stage
.subckt gain_second in out ref blank blank_b tail nb vdd vss

* capacitors
* The transconductor's large pair couples out to sum through its channel
* charge, about a twentieth of Cf, so Cf is ten units.
XCin   sum in   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=30 m=30                                    $ 30 units, 3 pF
XCf    sum out  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=10 m=10                                    $ 10 units, 1 pF

* amplifier
XM1    d1   ref  tail tail sky130_fd_pr__pfet_01v8_lvt w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58      $ wells on the tail
XM2    out  sum  tail tail sky130_fd_pr__pfet_01v8_lvt w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1    d1   d1   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ long for output resistance
XN2    out  d1   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor from out into sum
* Its offset is the block's output offset.  Each element is a long
* matched device under a short wide one on the same gate, which holds the
* long device's drain near 0.1 V whatever the node above it does, so the
* two sides stay balanced with sum at ref and the mirror's diode near vdd.
XG1a   k1   out  gs   vss  sky130_fd_pr__nfet_01v8     w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6      $ 240 um2 for matching
XG1b   g1   out  k1   vss  sky130_fd_pr__nfet_01v8     w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6     $ 40 times the W/L of XG1a
XG2a   k2   ref  gs   vss  sky130_fd_pr__nfet_01v8     w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
XG2b   sum  ref  k2   vss  sky130_fd_pr__nfet_01v8     w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XGt    gtk  nb   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=8  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 0.25 nA tail
XGtc   gs   nb   gtk  vss  sky130_fd_pr__nfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGp1a  j1   g1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6      $ 240 um2 for matching
XGp1b  g1   g1   j1   vdd  sky130_fd_pr__pfet_01v8     w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XGp2a  j2   g1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
XGp2b  sum  g1   j2   vdd  sky130_fd_pr__pfet_01v8     w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6

* mirror gate capacitor
* The mirrored half of the current lags by the mirror's own pole.  With
* that pole near the corner the stage peaked by 2 dB, so the pole is moved
* to a few tens of hertz, where the loop only sees the direct half.
XCg1   g1   vdd  sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                                     $ 2.5 pF
XCg2   g1   vdd  sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                                     $ 2.5 pF

* blank reset across the feedback capacitors
XRn    out  blank   sum vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRp    out  blank_b sum vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends gain_second
