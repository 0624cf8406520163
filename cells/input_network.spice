* ------------------------------------------------------------------
* input_network.spice   coupling capacitors, pseudo-resistors, settle switches
* ------------------------------------------------------------------
.subckt input_network inp inn vref out1 in_p in_n pr_gate settle settle_b vdd vss

* input capacitors
* 106 units of 100 fF a side against one 100 fF feedback unit centre the
* gain at 40 dB once the finite loop gain and the buffer are counted.
* One instance of the whole area draws the same mismatch as the sum of
* its units.  Top plates face in_p and in_n.
XCinp  in_p inp  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106                         $ 106 units, 10.6 pF
XCinn  in_n inn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=106 m=106

* feedback capacitors
XCfp   in_p vref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92                                          $ one unit, 100 fF
XCfn   in_n out1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* pseudo-resistors
* Two devices in series with their well on the midpoint stay symmetric for
* either sign of voltage; pr_gate from the replica in bias sets about 25 GOhm each.
XRp1   vref pr_gate midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ short, so its gate charges fast on 1 pA
XRp2   in_p pr_gate midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRn1   out1 pr_gate midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRn2   in_n pr_gate midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* settle switches
XSpn   vref settle   in_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum for low charge injection
XSpp   vref settle_b in_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSnn   out1 settle   in_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSnp   out1 settle_b in_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* pseudo-resistors fully on during settle
* The wells midp and midn hold whatever charge enable or a range change left
* them, and leak it into in_p and in_n for milliseconds through devices at
* 25 GOhm.  Pulling pr_gate low while settle is high empties them at once.
XSg    pr_gate settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ minimum, only 100 pA to sink

.ends input_network
