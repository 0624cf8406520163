* ------------------------------------------------------------------
* channel.spice   Petalyn channel top level
* ------------------------------------------------------------------

* ---------------------------------------------------------------- blocks and wire loads
* The loops, the settle lines, the detector's trigger and the first
* stage's supply are brought out so that benches can open or drive them.
.subckt channel_open inp inn range en blank iref vref out vdd vss
+ vdd_fs out1 fb aa_out aa_fb settle_out settle_b_out settle settle_b rep_e rep_fb trigger_out trigger
Xbias  iref vref range en ibias_tail ibias_sink ibias_aa ibias_buf ibias_settle pr_bias pr_well rep_e rep_fb vdd vss
+ ibias_detector bias
Xdet   out1 en ibias_detector trigger_out vdd vss detector
Xset   en range blank trigger ibias_settle settle_out settle_b_out vdd vss settle
Xfs    inp inn vref out1 fb range settle settle_b pr_bias pr_well ibias_tail ibias_sink vdd_fs vss first_stage
Xaa    out1 aa_fb aa_out ibias_aa vdd vss antialias
Xbuf   aa_out out ibias_buf vdd vss buffer

* routing between blocks, estimates
Cw1    out1 vss 30f
Cw2    aa_out vss 20f
Cw3    settle vss 20f
Cw4    settle_b vss 20f
Cw5    ibias_tail vss 20f
Cw6    ibias_sink vss 20f
Cw7    pr_bias vss 20f
Cw8    pr_well vss 20f
Cw9    trigger vss 10f
Cw10   ibias_detector vss 10f
Cw11   blank vss 10f
.ends channel_open

* ---------------------------------------------------------------- channel
.subckt channel inp inn range en blank iref vref out vdd vss
Xopen  inp inn range en blank iref vref out vdd vss
+ vdd out1 out1 aa_out aa_out settle settle_b settle settle_b rep_e rep_e trigger trigger channel_open
.ends channel
