* ------------------------------------------------------------------
* core.sp   gain of the drawn first stage alone, high range
* ------------------------------------------------------------------

.include cells/bias.spice
.include cells/antialias.spice

* supplies and references
vsupply   vdd        0    {vdd}
vref_src  vref_drive 0    {vdd/2}
rvref     vref_drive vref 10k
viref_sup iref_sup   0    {vdd}
iref      iref_sup   iref 1u

* bias, core and the antialias stage as its load
* The buffer, settle timer and detector are absent, so their bias outputs
* go to vdd.
xbias     iref vref range en ibias_tail ibias_sink ibias_aa vdd vdd pr_bias pr_well rep_e rep_e vdd 0 vdd bias
xfs       inp inn vref out1 out1 range settle settle_b pr_bias pr_well ibias_tail ibias_sink vdd 0 first_stage
xaa       out1 aa_out aa_out ibias_aa vdd 0 antialias
cw1       out1 0 30f                                 $ wire to the antialias stage, estimate as in channel.spice

* electrodes, 1 V differential
vcm       cm   0  {vdd/2}
vp        ep   cm dc 0 ac 0.5
vn        em   cm dc 0 ac -0.5
relec_p   ep   inp 800k
relec_n   em   inn 800k

* enabled, high range, settle released
ven       en       0 {vdd}
vrange    range    0 {vdd}
vsettle   settle   0 0
vsettle_b settle_b 0 {vdd}

.control
save v(out1)
ac lin 1 1k 1k
let gain_high_db = db(mag(v(out1)))
echo "gain_high_db = $&gain_high_db"
.endc
.end
