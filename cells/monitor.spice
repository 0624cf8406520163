* ------------------------------------------------------------------
* monitor.spice   shared low-noise stage with its own bias and settle
* ------------------------------------------------------------------

* The range is held high.  ibias_gain and ibias_cmp are the bias cell's
* spare 100 nA outputs, for the gain stage and the comparator.  No
* detector is fitted, since blank alone restarts the monitor.
.subckt monitor inp inn en blank iref vref out1 ibias_gain ibias_cmp vdd vss
Xbias  iref vref vdd en ibias_tail ibias_sink ibias_gain ibias_cmp ibias_settle pr_bias pr_well rep rep vdd vss
+ ibias_spare bias
Xset   en vdd blank vss ibias_settle settle settle_b vdd vss settle
Xstage inp inn vref out1 out1 vdd settle settle_b pr_bias pr_well ibias_tail ibias_sink vdd vss monitor_stage

* routing estimates
Cw1    out1 vss 30f
Cw2    settle vss 20f
Cw3    settle_b vss 20f
Cw4    ibias_tail vss 20f
Cw5    ibias_sink vss 20f
Cw6    pr_bias vss 20f
Cw7    pr_well vss 20f
Cw8    blank vss 10f
.ends monitor
