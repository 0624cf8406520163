Petalyn neural recording channel
================================

1. Description
--------------

Petalyn amplifies the signal of one electrode pair by 40 dB over the spike
band and drives the sampling capacitor of the channel's ADC.  It is built on
SKY130 with 1.8 V devices and runs from 1.7 to 1.9 V over 0 to 70 C, with no
trim.

The first stage couples each electrode through 10.6 pF of MIM capacitance
into a folded-cascode OTA with 100 fF of feedback capacitance, so the gain is
set by a capacitor ratio.  Symmetric pMOS pseudo-resistors across the
feedback capacitors set the lower corner near 20 to 40 Hz.  The range pin scales every first-stage
current and the OTA's load capacitance by 4 together, which keeps gm/C_L and
the upper corner fixed while the high range halves the input noise.  A settle
timer shorts the feedback for about 0.5 ms after enable and after each range
change, so the OTA's offset is stored at unity gain.

2. Ports
--------

The channel's pins are listed in the table below.

=========  =========  =======================================================
Port       Direction  Function
=========  =========  =======================================================
inp, inn   input      electrode pins, each behind 800 kOhm in the testbenches
range      input      1 selects the high range (low noise), 0 the low range
en         input      1 enables the channel; 0 turns every bias current off
iref       input      1.0 uA reference current, sunk from its own source
vref       input      mid-supply reference, vdd/2 through 10 kOhm
out        output     drives the 1 pF ADC sampling capacitor
vdd, vss   supply     1.7 to 1.9 V
=========  =========  =======================================================

The blocks and their estimated wire loads are wired once, in the subcircuit
channel_open of cells/channel.spice.  It brings out the first stage's supply,
the feedback pins (fb) of first_stage and of the antialias stage, and the
settle lines between the timer and the first stage.  The channel subcircuit
ties each of these back, while the noise testbench reads the first stage's
own supply current and the stability testbench opens the two loops and holds
settle in either state.

3. Blocks
---------

Each block is one subcircuit in cells/, described below.  The first stage is
drawn (section 8), and the other blocks are simulated from their schematics
with estimated wire loads.

=============  ==============================================================
Block          Contents
=============  ==============================================================
input_network  Cin 106 units of 100 fF a side, Cf one unit, a pseudo-resistor
               of two elements a side, settle switches of 1/0.15 um
ota            lvt pMOS pair 400/1 um, tail of eight 16/8 um units, 4 uA
               (high) or 1 uA (low), sinks of five 8/4 um units a side on
               117 kOhm, lvt cascodes, self-biased lvt pMOS mirror, four 1 pF
               load segments, three switched by range or settle through
               0.42/1 um switches
first_stage    input_network and ota, the drawn core
antialias      lvt pMOS five-transistor follower-integrator, 0.1 uA tail,
               3.6 pF load, corner near 40 kHz
buffer         lvt pMOS source follower, well on its source, 0.5 uA
bias           1 uA diode of eight 8/8 um units, range-switched mirror
               units, nanoampere divider, pseudo-resistor replica loop
settle         10 nA into 4.6 pF with a Schmitt trigger, range-edge detector
               with a current-starved delay of at least 3 us
=============  ==============================================================

3.1 Pseudo-resistors
^^^^^^^^^^^^^^^^^^^^

Each feedback element is two elements in series, and each element is two
0.42/1 um pMOS in series with their well on the element's midpoint.  An nMOS
follower (0.5/2 um, in a deep n-well with its body on its source) holds the
element's gates one Vgs below the midpoint, and an nMOS sink on pr_bias sets
its current.  The element therefore conducts alike for either sign of
voltage, and the follower draws no current from the midpoint.  In the bias
block, 100 pA is forced through 50 element devices whose source is vref, and
a loop trims the sink current through pr_bias until a matching follower holds
their gates at the Vgs that carries it.  Each element device then carries
2 pA at saturation, and a side measures 39 to 68 GOhm.  vref carries only the
replica's 100 pA in every state.  While settle is high the settle switches
short in_n to out1 and in_p to vref.

4. Electrical characteristics
-----------------------------

The figures below are from one run of .ci/run in a clean clone with an empty
HOME (``signoff run signoff/channel.toml``), over tt (1.8 V, 27 C), ss_cold
(ss, 1.7 V, 0 C, res and cap high) and ff_hot (ff, 1.9 V, 70 C, res and cap
low).  Rows with mismatch include 30 fixed-seed samples at each corner.  In
every row the first stage is its extracted layout (capacitance only) and the
other blocks are schematics, except the headroom rows, which read device
operating points on the schematic first stage (the capacitance-only
extraction leaves the operating point unchanged) and the pseudo-resistance
rows, which hold a schematic input network at DC.  Supply current is judged
at tt only, as the specification states it.

======================================  ==============  =======================
Parameter                               Limit           Min to max
======================================  ==============  =======================
Gain at 1 kHz, high range               39 to 41 dB     39.63 to 39.80 dB
Gain at 1 kHz, low range                39 to 41 dB     39.59 to 39.90 dB
Input noise, 300 Hz to 5 kHz, high      5 uV rms        2.41 to 2.91 uV rms
Input noise, 300 Hz to 5 kHz, low       10 uV rms       4.58 to 6.08 uV rms
NEF, high range (stretch)               3.5             3.45 to 3.50
Upper corner, high range                5 to 12 kHz     6.77 to 8.00 kHz
Upper corner, low range                 5 to 12 kHz     6.86 to 8.19 kHz
Upper corner spread                     15%             0.43 to 2.35%
Upper corner spread, mismatch           15%             0.04 to 3.50%
Lower corner, both ranges (stretch)     100 Hz          18.0 to 41.7 Hz
CMRR at 1 kHz, high range               50 dB           70.5 to 100.2 dB
CMRR at 1 kHz, low range                50 dB           70.3 to 92.6 dB
Supply current at tt, high range        15 uA           7.34 uA
Supply current at tt, low range         6 uA            2.72 uA
Phase margin, first stage, high         60 deg          121.7 to 129.7 deg
Phase margin, first stage, low          60 deg          111.4 to 117.9 deg
Phase margin, settle high, high range   60 deg          65.8 to 75.8 deg
Phase margin, settle high, low range    60 deg          79.0 to 83.1 deg
Phase margin, antialias follower        60 deg          86.1 to 86.6 deg
Settling after enable                   5 ms            0.39 to 0.59 ms
Settling after a range edge (tt)        5 ms            0.38 to 0.53 ms
Spike gain through the channel          38 to 41 dB     39.67 to 39.85 dB
THD, 1 mV peak at 200 Hz                1%              0.19 to 0.29%
THD, 1 mV peak at 1 kHz                 1%              0.09 to 0.13%
Shift of out1, 1 mV peak at 200 Hz      10 mV           0.49 to 3.36 mV
vref current while settle is high       100 nA          0.16 to 0.29 nA
Least folded branch, high range         0.5 of a unit   0.69 to 1.09
Least folded branch, low range          0.5 of a unit   0.57 to 1.56
Pseudo-resistance a side                20 to 200 GOhm  38.5 to 67.7 GOhm
Tail source-drain voltage               0.1 V           0.41 to 0.89 V
======================================  ==============  =======================

CMRR is the ratio of the output at 1 kHz under a 1 V differential drive to
the output under a 1 V common-mode drive, both through the electrode models.
The settling figures run from the edge to the later of the settle pulse's end
and the last entry of out into a 10 mV band about its final mean.  The
folded-branch figure is the smaller mirror device current over one sink unit
(the nominal branch current).

The linearity testbench applies a 1 mV peak differential sine from 2 ms, at
200 Hz and at 1 kHz in each range, for 120 ms.  THD counts harmonics 2 to 5
at out over the last whole periods within 50 ms, and the shift is the mean of
out1 over the same window at 200 Hz less its mean from 1.5 to 2 ms.  Before
the pseudo-resistors were made symmetric the same testbench read 1.2 to 4.5%
at 200 Hz and shifts of 46 to 56 mV.

The step testbench applies a 10 mV differential step at 2 ms in the high
range and gives the time until out1 is back within 10 mV of its value before
the step (``signoff sim signoff/channel.toml step``, extracted first stage).
It has no row.  Each element carries at most about 2 pA, so recovery is slow
in both directions: at tt and ss_cold out1 is not back within the 48 ms left
in the run after either step, and at ff_hot it takes 31 ms (+10 mV) and
37 ms (-10 mV).

5. Noise contributions
----------------------

The noise testbench splits ngspice's per-device output noise, integrated from
300 Hz to 5 kHz, into groups.  The shares below are from ``signoff sim
signoff/channel.toml noise --corner tt --schematic``, because the extracted
first stage numbers its devices.  On the extracted core the same testbench
prints the first stage's whole share, 98.8% (high) and 99.7% (low) at tt.

=================  ==========  =========
Group              High range  Low range
=================  ==========  =========
input pair         67.7%       40.3%
sinks and R        23.2%       52.8%
pMOS mirror        6.9%        6.3%
pseudo-resistors   0.6%        0.2%
later stages       1.2%        0.3%
=================  ==========  =========

The NEF counts the first stage's whole supply current, including its local
bias diodes and the pseudo-resistor followers.

6. NEF attempts
---------------

The stretch bar of 3.5 was missed at first (3.72 to 3.99 on the schematic).
The first attempt halved the folded branches (five sink units a side on
120 kOhm instead of six on 100 kOhm) and met the bar on the schematic, 3.38
(tt), 3.49 (ss_cold) and 3.28 (ff_hot), with the gain at tt over 30 samples
at 39.85 to 40.03 dB (``signoff sim signoff/channel.toml noise`` and ``ac``).
Two later changes traded some of that margin for robustness: the tail units
grew to 16/8 um for matching (doc/failures.rst entry 13), and the sinks moved
to 117 kOhm so that the folded branch keeps at least half a unit under
mismatch.  On the extracted first stage the NEF reads 3.47 (tt), 3.50
(ss_cold) and 3.45 (ff_hot) in the CI run, met with almost no margin at
ss_cold.

7. Corners
----------

The block testbenches were run once, outside CI, at four crossings that the
specification's ranges allow: ss at 1.7 V and 70 C (ss_hot_low), ff at 1.7 V
and 0 C (ff_cold_low), ss at 1.8 V and 27 C with res and cap low (ss_rc_low),
and ff at 1.8 V and 27 C with res and cap high (ff_rc_high).  The command is
``make crossings``, which runs ``signoff sim sweeps/crossings.toml BENCH
--corner CROSSING`` for the ac, stability, headroom, pseudo, supply,
settle_timer, antialias_buffer and spike testbenches, with the extracted first
stage and 30 mismatch samples where a row has them.  Every one of the 124 row
results was met.  The worst value of the main rows at each crossing is listed
below.

===============================  ==========  ===========  ===========  ==========  ===========
Row                              ss_hot_low  ff_cold_low  ss_rc_low    ff_rc_high  Limit
===============================  ==========  ===========  ===========  ==========  ===========
Gain, high range (dB)            39.58       39.62        39.65        39.62       39 to 41
Gain, low range (dB)             39.65       39.74        39.70        39.73       39 to 41
Upper corner, high (kHz)         7.19        7.40         8.33         6.62        5 to 12
Upper corner, low (kHz)          7.11        7.50         8.31         6.70        5 to 12
Spread with mismatch (%)         1.92        2.50         1.16         2.17        15
Phase margin, settle high (deg)  73.1        75.9         70.6         78.2        60
Phase margin, settle low (deg)   80.7        78.8         77.2         81.0        60
Saturation margin (V)            0.059       0.083        0.061        0.079       0
Least folded branch, low         0.65        0.50         0.61         0.63        0.5
Pseudo-resistance (GOhm)         73.7        31.9         67.5         33.6        20 to 200
Settle pulse after enable (ms)   0.50        0.50         0.48         0.58        0.4 to 0.65
Antialias corner (kHz)           38.0        41.7         45.6         36.5        25 to 70
Spike gain, high range (dB)      39.60       39.61        39.61        39.59       38 to 41
Lower corner, high (Hz)          18.8        43.9         23.6         36.4        100
===============================  ==========  ===========  ===========  ==========  ===========

The least folded branch in the low range reads 0.502 at ff_cold_low, just
over its bar of 0.5.  The first run of this target found a starved folded
branch at ff_cold_low before the tail units were enlarged (doc/failures.rst
entry 13).

8. Layout
---------

The first stage is drawn in Magic by layout/first_stage.tcl from the kit's
device generators (``make layout``).  Its devices stand in two rows either
side of one routing channel.  The input pair is interdigitated in two-finger
units with a dummy at each end, the tail and sink units are placed about a
common centroid, the pMOS mirror pair stands in one well between dummies, and
the pseudo-resistors, their followers (each in its own deep n-well) and the
settle switches are mirrored about the pair.  The input and feedback
capacitors form one common-centroid array of 6.92 um units inside a ring of
dummy units, with its right half mirrored so that in_p and in_n see the same
coupling, and the four load segments stand at the far end of the channel.

``signoff run signoff/first_stage.toml`` ends SIGNOFF PASS in the CI run:
zero DRC errors in both decks, an LVS match, extraction, and the core's gain
alone at 1 kHz in the high range at 39.96 to 39.99 dB.  The cell measures
534.2 by 188.6 um (100,743 um2) with 3,806 fF of extracted wiring
capacitance.  The picture below is from ``make layout-png``.

.. image:: first_stage_layout.png

9. Typical waveforms
--------------------

The plot below is from ``make`` (the spike testbench at tt, extracted first
stage).  It shows one spike of each range against the input scaled by 100,
as sampled by the ADC at 20 kS/s, and the settle pulse across the range edge
at 24 ms.

.. image:: spike_tt.png

10. Verification summary
------------------------

Every locked row of the channel except the two model rows is met in the CI
run, and so is every project row.  The planted faults are listed below.  A
fault is a patch applied to a copy by the signoff run, and each was caught in
the CI run.

=================  ========================================  ===================================
Fault              Patch                                     Caught by
=================  ========================================  ===================================
segment_gates      tests/faults/segment_gates.patch          upper_corner_spread, 243 to 273%
replica_current    tests/faults/replica_current.patch        pseudo_resistance_n, 1.7 to 13 GOhm
cin_unit_swap      tests/faults/cin_unit_swap.patch          LVS of first_stage
=================  ========================================  ===================================

The replica fault runs the replica at 100 times its current.  The replica
loop then saturates at the 8 nA that its sink diode receives, so the elements
become only 5 to 22 times more conductive, and gain_high is missed at ff_hot
only (37.2 dB on the schematic).  The fault is therefore aimed at the
pseudo-resistance row, which it misses at every corner.

11. Work not yet done
---------------------

The Verilog-A model, its noise agreement rows, its THD run and its planted
fault are not built.  Each stands in signoff/pending.
