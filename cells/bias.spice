* ------------------------------------------------------------------
* bias.spice   reference mirrors, range scaling, pseudo-resistor replica
* ------------------------------------------------------------------
.subckt bias iref vref range en ibias_tail ibias_sink ibias_aa ibias_buf ibias_settle pr_bias pr_well rep_e rep_fb vdd vss
+ ibias_detector

* control inverters
XIen_n en_b  en    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4     $ minimum logic
XIen_p en_b  en    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XIei_n en_i  en_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4     $ en again, on this cell's supply
XIei_p en_i  en_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XIrg_n range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIrg_p range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* reference diode
* Eight units of 8/8 take the 1 uA reference, so one unit mirrors 0.125 uA,
* the low-range quantum of every first-stage current.
XNr1   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ unit, 0.125 uA
XNr2   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNr3   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNr4   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNr5   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNr6   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNr7   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNr8   iref  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNoff  iref  en_b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6      $ en low shorts the diode, every mirror off

* tail current, sunk from the OTA's tail diode
* One unit always on, three more in the high range: 0.5 or 0.125 uA.
* The tail diode follows vdd, so without XNtc the units' drains would carry
* the whole supply ripple; their output conductance turned it into a
* common-mode tail current that the pair's mismatch made differential
* (PSRR down to 73 dB in 30 samples).  The nMOS cascodes of this cell have
* their gates on vref, which draws no current and is quiet against vss.
XNtc   ibias_tail vref tail_k vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ cascode, leaves the units 0.25 V
XNt0   tail_k iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit
XNt1   t1    iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNt2   t2    iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNt3   t3    iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSt1   tail_k     range t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6    $ range switch, drain side
XSt2   tail_k     range t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSt3   tail_k     range t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* sink current, sourced into the OTA's sink diode
* The cascode's gate is on vgp, so its source follows vdd and the units keep
* a fixed drain-source voltage.  With the gate on vref the units sat at
* 0.16 V at ss_cold and carried the supply ripple across their drains:
* 88 nA/V into the sink diode, which the folded mirror's mismatch made
* differential (PSRR 68.8 dB in 30 samples).  The divider's cascode does
* the same.  The off switches take en_i, buffered on this cell's supply:
* with their gate on the pin, vdd ripple swept their leakage at ff_hot
* (8.6 nA/V into vgp).
XNpc   vgp   vref  np_k vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ cascode, the pMOS diode follows vdd
XNp    np_k  iref  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ unit into the pMOS diode
XPd    vgp   vgp   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ pMOS unit diode
XPoff  vgp   en_i  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ holds the pMOS mirror off while en is low
XPsc   ibias_sink vgp  sink_k sink_k sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, lvt on its own well for 0.3 V over the units
XPs0   sink_k     vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit
XPs1   s1    vgp   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPs2   s2    vgp   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPs3   s3    vgp   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSs1   sink_k     range_b s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ range switch, drain side
XSs2   sink_k     range_b s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSs3   sink_k     range_b s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* fixed currents for the later stages
XNaa   ibias_aa  iref vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=8 ad=1.86 as=1.86 pd=13.6 ps=13.6       $ 0.1 uA
* The buffer's diode follows vdd, and the follower's output carried the
* unit's output conductance times the ripple; XNbc holds its drain.
XNbc   ibias_buf vref buf_k vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ cascode, as XNtc
XNbuf  buf_k     iref vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=8 ad=1.86 as=1.86 pd=13.6 ps=13.6       $ 0.1 uA

* nanoampere divider
* Ratios below are whole fingers of one geometry, since subthreshold
* mirrors of unlike W and L differ by several times.
XPnc   vnd   vgp   n0_k n0_k sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ cascode, as XPsc
XPn0   n0_k  vgp   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ unit, 0.125 uA
XNnd   vnd   vnd   vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=4 nf=25 ad=1.8 as=1.9 pd=14 ps=15      $ 25 fingers of 0.5/4
XNoff2 vnd   en_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ off while en is low
XNset  ibias_settle vnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.15 as=0.29 pd=1.2 ps=2.6 $ 2 fingers, 10 nA
XNdet  ibias_detector vnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.15 as=0.29 pd=1.2 ps=2.6 $ 2 fingers, 10 nA

* pseudo-resistor replica loop
* 10 nA is divided by 100 in two tenfold steps, and the 100 pA is forced
* through a replica of the element devices, 50 in parallel with their source
* on vref, so each element device carries 2 pA at the same Vsg.  A follower
* like those of the elements sets that Vsg and a well follower like theirs
* lifts the replica's well; the loop trims the followers' sink current
* through pr_bias.  pr_well, the divider's pMOS gate, also feeds the
* element well sources.  rep_e and rep_fb are one node in the channel; the
* stability testbench opens the loop between them.
XNrd   pr_well vnd   vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.15 as=0.29 pd=1.2 ps=2.6     $ 2 fingers, 10 nA
XPrd   pr_well pr_well vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=10 ad=0.73 as=0.87 pd=6 ps=7        $ 10 fingers of 0.5/4
XProff pr_well en_i  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ off while en is low
XPro   vnr   pr_well vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6       $ one finger, 1 nA
XNrn   vnr   vnr   vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=10 ad=0.73 as=0.87 pd=6 ps=7        $ 10 fingers of 0.5/4
XNno   rep_e vnr   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6       $ one finger, 100 pA
XPrep  rep_e rep_g vref rep_w sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=50 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ 50 element devices, one mismatch draw
XNfr   vdd   vref  rep_g rep_g sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4       $ matches the element gate followers
XNsr   rep_g pr_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ matches the element sinks
XWr    vss   rep_g rep_w rep_w sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches the element well followers
XIr    rep_w pr_well vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4       $ matches the element well sources

* sink range
* XPc over the XNsd units is the largest sink current, reached when XNx is
* off.  The followers need 0.1 nA at ss and 70 C but 3 nA at ff and 0 C,
* and up to half as much again under mismatch.  The element's Vsg at 2 pA
* exceeds the follower's Vgs by about 0.4 V, and the current ratio that
* this gap sets grows as the thermal voltage falls.  The top is near 9 nA.
XPc    pr_bias pr_well vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=64 ad=4.64 as=4.79 pd=33 ps=34   $ 64 fingers, 64 nA
XNsd   pr_bias pr_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight sink units, for a fast pr_bias
XNx    pr_bias rep_fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ steals from the diode as rep_e rises
XCe    rep_e vss   sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=4                                       $ dominant pole, 6.3 pF for margin at ss and 70 C; four units, as capm sides stop at 40 um
XNeoff rep_e en_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ starts the loop from full sink current

.ends bias
