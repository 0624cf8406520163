* ------------------------------------------------------------------
* channel.spice   Petalyn channel top level
* ------------------------------------------------------------------
.subckt channel inp inn range en iref vref out vdd vss
Xbias  iref vref range en ibias_tail ibias_sink ibias_aa ibias_buf ibias_settle pr_bias vdd vss bias
Xset   en range ibias_settle settle settle_b vdd vss settle
Xfs    inp inn vref out1 out1 range settle settle_b pr_bias ibias_tail ibias_sink vdd vss first_stage
Xaa    out1 aa_out aa_out ibias_aa vdd vss antialias
Xbuf   aa_out out ibias_buf vdd vss buffer

* routing between blocks, estimates
Cw1    out1 vss 30f
Cw2    aa_out vss 20f
Cw3    settle vss 20f
Cw4    settle_b vss 20f
Cw5    ibias_tail vss 20f
Cw6    ibias_sink vss 20f
Cw7    pr_bias vss 20f
.ends channel
