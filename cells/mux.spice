* ------------------------------------------------------------------
* mux.spice   monitor input mux with buffered precharge
* ------------------------------------------------------------------

* Logic pfets are drawn at L=0.35 because a minimum-length pfet leaks
* tens of nanoamperes at ff and 70 C.

* ---------------------------------------------------------------- gates
.subckt mux_inv a y vdd vss
XP     y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ static logic, L for leakage
XN     y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends mux_inv

.subckt mux_nand2 a b y vdd vss
XPa    y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPb    y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XNa    y  a  na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XNb    na b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends mux_nand2

.subckt mux_nand4 a b c d y vdd vss
XPa    y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPb    y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPc    y  c  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPd    y  d  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XNa    y  a  na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ stack of four, speed is of no concern
XNb    na b  nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XNc    nb c  nc  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XNd    nc d  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends mux_nand4

* ---------------------------------------------------------------- electrode pin
* Nothing switched touches the pin during the precharge.  The pin drives
* only the gate of its own source follower, biased at every moment, and
* the follower's source is what the select switch takes to the sense bus.
* The main switch is a transmission gate of minimum devices, so that it
* stays under 100 kOhm at ss_cold where an nMOS alone nearly turns off
* at mid-rail.  Its channel charge is what channel k sees when conn
* rises, and part of it follows the electrode's offset.  A dummy of
* each device on the pin, driven the other way, gives that charge back
* at the same level.
.subckt mux_pin pin mon sense pick_b link link_b source_bias vdd vss
XF     vss    pin    source source sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1    ad=0.15 as=0.15 pd=1.6 ps=1.6   $ low Vt for headroom, well on its source so no body effect follows the electrode
XI     source source_bias vdd vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.4 ps=1.4   $ a fifth of the 10 nA diode, 2 nA
XS     source pick_b sense  vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ source sits near 1.2 V, where a pMOS alone conducts
XMn    pin    link   mon    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XMp    pin    link_b mon    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, low Vt to conduct at mid-rail at ss_cold
XDn    pin    link_b pin    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ dummy of XMn
XDp    pin    link   pin    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ dummy of XMp
.ends mux_pin

* ---------------------------------------------------------------- follower
* A two-stage OTA drives mon to the selected pin's level.  It compares
* the pin's follower with a replica follower on its own output, so the
* follower's Vsg cancels and both sit at the same level and current.
.subckt mux_follower sense mon pre pre_b source_bias sink_bias vdd vss
XRF    vss    out    replica replica sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1   ad=0.15 as=0.15 pd=1.6 ps=1.6   $ same as the pin's follower
XRI    replica source_bias vdd vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.4 ps=1.4   $ same as the pin's follower source

* first stage
XT     tail   sink_bias vss  vss     sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ 10 nA
XM1    mirror replica tail vss       sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ inputs near 1.2 V, tail near 0.65 V
XM2    first  sense   tail vss       sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XL1    mirror mirror  vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ low Vt leaves first room above the tail, long L for gain
XL2    first  mirror  vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6

* second stage
* Eight units of XL1 carry the 40 nA of four sink units at XL1's current
* density, so first sits level with mirror and the offset is small.  A
* single wide device differs in Vt from the narrow diode and gave 2 mV.
XO1    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ unit
XO2    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XO3    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XO4    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XO5    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XO6    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XO7    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XO8    out    first   vdd  vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XK1    out    sink_bias vss  vss     sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ four units of the sink diode, 40 nA
XK2    out    sink_bias vss  vss     sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XK3    out    sink_bias vss  vss     sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XK4    out    sink_bias vss  vss     sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCc    out    first   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                         $ 1 pF, second pole stays above 60 kHz with mon's 2.65 pF

* precharge switch
XPn    out    pre     mon  vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, its charge lands on mon only
XPp    out    pre_b   mon  vdd       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends mux_follower

* ---------------------------------------------------------------- mux
* ibias sinks 10 nA (the monitor bias cell's spare output).
.subckt mux inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15
+ mon_p mon_n sel0 sel1 sel2 sel3 pre conn ibias vdd vss

* ---------------------------------------------------------------- bias
XPd    ibias  ibias     vdd vdd      sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58 as=0.58 pd=4.6 ps=4.6   $ weak inversion at 10 nA
XPc    sink_bias ibias  vdd vdd      sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58 as=0.58 pd=4.6 ps=4.6   $ 10 nA
XNd    sink_bias sink_bias vss vss   sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29 as=0.29 pd=2.6 ps=2.6

* ---------------------------------------------------------------- precharge
Xpre   pre pre_b vdd vss mux_inv
Xfp    sense_p mon_p pre pre_b ibias sink_bias vdd vss mux_follower
Xfn    sense_n mon_n pre pre_b ibias sink_bias vdd vss mux_follower

* ---------------------------------------------------------------- electrode pins
Xpinp0   inp0   mon_p sense_p pick_b0   link0     link_b0     ibias vdd vss mux_pin
Xpinp1   inp1   mon_p sense_p pick_b1   link1     link_b1     ibias vdd vss mux_pin
Xpinp2   inp2   mon_p sense_p pick_b2   link2     link_b2     ibias vdd vss mux_pin
Xpinp3   inp3   mon_p sense_p pick_b3   link3     link_b3     ibias vdd vss mux_pin
Xpinp4   inp4   mon_p sense_p pick_b4   link4     link_b4     ibias vdd vss mux_pin
Xpinp5   inp5   mon_p sense_p pick_b5   link5     link_b5     ibias vdd vss mux_pin
Xpinp6   inp6   mon_p sense_p pick_b6   link6     link_b6     ibias vdd vss mux_pin
Xpinp7   inp7   mon_p sense_p pick_b7   link7     link_b7     ibias vdd vss mux_pin
Xpinp8   inp8   mon_p sense_p pick_b8   link8     link_b8     ibias vdd vss mux_pin
Xpinp9   inp9   mon_p sense_p pick_b9   link9     link_b9     ibias vdd vss mux_pin
Xpinp10  inp10  mon_p sense_p pick_b10  link10    link_b10    ibias vdd vss mux_pin
Xpinp11  inp11  mon_p sense_p pick_b11  link11    link_b11    ibias vdd vss mux_pin
Xpinp12  inp12  mon_p sense_p pick_b12  link12    link_b12    ibias vdd vss mux_pin
Xpinp13  inp13  mon_p sense_p pick_b13  link13    link_b13    ibias vdd vss mux_pin
Xpinp14  inp14  mon_p sense_p pick_b14  link14    link_b14    ibias vdd vss mux_pin
Xpinp15  inp15  mon_p sense_p pick_b15  link15    link_b15    ibias vdd vss mux_pin

Xpinn0   inn0   mon_n sense_n pick_b0   link0     link_b0     ibias vdd vss mux_pin
Xpinn1   inn1   mon_n sense_n pick_b1   link1     link_b1     ibias vdd vss mux_pin
Xpinn2   inn2   mon_n sense_n pick_b2   link2     link_b2     ibias vdd vss mux_pin
Xpinn3   inn3   mon_n sense_n pick_b3   link3     link_b3     ibias vdd vss mux_pin
Xpinn4   inn4   mon_n sense_n pick_b4   link4     link_b4     ibias vdd vss mux_pin
Xpinn5   inn5   mon_n sense_n pick_b5   link5     link_b5     ibias vdd vss mux_pin
Xpinn6   inn6   mon_n sense_n pick_b6   link6     link_b6     ibias vdd vss mux_pin
Xpinn7   inn7   mon_n sense_n pick_b7   link7     link_b7     ibias vdd vss mux_pin
Xpinn8   inn8   mon_n sense_n pick_b8   link8     link_b8     ibias vdd vss mux_pin
Xpinn9   inn9   mon_n sense_n pick_b9   link9     link_b9     ibias vdd vss mux_pin
Xpinn10  inn10  mon_n sense_n pick_b10  link10    link_b10    ibias vdd vss mux_pin
Xpinn11  inn11  mon_n sense_n pick_b11  link11    link_b11    ibias vdd vss mux_pin
Xpinn12  inn12  mon_n sense_n pick_b12  link12    link_b12    ibias vdd vss mux_pin
Xpinn13  inn13  mon_n sense_n pick_b13  link13    link_b13    ibias vdd vss mux_pin
Xpinn14  inn14  mon_n sense_n pick_b14  link14    link_b14    ibias vdd vss mux_pin
Xpinn15  inn15  mon_n sense_n pick_b15  link15    link_b15    ibias vdd vss mux_pin

* ---------------------------------------------------------------- decoder
Xinv0  sel0 sel0_b vdd vss mux_inv
Xinv1  sel1 sel1_b vdd vss mux_inv
Xinv2  sel2 sel2_b vdd vss mux_inv
Xinv3  sel3 sel3_b vdd vss mux_inv

Xdec0   sel0_b sel1_b sel2_b sel3_b pick_b0   vdd vss mux_nand4
Xdec1   sel0   sel1_b sel2_b sel3_b pick_b1   vdd vss mux_nand4
Xdec2   sel0_b sel1   sel2_b sel3_b pick_b2   vdd vss mux_nand4
Xdec3   sel0   sel1   sel2_b sel3_b pick_b3   vdd vss mux_nand4
Xdec4   sel0_b sel1_b sel2   sel3_b pick_b4   vdd vss mux_nand4
Xdec5   sel0   sel1_b sel2   sel3_b pick_b5   vdd vss mux_nand4
Xdec6   sel0_b sel1   sel2   sel3_b pick_b6   vdd vss mux_nand4
Xdec7   sel0   sel1   sel2   sel3_b pick_b7   vdd vss mux_nand4
Xdec8   sel0_b sel1_b sel2_b sel3   pick_b8   vdd vss mux_nand4
Xdec9   sel0   sel1_b sel2_b sel3   pick_b9   vdd vss mux_nand4
Xdec10  sel0_b sel1   sel2_b sel3   pick_b10  vdd vss mux_nand4
Xdec11  sel0   sel1   sel2_b sel3   pick_b11  vdd vss mux_nand4
Xdec12  sel0_b sel1_b sel2   sel3   pick_b12  vdd vss mux_nand4
Xdec13  sel0   sel1_b sel2   sel3   pick_b13  vdd vss mux_nand4
Xdec14  sel0_b sel1   sel2   sel3   pick_b14  vdd vss mux_nand4
Xdec15  sel0   sel1   sel2   sel3   pick_b15  vdd vss mux_nand4

Xpick0   pick_b0   pick0   vdd vss mux_inv
Xpick1   pick_b1   pick1   vdd vss mux_inv
Xpick2   pick_b2   pick2   vdd vss mux_inv
Xpick3   pick_b3   pick3   vdd vss mux_inv
Xpick4   pick_b4   pick4   vdd vss mux_inv
Xpick5   pick_b5   pick5   vdd vss mux_inv
Xpick6   pick_b6   pick6   vdd vss mux_inv
Xpick7   pick_b7   pick7   vdd vss mux_inv
Xpick8   pick_b8   pick8   vdd vss mux_inv
Xpick9   pick_b9   pick9   vdd vss mux_inv
Xpick10  pick_b10  pick10  vdd vss mux_inv
Xpick11  pick_b11  pick11  vdd vss mux_inv
Xpick12  pick_b12  pick12  vdd vss mux_inv
Xpick13  pick_b13  pick13  vdd vss mux_inv
Xpick14  pick_b14  pick14  vdd vss mux_inv
Xpick15  pick_b15  pick15  vdd vss mux_inv

Xconn0   pick0   conn link_b0   vdd vss mux_nand2
Xconn1   pick1   conn link_b1   vdd vss mux_nand2
Xconn2   pick2   conn link_b2   vdd vss mux_nand2
Xconn3   pick3   conn link_b3   vdd vss mux_nand2
Xconn4   pick4   conn link_b4   vdd vss mux_nand2
Xconn5   pick5   conn link_b5   vdd vss mux_nand2
Xconn6   pick6   conn link_b6   vdd vss mux_nand2
Xconn7   pick7   conn link_b7   vdd vss mux_nand2
Xconn8   pick8   conn link_b8   vdd vss mux_nand2
Xconn9   pick9   conn link_b9   vdd vss mux_nand2
Xconn10  pick10  conn link_b10  vdd vss mux_nand2
Xconn11  pick11  conn link_b11  vdd vss mux_nand2
Xconn12  pick12  conn link_b12  vdd vss mux_nand2
Xconn13  pick13  conn link_b13  vdd vss mux_nand2
Xconn14  pick14  conn link_b14  vdd vss mux_nand2
Xconn15  pick15  conn link_b15  vdd vss mux_nand2

Xlink0   link_b0   link0   vdd vss mux_inv
Xlink1   link_b1   link1   vdd vss mux_inv
Xlink2   link_b2   link2   vdd vss mux_inv
Xlink3   link_b3   link3   vdd vss mux_inv
Xlink4   link_b4   link4   vdd vss mux_inv
Xlink5   link_b5   link5   vdd vss mux_inv
Xlink6   link_b6   link6   vdd vss mux_inv
Xlink7   link_b7   link7   vdd vss mux_inv
Xlink8   link_b8   link8   vdd vss mux_inv
Xlink9   link_b9   link9   vdd vss mux_inv
Xlink10  link_b10  link10  vdd vss mux_inv
Xlink11  link_b11  link11  vdd vss mux_inv
Xlink12  link_b12  link12  vdd vss mux_inv
Xlink13  link_b13  link13  vdd vss mux_inv
Xlink14  link_b14  link14  vdd vss mux_inv
Xlink15  link_b15  link15  vdd vss mux_inv

.ends mux
