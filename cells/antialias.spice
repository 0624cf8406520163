* ------------------------------------------------------------------
* antialias.spice   follower-integrator ahead of the ADC buffer
* ------------------------------------------------------------------

* fb is the inverting input.  The channel ties it to out; the stability
* testbench opens the follower loop between the two pins.
.subckt antialias in fb out ibias vdd vss

* bias diode and tail
XPb    ibias  ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=8  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ unit, 0.1 uA in weak inversion
XPt    tail   ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=8  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ one unit, long L keeps it flat down to 0.1 V

* input pair
* The wells sit on the tail node to remove body effect, which keeps the
* tail in saturation at 1.15 V input with ss, 0 C and 1.7 V.
XM1    mirror in     tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=8  ad=37.12 as=37.12 pd=256.58 ps=256.58 $ wide for low Vsg, L of 8 for gain
XM2    out    fb     tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=8  ad=37.12 as=37.12 pd=256.58 ps=256.58 $ matches XM1

* mirror load
* At 50 nA the kit's 0.5 um wide nMOS has about a third of the output
* conductance of wider ones, which the follower's gain error needs.
XN1    mirror mirror vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=20 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow and longest L for low gds
XN2    out    mirror vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=20 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ matches XN1

* load capacitor
* Four units give 3.6 pF, and the pair's gate and the buffer add about
* 0.9 pF, which places the corner near 40 kHz.
XCL1   out    vss    sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                     $ unit, 0.9 pF
XCL2   out    vss    sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                     $ unit
XCL3   out    vss    sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                     $ unit
XCL4   out    vss    sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                     $ unit

.ends antialias
