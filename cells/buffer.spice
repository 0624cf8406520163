* ------------------------------------------------------------------
* buffer.spice   source follower driving the ADC sampler
* ------------------------------------------------------------------
.subckt buffer in out ibias vdd vss

* bias diode
XPb    ibias  ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ unit, 0.1 uA in weak inversion

* current source
XPs1   out    ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ five units, 0.5 uA
XPs2   out    ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ unit
XPs3   out    ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ unit
XPs4   out    ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ unit
XPs5   out    ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ unit

* follower, well on its source
* L is 0.8 rather than 1 because the lower threshold leaves the current
* source 0.1 V at 1.15 V input with ss and 0 C.  The gate area is kept
* small because the sampler's charge kicks the antialias output through it.
XPf    vss    in     out  out  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.8 ad=11.6  as=11.6  pd=80.58 ps=80.58  $ 0.3 V shift at 0.5 uA, gain 0.98

.ends buffer
