* ------------------------------------------------------------------
* input_network.spice   coupling capacitors, pseudo-resistors, settle switches
* ------------------------------------------------------------------
.subckt input_network inp inn vref out1 in_p in_n pr_bias pr_well settle settle_b vdd vss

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

* pseudo-resistors and settle switches
Xfb    in_p in_n vref out1 pr_bias pr_well settle settle_b vdd vss feedback_network
.ends input_network

* ---------------------------------------------------------------- feedback network
* The monitor's smaller input network uses the same elements and switches.
.subckt feedback_network in_p in_n vref out1 pr_bias pr_well settle settle_b vdd vss

* pseudo-resistors
* Each side is two elements in series, each element two pMOS whose shared
* source is the midpoint.  A follower holds each element's gate a fixed Vgs
* below its midpoint, so the element conducts alike for either sign and
* draws no current from the midpoint.  pr_bias sets that Vgs from a
* replica in bias, about 13 GOhm a device at rest.
*
* The element's well is not on its midpoint.  A drawn well carries a few
* femtofarads to the substrate, which the midpoint's picoamperes cannot
* move at 1 kHz, so a midpoint that carried its well lagged its ends and
* the element rectified.  A second follower, from the gate node back up,
* drives the well 0.15 to 0.2 V above the midpoint at every corner, which
* keeps every element junction reverse biased.
XRp1   vref   gp1     mp1  wp1  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4   $ same device as the replica in bias, short for a low Vsg
XRp2   jp     gp1     mp1  wp1  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
XRp3   jp     gp2     mp2  wp2  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
XRp4   in_p   gp2     mp2  wp2  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
XFp1   vdd    mp1     gp1  gp1  sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.4  ps=1.4   $ gate follower in deep n-well, body on source, 0.1 to 3 nA
XFp2   vdd    mp2     gp2  gp2  sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.4  ps=1.4
XBp1   gp1    pr_bias vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ follower sink, trimmed by the replica loop
XBp2   gp2    pr_bias vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XWp1   vss    gp1     wp1  wp1  sky130_fd_pr__pfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ well follower, wide so the well sits 0.15 to 0.2 V above mp1
XWp2   vss    gp2     wp2  wp2  sky130_fd_pr__pfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIp1   wp1    pr_well vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.4  ps=1.4   $ well follower source, 0.3 to 0.5 nA
XIp2   wp2    pr_well vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.4  ps=1.4
XRn1   out1   gn1     mn1  wn1  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
XRn2   jn     gn1     mn1  wn1  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
XRn3   jn     gn2     mn2  wn2  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
XRn4   in_n   gn2     mn2  wn2  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
XFn1   vdd    mn1     gn1  gn1  sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.4  ps=1.4
XFn2   vdd    mn2     gn2  gn2  sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.4  ps=1.4
XBn1   gn1    pr_bias vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XBn2   gn2    pr_bias vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XWn1   vss    gn1     wn1  wn1  sky130_fd_pr__pfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWn2   vss    gn2     wn2  wn2  sky130_fd_pr__pfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIn1   wn1    pr_well vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.4  ps=1.4
XIn2   wn2    pr_well vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.4  ps=1.4

* settle switches
XSpn   vref settle   in_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ low R keeps in_n's pole clear of the settle loop
XSpp   vref settle_b in_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSnn   out1 settle   in_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSnp   out1 settle_b in_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends feedback_network
