* ------------------------------------------------------------------
* comparator.spice   four-phase threshold comparator with held decision
* ------------------------------------------------------------------

* The decision is a race.  Two nMOS pairs, one on the signal and one on a
* threshold taken from a ladder on vref, discharge a capacitor on each side
* from vdd, and the side that falls first sets a latch.
* The swap and threshold switches sit ahead of the pairs, so every offset
* of the pairs, the capacitors and the latch turns sign between the direct
* and the swapped phase.  Bias flows only while strobe is high.
.subckt comparator inp inn vref strobe swap tneg dec ibias vdd vss

* ---------------------------------------------------------------- control
XIs1n  st_b  strobe vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum logic
XIs1p  st_b  strobe vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XIs2n  st    st_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIs2p  st    st_b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XIw1n  sw_b  swap   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIw1p  sw_b  swap   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XIw2n  sw    sw_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIw2p  sw    sw_b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XIt1n  tn_b  tneg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIt1p  tn_b  tneg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XIt2n  tn    tn_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIt2p  tn    tn_b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* ---------------------------------------------------------------- gated bias
* The pin's 100 nA reaches the diode only while strobe is high.  Between
* strobes the pin falls to vss and the diode's gate is pulled to vdd, so
* every mirror below is off.
XSin   ibias st    pg   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSip   ibias st_b  pg   vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPu    pg    st    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ off while strobe is high
XPb    pg    pg    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=8 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ten units of 10 nA
XPn    ng    pg    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=8 m=5  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 50 nA into the tail diode
XNb    ng    ng    vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=4      ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail diode
XNd    ng    st_b  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ holds the tails off between strobes

* ---------------------------------------------------------------- threshold ladder
* T is vref times 35 um over 3220 um of one width (vref / 92); each end
* adds under 1 kOhm to 200 kOhm.  About 40 nA flows from vref.
XRx    vref  t_hi  vss  sky130_fd_pr__res_xhigh_po_0p35 l=35                                         $ tenth unit
XRt    t_hi  t_lo  vss  sky130_fd_pr__res_xhigh_po_0p35 l=35                                         $ tenth unit, sets T
XRb1   t_lo  r1    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350                                        $ unit, 2 MOhm
XRb2   r1    r2    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350
XRb3   r2    r3    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350
XRb4   r3    r4    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350
XRb5   r4    r5    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350
XRb6   r5    r6    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350
XRb7   r6    r7    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350
XRb8   r7    r8    vss  sky130_fd_pr__res_xhigh_po_0p35 l=350
XRb9   r8    vss   vss  sky130_fd_pr__res_xhigh_po_0p35 l=350

* ---------------------------------------------------------------- track and hold
* The switches open as strobe rises.  The pairs' gate charge as their
* tails start then lands on four equal capacitors, where it is common to
* both pairs, and not on the gain stage's output, which it moved by 20 mV.
* At 200 fF the held difference fell by most of itself before the race
* ended, so each node holds 2 pF.
XHpn   inp   st_b  hp   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHpp   inp   st    hp   vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHnn   inn   st_b  hn   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHnp   inn   st    hn   vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHhn   t_hi  st_b  hh   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHhp   t_hi  st    hh   vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHln   t_lo  st_b  hl   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHlp   t_lo  st    hl   vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCi    hp    vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                           $ 2 pF
XCj    hn    vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCk    hh    vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCo    hl    vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ---------------------------------------------------------------- phase switches
* a, b = (inp, inn) with swap low, (inn, inp) with swap high
XAn1   hp    sw_b  a    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAp1   hp    sw    a    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAn2   hn    sw    a    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAp2   hn    sw_b  a    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBn1   hn    sw_b  b    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBp1   hn    sw    b    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBn2   hp    sw    b    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBp2   hp    sw_b  b    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p, m = (t_hi, t_lo) with tneg low, (t_lo, t_hi) with tneg high
XPn1   hh    tn_b  p    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPp1   hh    tn    p    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPn2   hl    tn    p    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPp2   hl    tn_b  p    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1   hl    tn_b  m    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1   hl    tn    m    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2   hh    tn    m    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2   hh    tn_b  m    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- race
* Left falls faster when a - b exceeds p - m.  The four devices are the
* offset, 80 um2 each; their gates stay under a third of a picofarad, since
* a swap shares that charge with the gain stage's output every sample.
XM1    dl    a     s1   vss  sky130_fd_pr__nfet_01v8     w=4   l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2    dr    b     s1   vss  sky130_fd_pr__nfet_01v8     w=4   l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3    dr    p     s2   vss  sky130_fd_pr__nfet_01v8     w=4   l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4    dl    m     s2   vss  sky130_fd_pr__nfet_01v8     w=4   l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
XNt1   s1    ng    vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 nA, as the diode
XNt2   s2    ng    vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRl    dl    st    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ precharge
XRr    dr    st    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Capacitor mismatch enters as 2 n UT times its ratio error, so the race
* nodes carry a MIM unit each rather than junctions alone.
XCl    dl    vss   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92                                           $ 100 fF
XCr    dr    vss   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ---------------------------------------------------------------- latch
* The race nodes hold both outputs low until one falls past an nMOS
* threshold; that side's output rises first and the latch takes it.  The
* first output up cuts the tails, so that the pairs stop near saturation
* and do not pull their hold capacitors down by the charge of a fully
* turned-on channel.  A pMOS threshold at the race nodes, tried first, let
* both outputs rise together once both pMOS reached their tail current.
XGl    ol    dl    vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 um2, its offset over the race gain near 15
XGr    or    dr    vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XLnl   ol    or    vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XLnr   or    ol    vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XLpl   ol    or    lt   vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XLpr   or    ol    lt   vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XPt    lt    pg    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=8 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 20 nA
XNcl   ng    ol    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ tail cut
XNcr   ng    or    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ---------------------------------------------------------------- output latch
* ol sets and or resets; both sit low between strobes, so dec holds.
XQn1   q     or    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ q = NOR(or, qb)
XQn2   q     qb    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XQp1   q1    or    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XQp2   q     qb    q1   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XKn1   qb    ol    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ qb = NOR(ol, q)
XKn2   qb    q     vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKp1   qb1   ol    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XKp2   qb    q     qb1  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XDn    dec   qb    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ output buffer
XDp    dec   qb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
.ends comparator
