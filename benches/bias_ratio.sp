* ------------------------------------------------------------------
* bias_ratio.sp   tail current of the bias block, both ranges
* ------------------------------------------------------------------

* supplies and references
vsupply   vdd        0    {vdd}
vref_src  vref_drive 0    {vdd/2}
rvref     vref_drive vref 10k
viref_sup iref_sup   0    {vdd}
iref      iref_sup   iref 1u

* block under test, rep_e closed on rep_fb as in the channel
xbias     iref vref range en ibias_tail ibias_sink ibias_aa ibias_buf ibias_settle pr_bias pr_well
+ rep_e rep_e vdd 0 ibias_detector bias

* first-stage tail diode and its cascode, read through vtail
vtail     ibias_tail tail_in 0
xptd      td_k    tail_in vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptdc     tail_in tail_in td_k td_k sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage sink diode and its degeneration
xnsd      ibias_sink ibias_sink sdd 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrsd1     sdd sd1 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrsd2     sd1 sd2 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrsd3     sd2 sd3 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrsd4     sd3 sd4 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrsd5     sd4 sd5 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrsd6     sd5 0   0 sky130_fd_pr__res_high_po w=0.35 l=100

* diodes of the later stages
xpaa      ibias_aa  ibias_aa  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbuf     ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpset     ibias_settle ibias_settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet     ibias_detector ibias_detector vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=2.58

* controls
ven       en    0 {vdd}
vrange    range 0 {vdd}

.control
op
let tail_high_na = -i(vtail) * 1e9
echo "tail_high_na = $&tail_high_na"
set tail_high = $&tail_high_na
alter vrange dc = 0
op
let tail_low_na = -i(vtail) * 1e9
let tail_ratio = $tail_high / tail_low_na
echo "tail_low_na = $&tail_low_na"
echo "tail_ratio = $&tail_ratio"
.endc
.end
