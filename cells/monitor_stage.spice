* ------------------------------------------------------------------
* monitor_stage.spice   the monitor's first stage, quarter input capacitance
* ------------------------------------------------------------------

* ---------------------------------------------------------------- input network
* A quarter of the channel's units, so that the monitor loads an
* electrode with 2.65 pF and channel k keeps its upper corner.  The ratio
* of 106 units to one stays, so the gain stays at 40 dB.
.subckt monitor_network inp inn vref out1 in_p in_n pr_bias pr_well settle settle_b vdd vss
XCinp  in_p inp  sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 mult=106 m=106                         $ 106 units of 25 fF, 2.65 pF
XCinn  in_n inn  sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 mult=106 m=106
XCfp   in_p vref sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46                                          $ one unit, 25 fF
XCfn   in_n out1 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
Xfb    in_p in_n vref out1 pr_bias pr_well settle settle_b vdd vss feedback_network
.ends monitor_network

* ---------------------------------------------------------------- stage
.subckt monitor_stage inp inn vref out1 fb range settle settle_b pr_bias pr_well ibias_tail ibias_sink vdd vss
Xnet   inp inn vref fb in_p in_n pr_bias pr_well settle settle_b vdd vss monitor_network
Xota   in_p in_n out1 range settle vref ibias_tail ibias_sink vdd vss ota
.ends monitor_stage
