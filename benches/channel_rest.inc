* ------------------------------------------------------------------
* channel_rest.inc   channel with its detector loop opened
* ------------------------------------------------------------------

* The detector closes a loop through the settle timer's ramp, on which
* ngspice's gmin and source stepping fail; the operating point then comes
* from its short transient, with the ramp still low and settle high.
* These channels open the loop at the trigger, which is low at rest, so
* a small-signal run sees the channel's rest point with the detector's
* load on out1.

* ---------------------------------------------------------------- trigger held low
.subckt channel_rest inp inn range en blank iref vref out vdd vss
Xopen  inp inn range en blank iref vref out vdd vss
+ vdd out1 out1 aa_out aa_out settle settle_b settle settle_b rep_e rep_e trigger_out vss channel_open
.ends channel_rest

* ---------------------------------------------------------------- trigger through a switch
* loop high closes the detector loop, for transients; loop low opens it
* for the operating points that a bench takes with en high.
.subckt channel_gated inp inn range en blank iref vref out vdd vss loop
Xopen  inp inn range en blank iref vref out vdd vss
+ vdd out1 out1 aa_out aa_out settle settle_b settle settle_b rep_e rep_e trigger_out trigger channel_open
Sloop  trigger_out trigger loop vss loop_switch
Rrest  trigger vss 100g
.model loop_switch sw vt=0.9 vh=0.1 ron=1 roff=1e15
.ends channel_gated
