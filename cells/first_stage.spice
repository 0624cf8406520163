* ------------------------------------------------------------------
* first_stage.spice   input network and OTA, the drawn core
* ------------------------------------------------------------------

* fb is the feedback network's end of out1.  The channel ties it to out1;
* the stability testbench opens the loop between the two pins.
.subckt first_stage inp inn vref out1 fb range settle settle_b pr_bias pr_well ibias_tail ibias_sink vdd vss
Xnet   inp inn vref fb in_p in_n pr_bias pr_well settle settle_b vdd vss input_network
Xota   in_p in_n out1 range settle vref ibias_tail ibias_sink vdd vss ota
.ends first_stage
