Design failures
===============

Each entry gives what failed, its cause, the fix and the run that showed it.
Runs of the channel configuration use the extracted first stage once it was
drawn; scratch runs and the other runs are on the schematic.

1. Replica without vref
-----------------------

pr_gate sat at 0 V and the first stage gave 21 dB at 1 kHz in the first
scratch ac run of bias and first_stage at tt.  The bias block had no vref
port, so the pseudo-resistor replica's source floated.  vref was added to the
ports of bias.

2. Replica current 19 times too high
------------------------------------

The replica carried 1.9 nA instead of 100 pA in the same scratch run.  The
divider mirrored between devices of unlike W and L (10/2.5 against 0.42/10.5),
which differ by several times in subthreshold.  Every ratio in the divider is
now a whole number of fingers of one geometry, and the replica carries
120 pA at tt.

3. Sink flicker noise
---------------------

The sinks gave 41% of the high-range output noise and the low range read
6.6 uV rms (scratch .noise of the first stage at tt, per-device summary).
Units of 4/2 um had too little gate area for the kit's nMOS flicker
coefficient.  Units of 8/4 um cut the sinks to 24% (high) and 53% (low) of a
smaller total, and the noise bench now reads 2.66 and 5.12 uV rms at tt.

4. Folded branch starved under mismatch
---------------------------------------

Mismatch sample 22 of ``signoff sim signoff/channel.toml ac --corner tt``
read -39 dB at 1 kHz with out1 66 mV off vref.  The sinks carried 2.5 uA
against 2 uA of pair current a side, a 25% margin that the mismatch of two
separate bias paths used up, so the p-side folded branch cut off and the
self-biased pMOS mirror stayed in its zero-current state.  The sinks now carry
3 uA a side (1 uA folded branches) and the bias units are 4/4 um.  All 30
samples at every corner now read 39.4 to 40.1 dB.

5. Slow recovery after enable
-----------------------------

``signoff sim signoff/channel.toml enable --corner tt`` read 3.9 ms.  After
the settle pulse out1 dipped 15 mV and recovered over about 5 ms.  The wells
of the pseudo-resistors had charged to 1.69 V while the channel was off, and
pr_gate took about 2 ms to settle because 100 pA charged 2 pF of replica
gate, so the well charge leaked into in_n after the pulse.  pr_gate is now
pulled to vss while settle is high, and the pseudo-resistor and replica
devices are 0.42/1 um instead of 0.5/5 um, which cuts the gate capacitance
by six.  The same run now reads 0.48 ms.

6. Settle loop margin in the low range
--------------------------------------

``signoff sim signoff/channel.toml stability --corner ss_cold`` read
52.5 degrees for the unity-gain settle loop in the low range, crossing at
420 kHz with one load segment, near the folded branches' poles.  All four
load segments now stay on out1 while settle is high (a NOR of range and
settle drives the segment switches).  The same run reads 85.0 degrees.

7. CMRR read 6 dB high
----------------------

The cmrr testbench drove 0.5 V of common mode against 1 V of difference and
divided the two output magnitudes, so it printed twice the true ratio.  Both
drives are now 1 V through the electrode models, the testbench writes the two
output phasors, and petalyn.cmrr takes their ratio.  ``signoff sim
signoff/channel.toml cmrr --corner tt`` with 30 mismatch samples moved from
76.4 to 70.3 dB (high range) and from 75.3 to 69.3 dB (low range) at the
worst sample.

8. Enable figure ended inside the settle pulse
----------------------------------------------

``signoff sim signoff/channel.toml enable --corner ss_cold`` read 0.045 ms
while the settle pulse lasted 0.58 ms, because out sits at its target during
the unity-gain reset and never left the 10 mV band afterwards.  The figure now
also waits for settle to fall through vdd/2, and a settle line that never
falls reads as the run's length.  The same run now reads 0.58 ms in both
ranges.

9. Feedback pseudo-resistor rectified
-------------------------------------

A 1 mV peak differential sine at 200 Hz moved the mean of out1 by -52 mV and
gave 2.6% THD at out (``signoff sim signoff/channel.toml linearity --corner
tt``, high range).  The gates of both devices sat on pr_gate, a fixed node,
while one end of the element is the virtual ground in_n, so the device on the
out1 side conducted exponentially more as out1 rose and stayed near 1 pA as it
fell.  Each side is now two elements in series, and each element's gates are
held a fixed Vgs below its own midpoint by an nMOS follower, with the follower
current trimmed by a replica loop in bias.  The same run now reads 0.28% and
-1.9 mV.

10. Follower body effect left the element asymmetric
----------------------------------------------------

With the followers' bodies on vss, a scratch transient of the whole channel
with the signoff header at tt (1 mV peak at 200 Hz, high range, mean of out1
over the last 50 ms of 120 ms) read 0.98% THD and a -15 mV shift, and four
elements in series instead of two read the same.  The gate followed its
midpoint with a slope of about 1/n, so the pMOS Vsg still moved with the
element's common-mode level, which more elements do not divide.  The
followers now sit in deep n-wells with the body on the source.  The same
scratch run read 0.26% and 4 mV.

11. Replica loop out of range at ss_cold
----------------------------------------

A scratch transient of the channel after en rises showed rep_e still drifting
6 ms after enable at ss_cold, with pr_bias at its top.  Followers of 1/1 um
needed more than the 4 nA that XPc gave to reach the replica's Vsg.  The
followers are now 0.5/2 um, XPc gives 8 nA and the steal device XNx is
2/1 um, so the loop locks within 0.21 ms (tt), 0.61 ms (ss_cold) and 0.27 ms
(ff_hot) with no sustained ripple in the same scratch runs.

12. NEF above the stretch bar
-----------------------------

``signoff sim signoff/channel.toml noise`` read NEF 3.85 (tt), 3.99
(ss_cold) and 3.72 (ff_hot).  The folded branches carried 2 uA of the first
stage's 6.6 uA, and the sinks and the pMOS mirror gave 35% of the noise.  The
sinks now carry 2.5 uA a side (five units on 120 kOhm instead of six on
100 kOhm), which halves the folded branches and the mirror current.  This was
the first of up to three planned attempts, and it was enough: the same runs
read 3.38, 3.49 and 3.28, with noise 2.54, 2.40 and 2.79 uV rms in the high
range and the gain with 30 mismatch samples at tt at 39.85 to 40.03 dB.

13. Folded branch starved at a crossing after the NEF change
------------------------------------------------------------

``make crossings`` read -23.6 dB at 1 kHz in the low range for mismatch
sample 23 of the ff, 1.7 V, 0 C crossing, with the lower corner below
0.1 Hz.  With five sink units against four units of pair current a side, the
folded branch keeps one unit of margin, and the tail's 4/2 um lvt units
mismatched by 8.5% (sigma of the eight tail units over their diode, from a
scratch operating-point bench with 30 samples at that crossing), enough to
cut the p-side branch off.  The tail units are now 16/8 um and the bias
block's units 8/8 um, which brings that sigma to 2.2%.  The same crossing now
reads 39.85 to 40.09 dB over its 30 samples, and the least folded-branch
current is 0.47 of the sink unit's there (0.55 at ss_cold).  That left
fold_share_low at 0.487 at ss_cold once the headroom testbench read its own
mismatch draw, under its bar of 0.5, so the sinks moved to 117 kOhm
(5.13 units a side).  The CI run reads 0.57 at ss_cold.

14. Settle loop margin on the extracted first stage
---------------------------------------------------

``signoff sim signoff/channel.toml stability --corner ss_cold`` on the
extracted first stage read 58.1 degrees for the unity-gain settle loop in the
high range, against 60.9 on the schematic.  The settle switches at 1.7 V and
the pair's gate capacitance put a pole near 1 MHz, close to the 600 kHz
crossover, and the drawn folded nodes carry about 175 fF of wiring each,
which lowers the OTA's own poles.  Lengthening the segment switches alone
(l = 1 um) helped the schematic (67.7 degrees) but not the extracted core
(56.3).  The settle switches are now 1 um wide, which moves the in_n pole
above the crossover, and the 1 um long segment switches add a zero near
3 MHz in series with each segment.  The same run now reads 65.8 degrees
(ss_cold), 75.8 (tt) and 72.8 (ff_hot).

15. Repeated times in the spike data
------------------------------------

The first whole ``signoff run signoff/channel.toml`` after the layout landed
stopped the spike measurement at ff_hot: adc.txt held three rows with the same
time near 43.135 ms.  ngspice took steps under 1 ps at a breakpoint, and
wrdata printed time with the ten digits that the run's start-up file sets.
Every deck that writes transient data now sets numdgt to 15 before wrdata,
and ``signoff sim signoff/channel.toml spike --corner ff_hot`` reads
39.74 and 39.67 dB.

16. Swing fit of the model
--------------------------

The first model testbench fitted the output limit to out against the
small-signal response of the overdriven sine, with the curve held through
the origin.  ``signoff sim signoff/channel.toml model --corner tt`` left an
rms residual of 105 mV (high) and 121 mV (low).  The overdriven channel
recentres out through its AC coupling, so its transfer curve sits about
200 mV off the origin along x.  The fit now takes that shift as a free
parameter and reports it, and the limit's knee is fitted for each range
(5.2 high, 15.0 low at tt).  The same run leaves 19 and 25 mV.

17. Model THD far below the transistors
---------------------------------------

The first model carried no distortion but its output limit.  ``make thd``
read 0.0005 to 0.009% at 1 mV peak in the high range, 13 to 580 times under
the transistor rows, and under 0.0001% in the low range.  The linearity
testbench's harmonics showed why: a second harmonic near 0.11% at both tones,
already at out1, and a third harmonic of 0.24% at 200 Hz that fell to 0.04%
at 1 kHz.  A third harmonic that falls with frequency above the lower corner
comes from the pseudo-resistors.

A cubic conductance in the model's high-pass, held to the sign of a growing
conductance, fitted to zero at every corner in the model testbench runs of
``make thd``, because the transistors' third
harmonic leads the fundamental by 63 to 80 degrees, the phase of a current
that saturates.  The high-pass now carries the pseudo-resistors' current as
saturation times tanh(y / saturation), solved from the third harmonic of a
40 ms run at 200 Hz, and a memoryless curvature carries the size of the
second harmonic.  ``make thd`` then read the model within 25% of the
transistor rows at both tones and every corner (datasheet section 10.3).

18. out1 shift at 1 kHz on the drawn first stage
------------------------------------------------

The transistor runs of ``make thd`` showed out1's mean moving by 8 to 25 mV
under 1 mV peak at 1 kHz (16 mV at tt, 25 mV at ss_cold), against 0.5 to
3.4 mV at 200 Hz, and by 108 to 154 mV at 3 mV peak and 1 kHz in the high
range.  The
project's out1 rows are held at 200 Hz only, so CI did not catch it.  On
the schematic first stage the same 1 kHz run at tt reads 1.4 mV.  Each
pseudo-resistor midpoint carries about 4 fF to vss in the extraction, mostly
its n-well, against two element devices of about 13 GOhm each, which puts a
pole near 3 kHz.  Above a few hundred hertz the midpoint lags the average
of its two ends, the element no longer conducts alike for either sign, and
the rectified current moves out1.  Adding only those four capacitors to the
schematic moves the tt figure from 1.4 to 10.4 mV (a run of the schematic
with the capacitors added by hand, not kept).  The cause is not fixed in
this revision.  The linearity testbench prints the 1 kHz shift
(out1_shift_1khz figures) in every sign-off run.  Entry 19 gives the fix;
the out1_shift_1khz rows now hold it at every corner.

19. Midpoint still loaded by its wiring
---------------------------------------

The first repair of entry 18 moved each element's well onto a node driven by
a well follower, but kept the midpoint's wiring in the channel and drew the
gate follower 16 um long for a low current.  On the extracted first stage
each n-side midpoint still carried 2.2 to 4.6 fF to vss and vdd, from its
channel track and risers and from the follower's field poly, and
``signoff sim signoff/channel.toml linearity`` read 8.6 mV (tt) and 10.9 mV
(ss_cold) at 1 kHz.  Shield wells under the tracks and the followers' deep
n-wells on the well node made it worse: the well node carried 40 fF on a
0.5 nA source and out1 drifted by 3.8 mV after the settle pulse.  A sweep of
added midpoint capacitance on the schematic (0, 1, 2 and 4 fF at tt: 1.4,
2.1, 3.9 and 9.9 mV) showed the shift growing near the square of it.  Each
midpoint now runs from the element to its follower's gate on metal 4 over
the element's well and the follower's deep n-well, which is tied to the well
node, and never enters the channel; the follower is 0.42/4 um.  Each
midpoint carries 1.1 to 1.2 fF to fixed nodes, and the same bench reads 3.5
to 5.9 mV at 1 kHz over the three corners.

20. Replica loop near oscillation
---------------------------------

The stability bench's new replica opening read a phase margin of 16.5
degrees at tt after the well followers were added, with its crossover at
14 kHz.  The landed loop, opened the same way, reads 62.5 (tt), 80.4
(ss_cold) and 11.1 degrees (ff_hot).  The second pole is pr_bias, where one
sink-unit diode at 0.3 to 2 nA drives the gates of every follower sink, so
it falls to a few kilohertz at ff_hot.  The diode is now four sink units,
which moves that pole up four times and divides the loop gain by four, and
the dominant capacitor on rep_e is 3.2 pF.  ``signoff sim
signoff/channel.toml stability`` reads 89 (tt), 91 (ss_cold) and 82 degrees
(ff_hot).

21. Well forward biased at ff_hot
---------------------------------

With an lvt well follower, 0.42/20 um, the well sat 44 mV (tt) and 92 mV
(ff_hot) below the midpoint, because the lvt threshold falls faster with
process and temperature than the nMOS follower's.  At 70 C the element
junctions then conducted picoamperes, and ``signoff sim
signoff/channel.toml pseudo --corner ff_hot`` read 4.1 GOhm against the
20 GOhm row.  The well follower is now a standard-threshold pMOS, 4/0.5 um,
at a current density near that of the elements, so the well stays 0.20 to
0.21 V above the midpoint at every corner; the element devices are 0.42/0.5
um so that the body effect costs no follower current.  The same bench reads
44.0 GOhm at ff_hot and 70.3 GOhm at ss_cold.

22. Longer input tracks took the NEF margin
-------------------------------------------

The added followers made row A of the first stage 57 um longer than row B,
which moved the capacitor array out and lengthened the in_p and in_n tracks
by 11 fF each.  ``signoff sim signoff/channel.toml noise --corner ss_cold``
read an NEF of 3.5053 against the stretch row's 3.5.  The well followers
and their sources now stand outboard of the gate followers, the gate
followers keep 3.5 um to an nMOS neighbour instead of 7 um, and the current
sources are 0.42/8 um, so row A ends within 0.5 um of row B.  The input
tracks carry 3.4 fF more than on the landed core.

23. Supply ripple through the mirror node
-----------------------------------------

A bench with vdd rippled and vref and iref held read a PSRR of 66.6 dB (high
range) and 68.2 dB (low) at 1 kHz at tt, and rippling only the first
stage's supply gave more at out1 than rippling the whole channel.  The path
was the OTA's mirror node: mir follows vdd through the diode-connected pMOS
mirror, and the single nMOS cascode XNc1 passed 1.3% of it to fold_p, where
the pair's drain conductance turned it into a differential current.  XNc3 now
stacks on XNc1 with the same gate and 12 times its W/L, so fold_p moves
0.08% of a supply step, and the mirror cascodes have their wells on their
sources.  ``signoff sim signoff/channel.toml psrr --corner tt`` reads
80.6 dB (high) and 79.5 dB (low).

24. Supply ripple through the bias mirrors
------------------------------------------

With the mirror node closed, the psrr bench's 30 mismatch samples at tt read
73.3 dB at worst in the high range (sample 30), against the 75 dB row.
Rippling the bias block alone from a separate supply in a scratch copy of
that sample gave 84.4 dB: the diodes of the OTA's tail and of the bias's own
pMOS mirror follow vdd, so the bias's output devices carried the whole
ripple on their drains and their output conductance made a common-mode
current that the pair's mismatch turned differential.  Quieting parts of
the bias one at a time moved the figure both ways (59.7 dB with the sink
mirror quiet alone), so the paths partly cancelled.  Each output of the bias
(the tail sink, the pMOS diode's feed, the OTA's sink feed and the
nanoampere divider's feed) now has a cascode whose gate is on vref.  The
same sample reads 86.3 dB, and the 30 samples at tt read 75.2 dB at worst.

25. Operating point with the detector's loop closed
---------------------------------------------------

With the overload detector in the channel, ngspice's gmin and source steps
failed at the operating point of the ac, cmrr, noise and stability benches
and fell back to its 10 us transient, which ends with settle still high;
the figures were then those of the settle state, with no error.  The
detector's trigger clears the settle ramp, so the operating point holds a
loop through two timers.  The benches that need an operating point now use
channel_rest (benches/channel_rest.inc: the trigger tied to vss, since the
detector is idle at rest) or channel_gated (a switch that closes the loop
for the transient), and every such bench stops with an error when settle is
above half the supply at its operating point.

26. Latches folded the operating point's gmin steps
---------------------------------------------------

Even with the loop open, 11 of 30 mismatch samples of the ac bench at tt
missed the operating point and stopped at the new error.  gmin stepping
starts with every node near vss and lowers gmin to its floor; each Schmitt
trigger or keeper then has to change state on the way, and the branch it
follows ends in a fold.  Scratch runs of the failing samples showed the
failures leave with each latch that was removed: the detector's hold and
release Schmitt triggers, the settle timer's ramp and delay Schmitt
triggers, and the keeper of the slow settle edge; a stack of ten 0.5/4 um
leak devices in the detector also stalled it.  All are now plain stacked
inverters or single devices (the timer capacitor grew from 4.6 to 7.2 pF
and the hold capacitor to 0.68 pF to keep their times at the lower trip
point), and each operating point that still falls back is retried with
gmin step factors of 4, 3, 5, 2, 7, 1.5 and 9 before the bench stops.  The
benches at tt then needed a retry in 1 of the 30-sample runs, and none
stopped.  A retry with noopiter also helped but left that option on for
the next point, which then failed more often.

27. A 20 um leak device had no solution at ss_cold
--------------------------------------------------

A single 0.42/20 um nMOS for the detector's release leak made the ss_cold
operating point of the pseudo and ac benches fail outright, with NaN node
voltages and a failed transient, where the same node with 0.42/8 and
0.42/16 um converged (scratch runs of the ss_cold ac deck).  Why that
length fails was not traced; the leak is 0.42/16 um, which carries about
1 nA.

28. Charge from each settle fall
--------------------------------

Each fall of settle left a step on out: a scratch copy of the step bench's
blanked case at tt read -12.1 mV (high range) and -18.3 mV (low) with the
fast edge, so the step rows could not be met 0.5 ms after a settle pulse.
A fall starved to about 10 us gave -3.8 mV and -19.9 mV: slow enough for
the high range's loop but not for the low range's.  A fall near 60 us
(1.3 nA from nbias) gave +1.8 mV and -0.5 mV, and the nMOS switches then
return their charge to out1 and vref rather than to the floating inputs.

29. Hold and settle times after the latches went
------------------------------------------------

Without hysteresis the hold timer and the settle ramp trip at their
inverters' lower threshold: ``signoff sim signoff/channel.toml window``
read a 76 us hold at tt, and ``settle_timer`` a 0.33 ms pulse against its
0.4 to 0.65 ms row.  The hold capacitor is now 0.68 pF (100 us at tt) and the
timer capacitor 7.2 pF (0.49 to 0.56 ms over the three corners).

30. pMOS bias cascodes referred to the wrong rail
------------------------------------------------

``signoff sim signoff/channel.toml psrr --corner ss_cold --samples 30``
read 68.8 dB in the high range (sample 7) and 74.0 dB in the low range.
Splitting every vdd terminal of that sample into its own ripple source in a
scratch copy put most of the ripple on the devices of vgp, and a current
meter in series with the sink cascode read 88 nA/V into ibias_sink.  Entry
24 had put the pMOS cascodes' gates on vref, so their sources sat a fixed
Vsg above vref and the sink units kept only 0.16 V at ss_cold, with the
whole ripple across their drains.  The sink and divider cascodes now take
their gates from vgp, which follows vdd, and the same meter reads
0.05 nA/V at tt.

31. Off-switch leakage swept by the supply
------------------------------------------

With entry 30 fixed, the same bench at ff_hot read 69.2 dB in the low range
(sample 6), and the meter still read 8.6 nA/V into ibias_sink at ff_hot
alone.  Deleting XPoff from a scratch copy took it to 0.2 nA/V.  XPoff
holds vgp at vdd while en is low, and its gate sat on the en pin, which the
bench drives from a level that does not follow vdd; at 70 C and ff its
subthreshold leakage into vgp then moved with every step of vdd.  XPoff and
XProff now take en_i, a copy of en buffered on the bias's own supply, so
their gate-source voltage stays at zero.

32. Tail ripple through the folded mirror's mismatch
----------------------------------------------------

After entries 30 and 31 the low range read 70.6 dB at ss_cold and 72.2 dB
at tt in 30 samples.  Removing the mismatch of groups of devices in a
scratch copy of the worst sample (the kit's mult parameter set to 1e8 on
those instances, which leaves their mismatch draw order in place) gave
70.6 dB with every group but the folded mirror XPm1 and XPm2, and 76.6 dB
with that pair alone held to its nominal.  The split of vdd terminals of the
same sample put the ripple on the tail: the tail node sits at vref plus the
pair's Vsg, so the tail units carried the whole ripple across their drains
(about 6% of the tail current per volt), and the mirror's mismatch turned
that common-mode current into a differential one.  A tail cascode XPtc
(64/0.5 um lvt, its gate on the units' gate) now holds the units at 0.19 to
0.22 V, with a matching cascode on the tail diode, and both are drawn.  The
buffer's bias unit in the bias block had the same fault on the follower's
current and is cascoded from vref like the tail sink.  The schematic then
read 79.6 dB at worst over the three corners and 30 samples each.

33. A diode-connected mirror cascode at 6 mV of margin
------------------------------------------------------

The headroom row sat_margin_low read 5.7 mV at ff_hot.  The device was
XPc1, the diode-connected cascode of the folded mirror (32/0.5 um, lvt, its
well on its source), whose Vsg at 0.12 uA and 70 C was 57 mV against a
Vdsat of 51 mV.  A diode cannot leave saturation, but its margin is the
headroom that the row is meant to show.  XPc1 and XPc2 are now 8/0.5 um,
which raises that Vsg by about 50 mV: ``signoff sim signoff/channel.toml
headroom`` reads XPc1 at 58 mV (low range, ff_hot), and the least margin of
any OTA device is 35 mV (XNc1, high range, ss_cold).

34. Common-mode rejection lost 5 dB
-----------------------------------

The worst CMRR sample fell from 70.3 dB to 64.96 dB over three landings.
``signoff sim signoff/channel.toml cmrr --corner ff_hot --samples 30`` at
each earlier commit read 70.3 dB before the element wells were driven from
the follower chain, 68.3 dB after it, 67.1 dB after the detector and the
bias cascodes, and 64.96 dB on the last landing.  The extracted layout
carries most of it: removing the first stage's extracted capacitors from a
scratch copy of the worst sample without mismatch moved CMRR from 70.7 to
82.4 dB, and those of in_p and in_n alone to 78.0 dB.  in_n's riser from
each pair unit runs two tracks further down the channel than in_p's, past
its drain's riser and over the shield between them, so in_n carried 1.7 fF
more to fixed nodes.  Every in_p riser now runs on to in_n's depth, and the
nominal rose to 80.1 dB at ss_cold.  The tail cascode (entry 32) took the
schematic's worst sample from 65 to 71 dB as well.

What remains is the pseudo-resistors' mismatch: with the layout balanced,
holding the mismatch of the elements and their followers alone to nominal
took the worst sample from 69.7 to 81.2 dB.  Their conductances on the two
sides differ by tens of percent, and at 1 kHz the common-mode input sees
that difference through the edge of the high pass.  Halving the element
current to 1 pA (100 replica devices) brought every corner's worst sample
to 71.7 dB or more, but out1 then shifted 12.0 mV under 1 mV peak at 1 kHz
at ss_cold, against the 10 mV rows (``signoff run
signoff/channel.toml``), so the element current stays at 2 pA.  The same
attempt had cut the replica loop's phase margin at ss_hot_low to 47.1
degrees (``signoff sim sweeps/crossings.toml stability``), which a 12.8 pF
rep_e capacitor had restored to 68.9 degrees; both went back with it.  The worst
sample reads 66.5 dB (low range, ff_hot) on the extracted layout.  Larger
element devices, which would match better, are not tried yet.  With every
block extracted the worst sample reads 73.7 dB (low range, tt, ``signoff
run signoff/channel.toml``).  The drawn bias gives each finger and each
replica device a mismatch draw of its own, so those samples are new draws
and the rise is not shown to come from the design; the open item left
signoff/pending with it.

35. Replica loop out of range at ff and 0 C
-------------------------------------------

``signoff sim sweeps/crossings.toml stability --corner ff_cold_low`` stopped
with a replica loop gain of 1e-5 at 1 mHz.  Its operating point showed rep_e
at 27 mV, XNx at 38 fA and all 8.9 nA of XPc in the four XNsd units, so the
follower sinks stopped at 2.2 nA while they need 3.1 nA there (0.1 nA at
ss_hot_low).  The element's Vsg at 2 pA exceeds the follower's Vgs by
0.4 V, and the sink current that this gap sets grows as the thermal voltage
falls.  XPc is now 64 fingers into eight units, a top near 9 nA, and XCe is
56 by 56 um to hold the margin at ss_hot_low.  The same run reads a loop
gain of 160 and 90 degrees, and ss_hot_low reads 67.9 degrees.

36. Recovery timed a held output
--------------------------------

The step_recovery and blank_recovery figures ran to out's last entry into
10 mV of rest.  While settle is high the settle switches short the first
stage's input network to vref, so out sits at rest although the channel
amplifies nothing.  The high range therefore read 0.16 to 0.18 ms after a
step and about 1 ns after blank falls at ss_cold, where settle falls 1.22
to 1.23 ms after the step and 0.65 ms after blank.  Each figure now runs to
the later of settle's last fall and out's last entry, and the step bench
writes v(vdd) so that settle is read at vdd/2.  A settle trace that is
missing or garbled, or low under an overload of out1, stops the post
script.  The run that showed it was ``signoff sim signoff/channel.toml
step --corner ss_cold --samples 0``.

37. Settle pulse lengthened by the timer's extracted plates
-----------------------------------------------------------

The first extraction of the drawn settle timer read the enable pulse at
0.5621 ms at tt against 0.5227 ms on the schematic (``signoff run
signoff/settle.toml``).  Magic extracts the timer's metal 4 top-plate
straps over the metal 3 bottom plates as about 360 fF from ramp to vss on
top of the 7.2 pF MIM device, although the MIM layer lies between them,
and this gives about two thirds of the lengthening.  It cannot be drawn
away with this device, so the figures carry it.  The rest was wiring.
running crossed both halves of the channel (about 40 fF) and slowed the
slow-edged ramp inverter, and ibias and nbias ran beside en and reset.
The first driver now stands beside the ramp inverter in row A, each
stacked inverter is one two-finger device, and the bias tracks lie between
the supply tracks.  The pulse reads 0.5579 ms at tt, 0.5963 ms at ss_cold
and 0.5242 ms at ff_hot, inside 0.4 to 0.65 ms.

38. Detector window and hold moved by its drawn wiring
------------------------------------------------------

The first extracted detector read its window edges 7 mV outward at tt and
the lower edge 11 mV outward at ss_cold (``signoff run
signoff/detector.toml``).  On a slow ramp each comparator's trip delay grows
with the capacitance of its output node, and the first floorplan gave
above_b 32 fF and below 21 fF.  The hold switches now stand next to the
upper comparator and below_b has a track of its own in the middle of the
channel, which brought both nodes to about 11 fF and the shift to 3 to
5 mV.  The hold and release times read about 10% longer than on the
schematic (``signoff sim signoff/channel.toml window``): 31 fF on hold and
23 fF on stretch are the MIM plates' own metal counted by the extraction
(section 9 of the datasheet), and the rest is the 100 um hold track.  The
step recovery rows lose about 0.05 ms of their margin to it.

39. Replica loop margin lost to the element devices' gate risers
----------------------------------------------------------------

On the first drawn bias block the replica loop's phase margin at tt fell
from 87.1 to 82.9 degrees (``signoff sim signoff/channel.toml stability
--corner tt``).  Each XPrep unit's gate riser ran over its drain strip and
put 21 fF between rep_g and rep_e, a zero in the loop.  The fifty gates are
now joined on a metal 3 bus with one riser down to the track, rep_g's track
lies beside rep_w nearest its devices, and a vss track separates pr_bias
from vnr.  The coupling is 5 fF and the margin 85.2 degrees.

40. Replica loop gain at ss_cold lower on the drawn fingers
-----------------------------------------------------------

The drawn bias block reads the replica loop gain at 1 mHz at ss_cold as 393
against 492 on the schematic (``signoff sim signoff/channel.toml stability
--corner ss_cold``).  The operating point moves (vnd 7.6 mV, vnr 12.7 mV and
rep_e 1.7 mV higher), so no wiring causes it.  A schematic with the
fingered devices of the divider written as single-finger units gives the
extracted point exactly, so the kit's model of an nf device and of the same
fingers drawn apart differ at ss.  The schematic keeps nf, since copies made
with m share one mismatch draw, and the row's limit of 10 leaves the figure
far inside.

41. Replica loop margin at ss_hot_low lost to the drawn bias
------------------------------------------------------------

``make crossings`` on every extracted block read the replica loop's phase
margin at ss_hot_low (ss, 1.7 V, 70 C) as 51.2 degrees, against 67.8
degrees with the first stage alone drawn, and ff_hot reads 67.2 against
77.3 degrees in the sign-off run; both stay over the row's 45 degrees.  The
same bench on the schematic bias without its wire estimates reads 72.7
degrees at ss_hot_low (``signoff sim`` on a copy of the configuration with
no layout for bias), so the loss is the drawn block's capacitance.
Dropping groups of the extracted capacitors from the netlist of that run
put about 10 degrees on rep_g (41 fF in all, 21 fF of it to rep_w), whose
follower carries near 0.1 nA at ss and 70 C, and about 10 degrees on
pr_bias, 7 of them on its 64 fF to pr_well; removing every capacitor on the
replica's nodes gives back 72.7 degrees.  The layout is not yet redrawn
for it.  A shorter rep_g bus kept clear of rep_w's strips, and pr_bias
parted from pr_well by a shield track, are the next attempt.

42. Drawing faults met while the blocks were drawn
--------------------------------------------------

Each was shown by ``signoff extract`` or ``signoff run`` on the block's
own configuration and mended in its script before any channel run.  In the
bias block the replica group's body riser stood 0.1 um from XWr's drain
riser and shorted rep_w to vss in LVS; the group now starts 1 um further
on.  The rep_e landing via sat 1.2 um from the hold capacitor's metal 3
(capm.2b_a and capm.11 need 1.34 um) and moved to 2 um, the same rule
moved the detector's capacitor column 0.7 um away from the hold track's
via, and the bias's metal 4 bridge over its capacitor array was raised
clear of the generator's plate stubs (metal 4 spacing).  The bias bench's
first operating point was lost when a second ``op`` opened a new plot, so
the bench printed no figure; the value is now held in a variable.  The
kit's deck allows no capacitor side over 40 um and the generator stops at
30 um, so XCe is four 28 um units and the settle timer four 30 um units,
each of the schematic's area.

43. Monitor logic: counter width, signature and clock edges
------------------------------------------------------------

``make logic`` read wrong_outputs = 49353, all with n_shift at 7, because
the sample-clock count of range_ctrl was 15 bits and 256 << 7 wrapped to
zero; it is now 16 bits and the run reads 0.  Synthesis then replaced the
power-up signature's flops, which only ever loaded one constant, by that
constant, and (* keep *) did not stop it, so the gate-level run lost the
power-up test; the signature now rotates by a byte each clock, which leaves
its pattern in place, and its sixteen flops survive in the flow's netlist.
In ngspice's d_cosim an adc_bridge with in_low 0.5 V and in_high 1.2 V
passed the clock through an unknown level, and Icarus counted two rising
edges for one (a counter probe rose by two on most clocks); the visit and
sweep benches give every bridge one threshold at vdd/2.

44. Monitor path: gain stage and comparator
-------------------------------------------

In the gain stage the transconductors' mirror pole sat near the high-pass
corner and peaked the path by up to 3 dB, and the mirror's drain voltages
left -2.2 mV of output offset; composite devices (a long device under a
short wide one), a 1 pF feedback capacitor and 5 pF on the mirror gate
give a flat band and -0.15 mV (``band`` bench at tt).  An lvt diode at
25 pA sat 10 mV under vdd at ff_hot and ran three to four times its
current; the picoampere chain is regular-Vt.  In the comparator, m= on the
kit's poly resistor was dropped, so T read 82 mV; the ladder ratio is now
set by lengths.  The pairs' gate charge moved the gain stage's output by
20 to 30 mV at each strobe until 2 pF track-and-hold capacitors were put
ahead of the pairs, and a latch with pMOS thresholds hung both outputs at
0.45 V until it was replaced by one released from the race nodes.  The
comparator draws 182 nA at ff_hot against its 100 nA (``comparator``
bench); non-lvt mirrors gave 166 nA there but 81 nA at tt, and were
reverted.  The row stands in signoff/pending.  Over 30 mismatch samples at
tt (``make comparator-mismatch``) the direct offset reached -4.45 mV
(sigma 1.55 mV), the four trip points put the estimate up to 9.7% high,
and one sample drew 7.2 uA.  The direct offset is beyond the 2 mV that the
count allows, and the causes of the offset and of that sample's current
were not traced.

45. Monitor mux: precharge
--------------------------

Closing the main switch on a monitor input that still holds the previous
electrode's level shares 265 fC with channel k's pin, and a limited
precharge of 10 pA through the 800 kOhm electrode already gives 8 uV at
the pin against the connect row's 3 uV, so the mux precharges the monitor
input from a follower of the selected pin, which draws no current from
it.  Regular-Vt followers left the OTA no headroom and mon 125 mV low, an
undummied nMOS switch gave 2.41 uV at tt and an nMOS-only switch hardly
conducted at mid-rail at ss_cold; lvt followers, a transmission gate with
dummies and unit loads give 1.06 uV at tt (``connect`` bench).  Over 30
mismatch samples at tt (``precharge`` bench) the follower chain leaves up
to 82.9 mV across the monitor's inputs when pre ends (sigma 24 mV a side),
against the 0.023 mV that the connect row allows, so the connect row holds
only at nominal.  Followers of 4/4 um, sources of 1/10 um and an OTA pair
of 8/8 um gave 18.6 mV (sigma 5.8 mV) but raised the nominal artefact to
41.8 uV at tt with 0.003 mV left at conn, and were reverted; the cause of
that artefact was not traced.  The row stands in signoff/pending with
these two attempts.

46. Monitor visit: readout and solver
-------------------------------------

The first transistor-level visit stopped in its readout: the comparator's
held output sits near mid-rail until its first strobe, and the edges of
the logic lines pass through mid-rail on a few time points.  The readout
now reads dec only from the first strobe on and refuses a line that stays
between the rails for more than 2 us.  Without a save list the visit held
every node and grew past 2 GB; it now saves the lines it reads.  KLU ran
the visit in 9.6 minutes against 13.4 at tt and read a count of 31 against
26 for the same seeded input, so five of the 64 decisions differ between
the solvers; the cause was not traced.  The logic and the model agreed in
both runs (``signoff sim signoff/monitor.toml visit --corner tt``).

47. Monitor sweep: counts off by one, and a high first visit
------------------------------------------------------------

``make sweep`` ran sixteen visits at tt and read 8 disagreements.  Every
range bit equals the estimator's rule, but in 8 visits the count that
range_ctrl reads back differs by one, either way, from dec xor tneg read
from the waveforms half a clock after each strobe falls, although each
visit has 64 strobes and dec stays put from a strobe's fall to the next
strobe.  Its first visit, at 0.3 times the threshold and the first after
mon_en rises, read 20 where the path model expects about 2.  Neither was
traced; both stand in signoff/pending as monitor_sweep.
