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
feedback capacitors set the lower corner near 20 to 40 Hz.  The range pin
scales every first-stage current and the OTA's load capacitance by 4
together, which keeps gm/C_L and the upper corner fixed while the high range
halves the input noise.  A settle
timer shorts the feedback for about 0.5 ms after enable and after each range
change, so the OTA's offset is stored at unity gain.

A continuous-time Verilog-A model of the channel (section 10) carries the
gain, both corners, the output swing and the input-referred noise of each
range, fitted at each corner from block simulations of the extracted channel.

2. Ports
--------

The channel's pins are listed in the table below.

=========  =========  =======================================================
Port       Direction  Function
=========  =========  =======================================================
inp, inn   input      electrode pins, each behind 800 kOhm in the testbenches
range      input      1 selects the high range (low noise), 0 the low range
en         input      1 enables the channel; 0 turns every bias current off.
                      Raise en only once vdd is within 1.7 to 1.9 V.  With
                      en tied to a supply that ramps over milliseconds the
                      settle pulse ends before the first stage is biased,
                      and out fails to settle within 5 ms.
blank      input      1 holds settle high (a stimulator raises it around each
                      pulse); the usual settle pulse follows its fall
iref       input      1.0 uA reference current, sunk from its own source
vref       input      mid-supply reference, vdd/2 through 10 kOhm
out        output     drives the 1 pF ADC sampling capacitor
vdd, vss   supply     1.7 to 1.9 V
=========  =========  =======================================================

The blocks and the estimated wire loads between them are wired once, in the subcircuit
channel_open of cells/channel.spice.  It brings out the first stage's supply,
the feedback pins (fb) of first_stage and of the antialias stage, and the
settle lines between the timer and the first stage.  The channel subcircuit
ties each of these back, while the noise testbench reads the first stage's
own supply current and the stability testbench opens the two loops and holds
settle in either state.

3. Blocks
---------

Each block is one subcircuit in cells/, described below.  Every block is
drawn (section 9) and simulated from its extracted layout.  The wires
between blocks are estimates until the channel is assembled.

=============  ==============================================================
Block          Contents
=============  ==============================================================
input_network  Cin 106 units of 100 fF a side, Cf one unit, a pseudo-resistor
               of two elements a side, settle switches of 1/0.15 um
ota            lvt pMOS pair 400/1 um, tail of eight 16/8 um units under a
               64/0.5 um cascode, 4 uA (high) or 1 uA (low), sinks of five
               8/4 um units a side on 117 kOhm, lvt cascodes (a second
               stacked on the mirror side for supply rejection),
               self-biased lvt pMOS mirror with 8/0.5 um cascodes on their
               own wells, four 1 pF
               load segments, three switched by range or settle through
               0.42/1 um switches
first_stage    input_network and ota, the drawn core
antialias      lvt pMOS five-transistor follower-integrator, 0.1 uA tail,
               3.6 pF load, corner near 40 kHz
buffer         lvt pMOS source follower, well on its source, 0.5 uA
bias           1 uA diode of eight 8/8 um units, range-switched mirror
               units, nMOS outputs cascoded from vref and pMOS outputs
               from their own diode, nanoampere divider, pseudo-resistor
               replica loop
settle         10 nA into 7.2 pF with a stacked inverter, range-edge
               detector with a current-starved delay of at least 3 us,
               clears on blank or trigger, settle falls in about 60 us
detector       window comparators on out1 at vref -/+ vdd/4, 100 us hold
               timer, 0.4 ms release delay, 31 nA (section 3.2)
=============  ==============================================================

3.1 Pseudo-resistors
^^^^^^^^^^^^^^^^^^^^

Each feedback element is two elements in series, and each element is two
0.42/0.5 um pMOS in series whose shared source is the element's midpoint.
An nMOS gate follower (0.42/4 um, in a deep n-well with its body on its
source) holds the element's gates one Vgs below the midpoint, and an nMOS
sink on pr_bias sets its current.  A pMOS well follower (4/0.5 um) from the
gate node, fed by a 0.42/8 um source on pr_well, holds the element's well
0.20 to 0.21 V above the midpoint at every corner.  The element therefore
conducts alike for either sign of voltage, and the midpoint carries neither
its well nor a current.  In the bias block, 100 pA is forced through 50
element devices whose source is vref, with a gate follower and a well
follower like those of the elements, and a loop trims the sink current
through pr_bias until they carry it.  Each element device then carries 2 pA
at saturation.  vref carries only the replica's 100 pA in every state.
While settle is high the settle switches short in_n to out1 and in_p to
vref.

The midpoint must follow the mean of its two ends, because a midpoint that
lags rectifies the signal into a shift of out1.  Its well and every wire of
it that faces a fixed node would make it lag at 1 kHz, since it is driven
only by picoamperes.  In the drawn core the well is on the follower node,
each midpoint runs on metal 4 from its element to its gate follower over
wells that follow it, and it carries 1.0 to 1.2 fF to vss and vdd.

The replica loop is opened at the gate of its steal device by the
stability testbench.  Its dominant pole is 6.3 pF on rep_e.  The followers
need 0.1 nA of sink current at ss_hot_low and 3 nA at ff_cold_low, so XPc
gives 64 nA to a pr_bias diode of eight sink units, which puts the top of
the range near 9 nA.  Eight units rather than four double the pole on
pr_bias, which matters at the hot corners, where the steal device carries
nearly all of XPc.

3.2 Overload detector and blank
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

After a large step or an artefact the first stage's output rails, and the
pseudo-resistors, at about 2 pA an element, would take tens of
milliseconds to bring it back.  The detector (cells/detector.spice) watches
out1 with two subthreshold comparators of 5 nA each against taps of a
four-diode pMOS stack at vdd/4 and 3vdd/4, that is vref -/+ vdd/4, so it
draws nothing from vref.  While out1 stays outside the window, 5 nA charges
a 0.68 pF hold capacitor; after about 100 us the trigger rises and clears the
settle timer's ramp, so settle goes high and the settle switches reset the
first stage.  Once out1 is back inside, the hold capacitor empties at once
and a release delay of about 0.4 ms holds the trigger, so the followers and
midpoints are back before settle falls; the usual 0.5 ms settle pulse then
follows.  blank clears the same ramp while it is high.  The hold and release
stages are plain stacked inverters: a latch in this path folded the
simulator's search for the operating point (doc/failures.rst entry 26).

Each fall of settle ends in a starved edge of about 60 us, so that the
switches return their channel charge to out1 and vref and not to the
floating inputs (entry 28).

The window's edges must lie above the largest swing that the channel
amplifies linearly and below the levels where out1 saturates, on both
sides.  The window bench reads out1 at 3 mV peak of each sign at the input,
the largest signal of the linearity rows, and at each rail under a large
input, and it drives a copy of the detector alone with ramped and stepped
inputs for its edges, hold and release.  The window_margin row is the least
distance from an edge to the nearer of those levels.

Detector figures from the window bench with every block extracted
(``signoff sim signoff/channel.toml window --samples 0`` at each corner,
the same netlists and decks as the sign-off run):

===============================  ===========  ===========  ===========
Figure                           tt           ss_cold      ff_hot
===============================  ===========  ===========  ===========
upper edge above vref, V         0.449        0.423        0.482
lower edge below vref, V         0.455        0.432        0.481
hold, out1 above, us             110.1        117.1        109.4
hold, out1 below, us             109.2        116.6        107.3
release delay, ms                0.43         0.40         0.47
out1 at 3 mV peak, up / down, V  0.29 / 0.31  0.28 / 0.32  0.29 / 0.30
out1 rail, up / down, V          0.91 / 0.72  0.85 / 0.66  0.96 / 0.79
least margin to those levels, V  0.148        0.111        0.177
detector current, nA             30.6         25.3         72.5
===============================  ===========  ===========  ===========

The current row (at most 100 nA) is judged at tt, as the supply rows are;
at ff_hot the detector draws 72.5 nA.

A recovery time runs from the step, or from blank's fall, to the later of
settle's last fall and out's last entry into 10 mV of its rest level,
because out sits at rest while settle holds the first stage and the channel
amplifies nothing until settle falls.  After an overload the channel is
blind for the detector's hold, the release delay and the settle pulse
together.  The pieces below were read from the step testbench's waveforms
and the recovery rows from its figures, both from ``signoff sim
signoff/channel.toml step --samples 0`` at each corner with every block
extracted, whose recovery figures equal the sign-off run's.  The release delay alone is
in the detector table above.

===============================================  ===========  ===========  ===========
Figure                                           tt           ss_cold      ff_hot
===============================================  ===========  ===========  ===========
step to settle's rise (hold), ms                 0.11 - 0.13  0.13 - 0.14  0.11 - 0.13
settle high after a step, ms                     0.97         1.04         0.94
settle pulse after blank falls, ms               0.56         0.62         0.50
recovery after a differential step, high, ms     1.08 - 1.10  1.16 - 1.18  1.04 - 1.06
recovery after a differential step, low, ms      1.12 - 1.14  1.21 - 1.23  1.08 - 1.10
recovery after blank falls, high / low, ms       0.55 / 0.59  0.62 / 0.67  0.50 / 0.53
===============================================  ===========  ===========  ===========

In the high range settle's fall ends the recovery.  In the low range out
moves 17 to 19 mV from rest as settle falls and is back inside the band 30
to 42 us later, which ends it.  A 100 mV common-mode step keeps out1 inside the
window, fires no pulse and reads zero.

4. Electrical characteristics
-----------------------------

The table below gives each row of the channel's sign-off over tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, 0 C, res and cap high) and ff_hot (ff, 1.9 V,
70 C, res and cap low).  Min and max are taken over the three corners and,
where the row has them, over 30 fixed-seed mismatch samples at each corner.
Typ is the value at tt, or the median of the tt samples for a mismatch row.
Supply current is judged at tt only, as the specification states it.

Every figure was made by ``signoff run signoff/channel.toml`` (the run that
``make check`` and .ci/run make), and the table is written from that run's
values by ``make characteristics``.  The source column says what was
simulated.  In an "extracted" row every block of the channel is its
extracted layout (capacitance only), and only the wires between blocks are
estimates (cells/channel.spice).  A "schematic" row comes from a testbench
that holds a schematic part of the first stage: the headroom rows read
device operating points on the schematic input network and OTA (the
capacitance-only extraction leaves the operating point unchanged), and the
pseudo-resistance rows hold a schematic input network at DC, both biased by
the extracted bias block.  A "model" row sets the Verilog-A model against
the extracted channel (section 10).

.. generated characteristics: begin

==========================================  ============  =======  =======  =======  ======  =========
Parameter                                   Limit         Min      Typ      Max      Unit    Source
==========================================  ============  =======  =======  =======  ======  =========
Gain at 1 kHz, high range                   39 to 41      39.63    39.7     39.74    dB      extracted
Gain at 1 kHz, low range                    39 to 41      39.64    39.74    39.8     dB      extracted
Input noise 300 Hz to 5 kHz, high range     at most 5     2.459    2.656    3.003    uV rms  extracted
Input noise 300 Hz to 5 kHz, low range      at most 10    4.771    5.333    6.311    uV rms  extracted
NEF, high range (stretch)                   at most 3.5   3.437    3.441    3.459            extracted
Upper corner, high range                    5 to 12       6.582    7.223    7.792    kHz     extracted
Upper corner, low range                     5 to 12       6.548    7.095    7.575    kHz     extracted
Upper corner spread                         at most 15    0.5108   1.804    2.872    %       extracted
Upper corner spread, mismatch               at most 15    0.05881  1.768    4.288    %       extracted
Lower corner, high range (stretch)          at most 100   23.96    26.27    26.54    Hz      extracted
Lower corner, low range (stretch)           at most 100   24.13    26.4     26.57    Hz      extracted
CMRR at 1 kHz, high range                   at least 50   73.85    79.91    90.25    dB      extracted
CMRR at 1 kHz, low range                    at least 50   73.68    78.32    93.4     dB      extracted
PSRR at 1 kHz, high range                   at least 75   79.87    81.35    82.06    dB      extracted
PSRR at 1 kHz, low range                    at least 75   79.26    79.73    79.73    dB      extracted
PSRR at 1 kHz, high range, mismatch         at least 75   77.35    81.46    85.18    dB      extracted
PSRR at 1 kHz, low range, mismatch          at least 75   76.69    80.11    82.39    dB      extracted
Supply current, high range                  at most 15    6.957    6.957    6.957    uA      extracted
Supply current, low range                   at most 6     2.611    2.611    2.611    uA      extracted
Phase margin, first stage, high range       at least 60   118.3    122.6    126.1    deg     extracted
Phase margin, first stage, low range        at least 60   106.2    110.2    113.8    deg     extracted
Phase margin, settle high, high range       at least 60   65.51    74.16    74.16    deg     extracted
Phase margin, settle high, low range        at least 60   78.61    78.68    79.57    deg     extracted
Phase margin, antialias follower            at least 60   85.54    85.62    86.13    deg     extracted
Settling after enable, high range           at most 5     0.5189   0.5688   0.641    ms      extracted
Settling after enable, low range            at most 5     0.5459   0.601    0.6841   ms      extracted
Level error of out after enable, high       at most 50    0.7182   1.089    2.021    mV      extracted
Level error of out1 after enable, low       at most 50    0.2097   0.2102   0.235    mV      extracted
Settling after range falls                  at most 5     0.4919   0.5841   0.6655   ms      extracted
Settling after range rises                  at most 5     0.463    0.551    0.6373   ms      extracted
Spike gain, high range                      38 to 41      39.66    39.7     39.72    dB      extracted
Spike gain, low range                       38 to 41      39.67    39.73    39.75    dB      extracted
Spike gain at tt, high range                38 to 41      39.7     39.7     39.7     dB      extracted
Spike gain at tt, low range                 38 to 41      39.73    39.73    39.73    dB      extracted
THD, 1 mV peak at 200 Hz, high range        at most 1     0.2116   0.24     0.2481   %       extracted
THD, 1 mV peak at 200 Hz, low range         at most 1     0.2168   0.2493   0.259    %       extracted
THD, 1 mV peak at 1 kHz, high range         at most 1     0.08848  0.09246  0.1027   %       extracted
THD, 1 mV peak at 1 kHz, low range          at most 1     0.08871  0.09894  0.1084   %       extracted
Shift of out1 at 200 Hz, high range         at most 10    1.666    1.798    1.959    mV      extracted
Shift of out1 at 200 Hz, low range          at most 10    0.8652   1.991    1.991    mV      extracted
Shift of out1 at 1 kHz, high range          at most 10    3.957    3.957    4.578    mV      extracted
Shift of out1 at 1 kHz, low range           at most 10    3.485    4.179    4.179    mV      extracted
vref current while settle is high           at most 100   0.2098   0.2098   1.286    nA      extracted
Model noise against transistors, high       at most 15    1.366    1.768    2.028    %       model
Model noise against transistors, low        at most 15    1.005    1.039    1.064    %       model
Pseudo-resistance, feedback side            20 to 200     43.83    53.12    53.12    GOhm    schematic
Pseudo-resistance, reference side           20 to 200     43.97    53.12    53.12    GOhm    schematic
Tail source-drain voltage, high range       at least 0.1  0.4144   0.6057   0.8136   V       schematic
Tail source-drain voltage, low range        at least 0.1  0.477    0.6716   0.885    V       schematic
Least saturation margin, high range         at least 0    0.0351   0.03946  0.04523  V       schematic
Least saturation margin, low range          at least 0    0.04019  0.04434  0.05023  V       schematic
Least folded branch, high range             at least 0.5  0.7365   0.9118   1.145            schematic
Least folded branch, low range              at least 0.5  0.5868   0.8323   1.354            schematic
Settle pulse after enable                   0.4 to 0.65   0.5242   0.5579   0.5963   ms      extracted
Settle discharge pulse                      at least 1    2.999    3.326    3.713    us      extracted
Settle timer current after its pulse        at most 30    16.53    18.08    19.36    nA      extracted
Antialias corner                            25 to 70      37.26    39.81    41.61    kHz     extracted
Phase margin, pseudo-resistor replica loop  at least 45   67.21    85.24    88.73    deg     extracted
Replica loop gain at 1 mHz                  at least 10   393.2    884.6    2030             extracted
Replica node rep_e at rest                  0.1 to 1.5    0.4424   0.4948   0.5312   V       extracted
Recovery after +10 mV step, high range      at most 2     1.053    1.096    1.176    ms      extracted
Recovery after -10 mV step, high range      at most 2     1.057    1.099    1.18     ms      extracted
Recovery after +100 mV step, high range     at most 2     1.04     1.084    1.163    ms      extracted
Recovery after -100 mV step, high range     at most 2     1.044    1.087    1.166    ms      extracted
Recovery after 100 mV CM step, high range   at most 2     0        0        0        ms      extracted
Recovery after +10 mV step, low range       at most 2     1.092    1.134    1.222    ms      extracted
Recovery after -10 mV step, low range       at most 2     1.097    1.137    1.226    ms      extracted
Recovery after +100 mV step, low range      at most 2     1.077    1.12     1.208    ms      extracted
Recovery after -100 mV step, low range      at most 2     1.08     1.123    1.211    ms      extracted
Recovery after 100 mV CM step, low range    at most 2     0        0        0        ms      extracted
Recovery after blank falls, high range      at most 1     0.4982   0.5526   0.6234   ms      extracted
Recovery after blank falls, low range       at most 1     0.5337   0.588    0.6682   ms      extracted
Settle pulses, 3 mV tone, high range        at most 0     0        0        0                extracted
Settle pulses, 3 mV tone, low range         at most 0     0        0        0                extracted
Settle pulses during the spike run          at most 0     0        0        0                extracted
Detector window margin                      at least 0    0.1109   0.1479   0.1772   V       extracted
Detector current                            at most 100   30.63    30.63    30.63    nA      extracted
==========================================  ============  =======  =======  =======  ======  =========

.. generated characteristics: end

CMRR is the ratio of the output at 1 kHz under a 1 V differential drive to
the output under a 1 V common-mode drive, both through the electrode models.
The settling figures run from the edge (en rising, with the supply already
up, or a range edge) to the later of the settle pulse's end and the last
entry of out into a 10 mV band about its final mean.  The
folded-branch figure is the smaller mirror device current over one sink unit
(the nominal branch current).

The linearity testbench applies a 1 mV peak differential sine from 2 ms, at
200 Hz and at 1 kHz in each range, for 120 ms.  THD counts harmonics 2 to 5
at out over the last whole periods within 50 ms, and the shift is the mean of
out1 over the same window at 200 Hz less its mean from 1.5 to 2 ms.  Before
the pseudo-resistors were made symmetric the same testbench read 1.2 to 4.5%
at 200 Hz and shifts of 46 to 56 mV.

The shift at 1 kHz has rows of its own (out1_shift_1khz_high and _low),
which read 4.6 mV at worst (ff_hot).  Recovery after steps and after blank
is described in section 3.2.

PSRR drives vdd alone, with vref and iref from quiet bench sources, and its
mismatch rows run 30 samples at each corner.  The worst sample reads
76.7 dB (low range, ff_hot).  CMRR's worst sample reads 73.7 dB (low range,
tt).  With the first stage alone drawn it had read 66.5 dB (low range,
ff_hot), below the 70 dB of earlier landings (doc/failures.rst entry 34).
The drawn bias gives each finger and each replica device a mismatch draw
of its own, so the samples with every block extracted are new draws, and
the rise is not shown to come from a change of the design.

5. Typical curves
-----------------

The curves below are from tt runs with every block extracted.  The gain
and noise plots are made by ``make plots`` from ``signoff sim
signoff/channel.toml ac`` and ``model``, and the noise plot sets the
transistors' input-referred density of the whole channel against the
model's and the first stage's spot points that the model is fitted to.

.. image:: gain_tt.png

.. image:: noise_tt.png

The spike plot is from ``make`` (the spike testbench).  It shows one spike of
each range against the input scaled by 100, as sampled by the ADC at
20 kS/s, and the settle pulse across the range edge at 24 ms.

.. image:: spike_tt.png

The range-change plot is from ``make plots`` (the range_change testbench).
It shows out and out1 against their final means around each range edge, and
the settle pulse that each edge fires.

.. image:: range_tt.png

6. Noise contributions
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

7. NEF attempts
---------------

The stretch bar of 3.5 was missed at first (3.72 to 3.99 on the schematic).
The first attempt halved the folded branches (five sink units a side on
120 kOhm instead of six on 100 kOhm) and met the bar on the schematic, 3.38
(tt), 3.49 (ss_cold) and 3.28 (ff_hot), with the gain at tt over 30 samples
at 39.85 to 40.03 dB (``signoff sim signoff/channel.toml noise`` and ``ac``).
Two later changes traded some of that margin for robustness: the tail units
grew to 16/8 um for matching (doc/failures.rst entry 13), and the sinks moved
to 117 kOhm so that the folded branch keeps at least half a unit under
mismatch.  With every block extracted the NEF reads 3.44 (tt), 3.46
(ss_cold) and 3.44 (ff_hot) in the sign-off run, met with little margin at
ss_cold.

8. Corners
----------

The block testbenches were run once, outside CI, at four crossings that the
specification's ranges allow: ss at 1.7 V and 70 C (ss_hot_low), ff at 1.7 V
and 0 C (ff_cold_low), ss at 1.8 V and 27 C with res and cap low (ss_rc_low),
and ff at 1.8 V and 27 C with res and cap high (ff_rc_high).  The command is
``make crossings``, which runs ``signoff sim sweeps/crossings.toml BENCH
--corner CROSSING`` for the ac, stability, headroom, pseudo, supply,
settle_timer, antialias_buffer, psrr, step, window, tone and spike
testbenches, with every block extracted and 30 mismatch samples where a
row has them.  The spike testbench at ss_hot_low stopped at its 30-minute
limit in that run, while the sign-off's fault runs shared the machine, and
was run again alone (``signoff sim sweeps/crossings.toml spike --corner
ss_hot_low``).  Every one of the 220 row results was met.  The worst value of the main rows at each
crossing is listed below.

================================  ==========  ===========  ===========  ==========  ===========
Row                               ss_hot_low  ff_cold_low  ss_rc_low    ff_rc_high  Limit
================================  ==========  ===========  ===========  ==========  ===========
Gain, high range (dB)             39.64       39.61        39.69        39.62       39 to 41
Gain, low range (dB)              39.65       39.69        39.70        39.70       39 to 41
Upper corner, high (kHz)          6.97        7.28         8.09         6.48        5 to 12
Upper corner, low (kHz)           6.72        7.22         7.88         6.40        5 to 12
Spread with mismatch (%)          5.18        2.14         4.42         2.63        15
Phase margin, settle high (deg)   71.8        75.6         68.7         77.2        60
Phase margin, settle low (deg)    79.5        79.6         76.0         80.9        60
Phase margin, replica loop (deg)  51.2        89.6         81.4         87.2        45
Replica loop gain at 1 mHz        2761        208          1139         691         10
rep_e at rest (V)                 0.48        0.49         0.51         0.48        0.1 to 1.5
Saturation margin (V)             0.041       0.037        0.040        0.039       0
Least folded branch, low          0.67        0.64         0.60         0.70        0.5
Pseudo-resistance (GOhm)          43.8        51.0         53.1         53.4        20 to 200
PSRR with mismatch, high (dB)     77.9        79.4         78.2         79.5        75
PSRR with mismatch, low (dB)      75.7        78.3         76.1         77.8        75
Recovery after a step (ms)        1.14        1.08         1.04         1.24        2
Recovery after blank (ms)         0.58        0.56         0.55         0.63        1
Detector window margin (V)        0.123       0.117        0.151        0.118       0
Settle pulses, 3 mV tone          0           0            0            0           0
Settle pulse after enable (ms)    0.54        0.51         0.51         0.60        0.4 to 0.65
Antialias corner (kHz)            37.2        40.8         44.5         35.8        25 to 70
Spike gain, high range (dB)       39.67       39.65        39.72        39.66       38 to 41
Lower corner, high (Hz)           23.7        27.2         30.2         22.8        100
================================  ==========  ===========  ===========  ==========  ===========

The replica loop's phase margin at ss_hot_low reads 51.2 degrees, where it
read 67.8 degrees with the first stage alone drawn.  The drawn bias block's
capacitance on rep_g and pr_bias costs it (doc/failures.rst entry 41); the
row's 45 degrees is met.  Before the replica loop's sink range was raised,
the stability testbench at ff_cold_low stopped with a loop gain of 1e-5,
because the loop had run out of range and the elements were biased open
loop (doc/failures.rst entry 35).  The replica loop gain and rep_e are now
rows at every corner.

9. Layout
---------

Every block is drawn in Magic by its own script in layout/ from the kit's
device generators (``make layout``), and the scripts share the drawing
procedures of layout/draw.tcl.  In each block the devices stand in rows
either side of a routing channel of metal 2 tracks, every terminal rises on
its own metal 3 riser to its net's track, and the MIM capacitors stand
beside the rows.  Each block has a configuration of its own,
signoff/BLOCK.toml, with DRC in both decks, LVS, extraction and one row on
the block alone, driven by a bench of its own.  The table below gives each
block's size and extracted wiring capacitance and its own row, from the
runs ``signoff run signoff/BLOCK.toml`` that ``make check`` makes, all on
the extracted layout.

===========  ================  ========  ========  ======================================  ===================================
Block        Size (um)         um2       Wiring    Own row and limit                       tt / ss_cold / ff_hot
===========  ================  ========  ========  ======================================  ===================================
first_stage  561.3 x 191.9     107,652   4,052 fF  core gain, high range, 39 to 41 dB      39.93 to 39.95 dB
antialias    156.0 x 72.1      11,244    883 fF    corner alone, 25 to 70 kHz              38.83 / 36.42 / 40.52 kHz
buffer       90.7 x 23.8       2,162     268 fF    gain into the sampler, 0.95 to 1 V/V    0.976 / 0.977 / 0.975
bias         358.1 x 84.9      30,402    2,024 fF  tail current ratio, 3.8 to 4.2          3.978 / 3.972 / 3.980
settle       145.4 x 70.7      10,278    735 fF    pulse after en, 0.4 to 0.65 ms          0.558 / 0.596 / 0.524 ms
detector     195.3 x 49.5      9,658     592 fF    window edge error, at most 40 mV        5.40 / 7.50 / 6.95 mV
===========  ================  ========  ========  ======================================  ===================================

The blocks together cover 171,396 um2 before the channel is assembled.

In the first stage the input pair is interdigitated in two-finger units
with a dummy at each end, the tail and sink units are placed about a common
centroid, the pMOS mirror pair stands in one well between dummies, and the
pseudo-resistors, their followers (each in its own deep n-well) and the
settle switches are mirrored about the pair.  The tail cascode and the tail
diode's cascode stand beside the tail units, each in a well of its own on
its source.  Every in_p riser runs on to the depth of in_n's track, so that
both inputs carry the same riser length beside the pair's drains.  The
input and feedback capacitors form one common-centroid array of 6.92 um
units inside a ring of dummy units, with its right half mirrored so that
in_p and in_n see the same coupling, and the four load segments stand at
the far end of the channel.

The antialias pair is interdigitated A B B A in units of two 32/8 um
fingers with a dummy at each end, all in the tail's well, beside the bias
diode and tail unit between dummies; its four 21 um load units stand in a
line under the channel.  The buffer's diode stands among its five copies in
one well between dummies, and the follower has a well of its own on out.

The bias block has two channels.  The upper one serves the mirrors: the
8/8 um nMOS units stand in one row between dummies, ordered XNr XNr XNt
XNr XNr XNt XNp XNt XNr XNr XNt XNr XNr so that the reference diode, the
tail units and the unit into the pMOS diode share one centroid, and the
pMOS units stand XPs XPs XPd XPn XPs XPs between dummies.  The lower
channel serves the divider and the replica loop, whose fifty element
devices stand as 25 two-finger units in one well on rep_w, with the gates
joined on metal 3 so that rep_g's riser does not run over rep_e.  The hold
capacitor XCe is four 28 um units, since the kit's deck allows no capacitor
side over 40 um.

In the settle timer the bias diode stands between its two copies in one
well with a dummy at each end, the ramp never enters the channel (it runs
on metal 4 from under the timer's four 30 um units), and the first driver
stands beside the ramp inverter, so that running stays near 10 fF.  In the
detector the four tap diodes stand in order in one row, each in its own
well, each comparator's input pair stands side by side between dummies
next to the out1 port, and above_b and below carry about 11 fF each, since
their capacitance delays the comparators on a slow ramp and moves the
window's edges outward.

Magic's extraction rules for the kit count the metal 4 of a MIM unit's top
plate over its own metal 3 bottom plate as wiring capacitance, about 4.5%
of the device, on top of the device model, although the MIM layer lies
between them.  Every extracted figure carries it, and it makes the settle
pulse and the detector's hold and release about 5% longer than the
capacitors alone would (doc/failures.rst entries 37 and 38).

The pictures below are from ``make layout-png``: the first stage, then
every block side by side at one scale, left to right first_stage,
antialias, buffer, settle, bias and detector.

.. image:: first_stage_layout.png

.. image:: blocks_layout.png

10. Behavioural model
---------------------

model/channel.va models the enabled channel after its settle pulse, for
records too long for transistors, such as THD against amplitude.  It is
continuous-time Verilog-A, compiled for ngspice by OpenVAF (``make model``
writes build/model/channel.osdi).  Its pins are inp, inn, range, vref and
out.  The range pin selects one of two parameter sets at vdd/2, and the inputs
draw no current.

10.1 Equations
^^^^^^^^^^^^^^

The model is a band-pass amplifier with the input-referred noise in front of
it, the pseudo-resistors' saturation in its lower corner, and a weak second
harmonic and a soft limit at its output::

    e_n(f)^2  = white + flicker / f
    y         : dy/dt / w_lower + saturation * tanh(y / saturation)
                  = gain * d(v(inp) - v(inn) + e_n)/dt / w_lower
    x         = y / (1 + s / w_upper) / (1 + s / w_second)
    out       = vref + offset + limit(x + curvature * x^2)
    limit(x)  = x / (1 + |x / swing|^knee)^(1 / knee)

For small y the equation of y is the high-pass gain * (s / w_lower) /
(1 + s / w_lower).  The tanh stands for the pseudo-resistors' current, which
saturates as the voltage across them grows, so its third harmonic is largest
near the lower corner and falls with frequency.  swing is swing_top where x
is positive and swing_bottom where it is negative.  Each pole is an internal
node with a ddt term, and the noise is a current into a one-ohm internal
node in series with the input, so the filter shapes signal and noise alike.
The model uses no cross, timer, transition, idtmod or absdelay, which
OpenVAF compiles wrongly.

10.2 Fitting
^^^^^^^^^^^^

The model testbench (``model``, a command bench over every block that runs
``python3 -m petalyn.model``) fits the parameters at each corner from its own
runs of the channel with every block extracted, then compares the model
with the transistors.  It shares no results with the other testbenches.

- The band is an ac run from the inputs to out, 0.1 Hz to 1 MHz through the
  electrode models.  Gain, the lower pole and the two upper poles are fitted
  by least squares to the magnitude in dB, from a decade under the lower
  corner to 20 dB under mid-band.  The worst error of the fit is 0.07 to
  0.08 dB.
- offset is out less vref at the operating point.
- The noise is the first stage's .noise at out1, at five spot frequencies
  from 100 Hz to 10 kHz, divided by the gain from the inputs to out1.  white
  and flicker are fitted to it by non-negative least squares in relative
  power.
- The swing comes from a 1 kHz sine of 10 mV peak, about twice the swing,
  run for 14 ms.  Over its last five periods out is set against the
  small-signal response to the same sine, and the limit is fitted with a
  shift along x.  The shift (110 to 310 mV) and the residual (16 to 31 mV
  rms) are printed.  The overdriven channel recentres its output through the
  AC coupling and shows some hysteresis, and the memoryless limit carries
  neither.
- The distortion comes from a 200 Hz sine of 1 mV peak, run for 40 ms in
  each range.  Its last two periods give the second harmonic within 6% and
  the third within 0.2% of the 120 ms linearity runs of ``make thd``.  saturation is solved from the size
  of the third harmonic, which must lead the fundamental as a saturating
  element's does (it leads by 63 to 80 degrees in the frame where the
  fundamental is a sine).  curvature takes the size of the second harmonic
  only.  The transistors' second harmonic is near 0 degrees in that frame,
  about 90 degrees away from that of x + curvature x^2, so the model has its
  size but not its phase.
- Finally the model's own .noise from 300 Hz to 5 kHz is integrated as the
  noise testbench does it and compared with the whole channel's integrated
  noise from the same testbench's run.

``make thd`` runs the same testbench at each corner with ``signoff sim`` and
runs the model with the parameters fitted there (section 10.3).

10.3 Noise agreement and THD against amplitude
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The rows model_noise_high and model_noise_low hold the model's integrated
noise within 15% of the transistors' at every corner, and section 4 gives
their figures.  The model reads 1 to 2.5% low at every corner.  The spot
points see only the first stage at out1, while the channel's figure also
counts the later stages, which the noise testbench gives as 1.2% (high) and
0.3% (low) of the output noise at tt.

``make thd`` runs the model with a differential sine through the electrode
models at 200 Hz and 1 kHz, from 10 uV to 10 mV peak, in both ranges and at
each corner, for 120 ms, and reads THD (harmonics 2 to 5) as the linearity
testbench does.  It also runs the linearity testbench on the transistors at
each corner, at 1 mV peak as in the sign-off and at 0.3, 3 and 10 mV peak
through the linearity_sweep command of sweeps/thd.toml, which sets the
testbench's thd_peak parameter.

.. generated model: begin

The model testbench fits the parameters at each corner afresh in each
sign-off run, against the channel with every block extracted.  Those of
``signoff run signoff/channel.toml`` in the .ci/run of d1dc8a7 on a clean
clone, and the model's noise from 300 Hz to 5 kHz against the
transistors' in the same run, are listed below.

===============================  ========  =======  =============  ============  ============  ===========
Parameter                        tt, high  tt, low  ss_cold, high  ss_cold, low  ff_hot, high  ff_hot, low
===============================  ========  =======  =============  ============  ============  ===========
Gain (V/V)                       97.60     98.13    97.92          98.60         97.08         97.22
Lower pole (Hz)                  26.7      26.9     24.5           24.7          27.0          27.0
First upper pole (kHz)           7.43      7.55     6.73           6.90          8.08          8.26
Second upper pole (kHz)          34.2      25.0     32.1           24.3          35.2          24.2
White density (nV/rtHz)          29.6      67.2     26.8           60.1          34.6          79.6
1/f density at 1 Hz (nV/rtHz)    978       1536     928            1375          1058          1815
Rest level above vref (mV)       304.7     304.7    446.7          446.6         132.6         132.5
Swing above rest (mV)            595       590      409            401           656           713
Swing below rest (mV)            510       516      506            568           441           436
Knee                             5.5       16.8     4.7            15.6          5.4           11.3
Curvature (1/V)                  -0.0273   -0.0296  -0.0281        -0.0306       -0.0272       -0.0287
Pseudo-resistor saturation (mV)  111       111      99             99            132           131
Transistor noise (uV rms)        2.656     5.333    2.459          4.771         3.003         6.311
Model noise (uV rms)             2.609     5.277    2.409          4.721         2.962         6.248
===============================  ========  =======  =============  ============  ============  ===========

The THD tables below, the plot under them (doc/thd.png) and the
comparison that follows it were made by ``make thd`` on an earlier design
of the channel, with the parameters fitted to that design, and have not
been run again.  Section 4 gives the channel's THD rows at 1 mV peak
from the latest sign-off run.

The model's THD in % at tt, with the parameters fitted at tt, is listed below.

=========  ============  ===========  ===========  ==========
Peak (mV)  200 Hz, high  200 Hz, low  1 kHz, high  1 kHz, low
=========  ============  ===========  ===========  ==========
0.01       0.0011        0.0011       0.0011       0.0011
0.02       0.0022        0.0023       0.0022       0.0023
0.05       0.0055        0.0058       0.0054       0.0057
0.1        0.011         0.012        0.011        0.011
0.2        0.026         0.027        0.022        0.023
0.3        0.044         0.046        0.033        0.035
0.5        0.095         0.099        0.056        0.059
1          0.26          0.27         0.12         0.12
2          0.5           0.52         0.22         0.24
3          0.58          0.6          0.32         0.35
5          3.3           0.89         3.1          0.71
10         18            20           18           20
=========  ============  ===========  ===========  ==========

The model's THD in % at ss_cold, with the parameters fitted at ss_cold, is listed below.

=========  ============  ===========  ===========  ==========
Peak (mV)  200 Hz, high  200 Hz, low  1 kHz, high  1 kHz, low
=========  ============  ===========  ===========  ==========
0.01       0.00089       0.00098      0.0009       0.00095
0.02       0.0018        0.0019       0.0018       0.0019
0.05       0.0046        0.0049       0.0045       0.0048
0.1        0.0094        0.01         0.009        0.0096
0.2        0.021         0.022        0.018        0.019
0.3        0.036         0.037        0.027        0.029
0.5        0.075         0.078        0.046        0.049
1          0.19          0.2          0.092        0.1
2          0.36          0.36         0.21         0.2
3          1.1           0.42         1.1          0.3
5          6.8           6.6          6.7          6.5
10         22            24           22           24
=========  ============  ===========  ===========  ==========

The model's THD in % at ff_hot, with the parameters fitted at ff_hot, is listed below.

=========  ============  ===========  ===========  ==========
Peak (mV)  200 Hz, high  200 Hz, low  1 kHz, high  1 kHz, low
=========  ============  ===========  ===========  ==========
0.01       0.0011        0.0012       0.0011       0.0012
0.02       0.0023        0.0024       0.0023       0.0024
0.05       0.0057        0.0061       0.0058       0.0061
0.1        0.012         0.012        0.012        0.012
0.2        0.026         0.028        0.023        0.025
0.3        0.046         0.047        0.035        0.037
0.5        0.098         0.099        0.06         0.063
1          0.29          0.29         0.13         0.13
2          0.62          0.63         0.24         0.27
3          0.75          0.76         0.33         0.35
5          5             4.2          4.9          4
10         20            21           20           20
=========  ============  ===========  ===========  ==========

The model is set against the transistor rows at 1 mV peak below, in %, with the ratio of the two THD figures.

=======  ======  =====  =========  ==============  ==============  ==============  ==================
Corner   Tone    Range  Model THD  Transistor THD  Transistor HD2  Transistor HD3  Transistor / model
=======  ======  =====  =========  ==============  ==============  ==============  ==================
tt       200 Hz  high   0.26       0.265           0.107           0.242           1.00
tt       200 Hz  low    0.27       0.273           0.113           0.248           1.00
tt       1 kHz   high   0.12       0.121           0.113           0.0414          1.03
tt       1 kHz   low    0.12       0.116           0.111           0.0355          0.94
ss_cold  200 Hz  high   0.19       0.194           0.0858          0.174           1.00
ss_cold  200 Hz  low    0.2        0.199           0.0921          0.176           0.99
ss_cold  1 kHz   high   0.092      0.115           0.11            0.0314          1.24
ss_cold  1 kHz   low    0.1        0.0946          0.0928          0.018           0.94
ff_hot   200 Hz  high   0.29       0.288           0.11            0.266           1.00
ff_hot   200 Hz  low    0.29       0.288           0.117           0.263           1.00
ff_hot   1 kHz   high   0.13       0.126           0.114           0.0538          1.00
ff_hot   1 kHz   low    0.13       0.129           0.118           0.0506          0.97
=======  ======  =====  =========  ==============  ==============  ==============  ==================

Across amplitude the two read as below.  Each cell gives the model's THD in %, then the transistors'.

=======  ======  =====  ==============  =============  ============  =========
Corner   Tone    Range  0.3 mV          1 mV           3 mV          10 mV
=======  ======  =====  ==============  =============  ============  =========
tt       200 Hz  high   0.044 / 0.0379  0.26 / 0.265   0.58 / 0.679  18 / 27.4
tt       200 Hz  low    0.046 / 0.0418  0.27 / 0.273   0.6 / 0.587   20 / 29.3
tt       1 kHz   high   0.033 / 0.044   0.12 / 0.121   0.32 / 1.57   18 / 51.8
tt       1 kHz   low    0.035 / 0.046   0.12 / 0.116   0.35 / 0.404  20 / 56.2
ss_cold  200 Hz  high   0.036 / 0.0269  0.19 / 0.194   1.1 / 0.803   22 / 26.8
ss_cold  200 Hz  low    0.037 / 0.0325  0.2 / 0.199    0.42 / 0.374  24 / 28.4
ss_cold  1 kHz   high   0.027 / 0.0365  0.092 / 0.115  1.1 / 5.75    22 / 47.5
ss_cold  1 kHz   low    0.029 / 0.036   0.1 / 0.0946   0.3 / 0.367   24 / 53.9
ff_hot   200 Hz  high   0.046 / 0.0523  0.29 / 0.288   0.75 / 0.875  20 / 30.4
ff_hot   200 Hz  low    0.047 / 0.0566  0.29 / 0.288   0.76 / 0.837  21 / 31.6
ff_hot   1 kHz   high   0.035 / 0.0546  0.13 / 0.126   0.33 / 1.06   20 / 56.1
ff_hot   1 kHz   low    0.037 / 0.058   0.13 / 0.129   0.35 / 0.882  20 / 57.6
=======  ======  =====  ==============  =============  ============  =========

.. generated model: end

.. image:: thd.png

At 1 mV peak the model's THD is within 25% of the transistor rows at every
corner, tone and range.  The 200 Hz figures agree by construction, because
the model's distortion is fitted to a 200 Hz run of the same channel.  The
1 kHz figures are the check of the model's form: the saturating
pseudo-resistors' third harmonic falls by about five from 200 Hz to 1 kHz in
the model as in the transistors, and the second harmonic, near 0.1% at both
tones, is carried as a size only.

At 0.3 mV peak the model reads 0.64 to 1.34 times the transistors.  At 3 mV
peak it stays within a factor of two at 200 Hz and in the low range at
1 kHz, except at ff_hot in the low range (0.35 against 0.88%).  In the high
range at 1 kHz the transistors read 1.06 to 5.75%, three to five times the
model.  At tt and ss_cold that distortion is already present at out1,
whose mean has fallen by 108 to 154 mV under the same input (the
rectification of doc/failures.rst entry 18) and whose lower peak is
compressed.  The model carries neither the
shift nor that compression, so it reads low there.  At 10 mV peak both
clip, the model at 18 to 24% and the transistors at 27 to 58%.

11. Monitor path
----------------

The monitor path is the shared part of the 16-channel array.  It measures
the noise floor of each electrode pair in turn and writes that channel's
range bit, so that a channel whose electrode is noisier than its low range
runs in the low range at a quarter of the first stage's current.  Its
blocks are schematic and are judged by ``signoff run signoff/monitor.toml``
(kind models), in which the channel's own blocks are their extracted
layouts.  Figures below are from that configuration's runs at tt, ss_cold
and ff_hot unless a line names another run.

11.1 Decision rule
~~~~~~~~~~~~~~~~~~

With A_H and A_L the channel's input noise in the high and low range
(300 Hz to 5 kHz, worst corner 3.0 and 6.3 uV) and s_e the electrode's own
floor in the same band, the low range costs at most 10% of total noise when
sqrt(s_e^2 + A_L^2) <= 1.1 sqrt(s_e^2 + A_H^2), which holds for s_e at or
above 11.3 uV.  The monitor amplifies the electrode by about 60 dB through
the decision band, and a comparator asks at each sample whether the gain
stage's output lies beyond a threshold T of about 10 mV.  For a Gaussian
floor of rms s at the comparator the share of samples beyond T is Q(T/s),
so the count over N samples estimates s.  This is the median rule of spike
detection (Quiroga, Nadasdy and Ben-Shaul, "Unsupervised spike detection
and sorting with wavelets and superparamagnetic clustering", 2004) in
another form, and it is little moved by spikes that occupy a few percent of
the samples.

The logic compares the count with two registers.  A count of at least
count_up selects the low range and a count of at most count_down the high
range, and a count between them keeps the bit.  count_up and count_down sit
at 1.1 and 0.9 times the 11.3 uV threshold, from the path's gain, noise
bandwidth (measured with no channel on the electrode pair) and own noise
and the comparator's T at each corner
(tests/cases/monitor_path_CORNER.txt, written by ``make path-files``).  The
table below gives them for N = 4096 and for the N = 64 of the
transistor-level benches.

==========  ================  ==================  ===============  ===============
Corner      T (mV)            own noise (mV rms)  N = 4096         N = 64
                                                  up / down        up / down
==========  ================  ==================  ===============  ===============
tt          9.75              3.49                1024 / 852       16 / 13
ss_cold     9.20              3.06                1035 / 861       17 / 13
ff_hot      10.67             4.08                951 / 777        15 / 12
==========  ================  ==================  ===============  ===============

The registers hold one pair of values, so a part set from the tt column
reads high at ff_hot and low at ss_cold by the spread of the columns
(about 7% of the count).

11.2 Blocks
~~~~~~~~~~~

The blocks of the path are listed below, each one subcircuit or module.

=============  =====================================================  =============
Block          Function                                               Supply
=============  =====================================================  =============
mux            selects electrode pair sel; during pre a follower of   190 nA
               each selected pin drives the monitor input, then conn
               closes a transmission gate with dummies
monitor        the first stage with Cin of 106 units of 25 fF and     as the
               Cf of one (40 dB), range held high, with its own bias  channel's
               and settle cells; blank holds its settle               high range
gain           two capacitive-feedback stages (20 dB) whose output    0.39 uA
               transconductors give a second-order high-pass near
               350 Hz; the comparator's hold capacitors set the
               upper pole
comparator     track and hold, four-phase switches, a race of a       51 nA at tt
               signal and a threshold pair into a latch, and a held
               decision; T is vref/92 from a poly ladder
range_ctrl     visit sequence, four-phase count, decisions (rtl/)     logic
=============  =====================================================  =============

The mux's follower draws no current from the electrode.  A precharge
limited near 10 pA, as first planned, would move channel k's pin by 8 uV
through the 800 kOhm electrode, against a connect row of 3 uV.

11.3 range_ctrl
~~~~~~~~~~~~~~~

range_ctrl runs from a 32.768 kHz clock with a synchronous active-low
reset.  Its ports are listed below.  The configuration inputs must change
only while rst_n is low.

==============  =====  =====  ================================================
Port            Dir.   Bits   Function
==============  =====  =====  ================================================
clk, rst_n      in     1, 1   clock, synchronous reset
auto            in     1      1: decided bits; 0: range = range_manual at once
range_manual    in     16     manual range bits
n_shift         in     3      N = 64 << n_shift samples a visit
count_up        in     14     count_up and above selects the low range
count_down      in     14     count_down and below selects the high range
pre_length      in     8      precharge in units of 32 clocks, 0 read as 1
sweep_interval  in     12     idle time between sweeps in units of 1024 clocks
cmp             in     1      comparator's dec, through a two-flop synchroniser
sel             out    4      channel under visit
pre, conn       out    1, 1   precharge, then main switch
blank           out    1      holds the monitor's and gain stage's settle
strobe          out    1      starts a decision, one clock long
swap, tneg      out    1, 1   phase of the sample
mon_en          out    1      monitor and gain stage enabled through a sweep
range           out    16     range bits (1 is the high range)
count_last      out    14     count of the last visit, for readback
==============  =====  =====  ================================================

A visit of channel k counts clocks from its first edge, with P =
32 max(pre_length, 1) and N samples, as the next table shows.  Sample i
uses phase i mod 4: upper direct (swap 0, tneg 0), upper swapped (1, 1),
lower direct (0, 1) and lower swapped (1, 0), and is counted when dec xor
tneg is 1.  The gain stage's offset moves the two tails oppositely and the
comparator's offset moves the direct and swapped phases oppositely.

===============  =============================================================
Edge             Event
===============  =============================================================
0                sel = k; pre, blank and mon_en rise
P                pre falls, conn rises
P + 33           blank falls
P + 97 + 4i      swap and tneg set for sample i
P + 98 + 4i      strobe rises, and falls one clock later
P + 100 + 4i     the synchroniser takes dec, counted two clocks later
P + 99 + 4N      decision and count_last written, conn falls
P + 100 + 4N     next channel; after channel 15, mon_en falls for the interval
===============  =============================================================

A reset in the middle of a sweep stops it at once, restarts it from
channel 0 and keeps every decided bit.  After power-up the first reset sets
every bit high.  A 16-bit signature register that no reset clears tells the
two apart, and a random power-up state matches it with a chance of 2^-16.

11.4 Characteristics
~~~~~~~~~~~~~~~~~~~~

The rows of signoff/monitor.toml are listed below, with the worst figure
over the three corners (and over 30 mismatch samples at tt where the row
has them).  Every row is the project's own.  A row marked unmet stands in
signoff/pending.

The path's band rows are measured with no channel on the electrode pair.
With channel k's inputs on the same pins, as in the array, the low-pass
corner and the noise bandwidth are lower and miss their rows at ss_cold,
and the count thresholds of section 11.1 do not allow for it.

=============================  ==================  ==================  ===========  ==================
Row                            Limit               Worst               Where        Source
=============================  ==================  ==================  ===========  ==================
path_gain                      59.5 to 61.5 dB     60.07 dB            ff_hot       schematic
path_high_pass                 200 to 450 Hz       369 Hz              ff_hot       schematic
path_low_pass                  4 to 7 kHz          4.35 kHz            ss_cold      schematic
path_noise_bandwidth           4.5 to 6.5 kHz      5.77 kHz            ff_hot       schematic
path_input_noise               at most 5 uV        3.83 uV             ff_hot       schematic
gain_supply                    at most 0.5 uA      0.39 uA             tt           schematic
gain_offset_mismatch           -2 to 2 mV          -1.01 mV            tt sample    schematic
threshold                      9 to 11 mV          10.67 mV            ff_hot       schematic
count_residue                  -5 to 5%            0.021%              ff_hot       schematic
decision_time (0.1 mV)         at most 20 us       9.02 us             ff_hot       schematic
comparator_supply              at most 100 nA      182 nA, unmet       ff_hot       schematic
comparator_vref_load           at most 100 nA      47 nA               ff_hot       schematic
loading_gain_high, _low        39 to 41 dB         39.66 dB            ff_hot       extracted channel
loading_upper_high, _low       5 to 12 kHz         6.05 kHz            ss_cold      extracted channel
connect_artefact               at most 3 uV        1.08 uV             ss_cold      extracted channel
precharge_residue_mismatch     at most 0.023 mV    82.9 mV, unmet      tt sample    schematic
mux_leakage                    at most 1 pA        0.17 pA             ff_hot       schematic
visit_disagreements            0                   0                   every corner transistors and RTL
logic_wrong_outputs, _unknown  0                   0                   RTL, gates   Icarus
flow slack, setup and hold     at least 0 ns       9.41 and 0.10 ns    slow, fast   OpenROAD
flow DRC, antenna, overflow    0                   0                                OpenROAD
flow_cell_area                 at most 20,000 um2  8,159 um2                        OpenROAD
estimate_error                 at most 25%         27.3%, unmet        0.5 x        seeded model
=============================  ==================  ==================  ===========  ==================

The estimator's rows come from its statistics bench, a seeded model of the
four-phase count (petalyn/estimator.py) fed the path's measured response at
tt, with both offsets at 2 mV, spikes of 100 uV peak at 3% occupancy and a
100 uV rms field potential under 100 Hz, over 240 visits at N = 4096 for
each floor.  Its bias and spread are listed below.

=========================  ============  ============  ============  ============
Floor / threshold          0.5           0.9           1.1           2.0
=========================  ============  ============  ============  ============
bias, offsets 2 mV (%)     19.8          8.1           6.3           3.1
spread, offsets 2 mV (%)   3.7           3.5           4.0           5.9
bias, offsets 3 mV (%)     30.7          11.9          8.6           3.9
spread, offsets 3 mV (%)   3.6           3.6           4.1           5.9
=========================  ============  ============  ============  ============

The row takes the largest bias plus twice the spread, which reads 27.3%
against 25% at half the threshold.  There the offsets' second-order
residue and the spikes each read about 9% high, and subtracting the
monitor's own noise enlarges both.  A channel at the threshold changed its
range in 1 of 1999 sweeps.  The plot below (doc/estimate_tt.png, written
by ``python3 -m petalyn.plots estimate tests/cases/monitor_path_tt.txt``,
which ``make plots`` runs) shows the estimate against the true floor over
120 visits a floor, with the same offsets, spikes and field.

.. image:: estimate_tt.png

11.5 Visit and sweep
~~~~~~~~~~~~~~~~~~~~

The visit bench runs one visit of channel 0 at transistor level: the mux,
the monitor, the gain stage, the comparator and channel 0 itself, with
range_ctrl through ngspice's d_cosim (Icarus), N = 64, pre_length 1 and the
N = 64 thresholds of tt.  Channel 0's electrodes carry a seeded floor of
22.6 uV (twice the threshold) and a 100 uV field potential, and the
monitor's input carries its own noise (3.25 uV in the band, from the band
bench), all from tests/cases/visit_*.pwl (``make floors``), since ngspice's
transient has no device noise.  The readout compares range_ctrl's count and
decision with the estimator's rule fed the same comparator decisions.

The table below gives the visit's figures at each corner from the CI
run.  One visit at N = 64 has a count with a standard deviation near 4,
and the same seeded input runs at every corner, so the counts lie on the
same side of the expected value, which comes from the path model of that
corner for a white floor of 22.6 uV alone.  The channel's excursion is
referred to its input and includes the floor and the field potential, so
it does not show the connect artefact, which the connect bench measures
alone.  The sign-off notes that the bench's operating point was reached
only through ngspice's transient fallback, so a node may start unsettled;
the visit's precharge and blank lie ahead of its samples.

=====================  ========  ========  ========
Figure                 tt        ss_cold   ff_hot
=====================  ========  ========  ========
count, range_ctrl      30        32        24
count, model           30        32        24
count, expected        22.6      22.7      21.7
decision               low       low       low
disagreements          0         0         0
excursion (uV)         169       150       159
=====================  ========  ========  ========

``make sweep`` runs sixteen visits on the same path at tt, each electrode
pair with a channel's 10.6 pF input capacitance in place of the channel,
with floors from 0.3 to 3 times the threshold.

Its readout prints each visit's count and bit and the sweep's
disagreements between range_ctrl and the estimator's rule.  The one run of
``make sweep`` (190 ms of simulated time, 88 minutes of CPU) read the
counts below.  Every range bit equals the rule's decision, but in 8 of the
16 visits the count read back from range_ctrl differs by one, in either
direction, from the count of dec xor tneg read from the waveforms half a
clock after each strobe falls, so the readout prints 8 disagreements.
Each visit has 64 strobes and dec does not move between a strobe's fall
and the next strobe; the cause was not traced, and the single-visit bench
agreed exactly at all three corners.

========================  ====  ====  ====  ====  ====  ====  ====  ====
Floor / threshold         0.3   0.5   0.7   0.8   0.9   0.95  1.0   1.05
========================  ====  ====  ====  ====  ====  ====  ====  ====
count, range_ctrl         20    11    15    15    12    16    15    15
count, waveforms          21    10    15    14    13    16    15    15
range bit (1 = high)      0     1     1     1     1     0     1     1
========================  ====  ====  ====  ====  ====  ====  ====  ====

========================  ====  ====  ====  ====  ====  ====  ====  ====
Floor / threshold         1.1   1.2   1.3   1.5   1.7   2.0   2.5   3.0
========================  ====  ====  ====  ====  ====  ====  ====  ====
count, range_ctrl         16    19    16    19    19    20    23    24
count, waveforms          17    18    17    19    19    21    23    24
range bit (1 = high)      0     0     0     0     0     0     0     0
========================  ====  ====  ====  ====  ====  ====  ====  ====

At N = 64 one count has a standard deviation near 4, so the bits near the
threshold follow chance, as the estimator's model predicts (its spread at
N = 64 is about 26%).  The first visit, at 0.3 times the threshold, reads
20 where the path model expects about 2, and sends its channel to the low
range.  It is the first visit after mon_en rises, as is the single-visit
bench's, which also reads high (30, 32 and 24 against about 22), so the
monitor's start-up may still be in the count; that was not checked.  The
floor files, delayed to each visit, repeat one seeded sequence for every
electrode.

11.6 Logic and flow
~~~~~~~~~~~~~~~~~~~

``make logic`` compares range_ctrl with a reference model written apart
from it (benches/logic/) on every clock of 30 scenarios in Icarus, as RTL
and as the flow's synthesised netlist on the kit's cell models: every
n_shift, equal and inverted threshold pairs, pre_length of 0, 1 and 255,
manual mode switched in a sweep, reset in a visit and in the idle
interval, power-up, and decision streams of all zeros, all ones, random
densities, band-limited noise and dec moving on the synchroniser's edge.
Both runs read 0 wrong and 0 unknown outputs over 359,892 clocks.  The gate
run starts every flop at 0, since the kit's flops start unknown.

``make flow`` takes range_ctrl through OpenROAD's flow on sky130hd at its
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5%
derate, and reads the routed block: setup slack 9.41 ns (slow), hold slack
0.10 ns (fast), no detailed-route DRC, antenna or global-route overflow,
8,159 um2 of cells (986 with taps).  The setup slack is set by the 10 ns
bound on cmp into its synchroniser; the register paths have microseconds.
Hold repair adds about 150 buffers, since every input's hold budget is 0.

11.7 Not met or not run
~~~~~~~~~~~~~~~~~~~~~~~

- Over 30 mismatch samples at tt the mux's precharge follower leaves up to
  82.9 mV across the monitor's inputs, against the 0.023 mV that the
  connect row allows, so the connect figure holds at nominal only
  (doc/failures.rst entry 45).
- The comparator draws 182 nA at ff_hot against 100 nA (entry 44).
- The estimate row reads 27.3% against 25% (section 11.4).
- The comparator's trip points over 30 mismatch samples run outside CI,
  as ``make comparator-mismatch``, for their 3.5 hours of CPU.  That run
  read a chopped offset of -0.23 to -0.11 mV, but a direct offset of
  -4.45 to +3.30 mV (sigma 1.55 mV) against about 2 mV, an estimate
  residue of up to 9.7% against 5%, and one sample that drew 7.2 uA.
- The connect bench runs in the high range alone.  In the low range no gmin
  factor reached the operating point at ss_cold.  The artefact of the
  disconnect at a visit's end and the charge on every pin as the mux's
  bias starts at a sweep's start are not run.

12. Verification summary
------------------------

Every configuration of the channel ends SIGNOFF PASS in the sign-off run,
and signoff/monitor.toml ends SIGNOFF OPEN with the rows of section 11.7
in signoff/pending.  Every locked
row and every project row of the channel is met with every block extracted,
including the two stretch rows, and each block's own configuration passes
DRC in both decks, LVS, extraction and its row (section 9).  The planted
faults are listed below.  A fault is a patch that the sign-off applies to a
copy, and each was caught in ``signoff run signoff/channel.toml``
(signoff/first_stage.toml for cin_unit_swap, signoff/antialias.toml for
antialias_pair, signoff/monitor.toml for lower_tail_sign and
no_precharge).  A fault in a drawn block patches its schematic and its
layout script alike, so that the block still matches and the channel's
extracted netlist carries the fault.

=================  ========================================  ==========================================
Fault              Patch                                     Caught by
=================  ========================================  ==========================================
segment_gates      tests/faults/segment_gates.patch          upper_corner_spread, 257 to 303%
replica_current    tests/faults/replica_current.patch        pseudo_resistance_n, 0.61 to 4.09 GOhm
cin_unit_swap      tests/faults/cin_unit_swap.patch          LVS of first_stage
model_noise        tests/faults/model_noise.patch            model_noise_high, 92 to 108%
detector_side      tests/faults/detector_side.patch          tone_false_triggers_high, 1 pulse
sink_cascode       tests/faults/sink_cascode.patch           psrr_high_mismatch, 69.2 dB at ss_cold
antialias_pair     tests/faults/antialias_pair.patch         LVS of antialias
lower_tail_sign    tests/faults/lower_tail_sign.patch        logic_wrong_outputs, 326036
no_precharge       tests/faults/no_precharge.patch           connect_artefact, 3850 to 4858 uV
=================  ========================================  ==========================================

The replica fault runs the replica at 100 times its current.  The fault
figures are from ``signoff run signoff/channel.toml --only faults``.  The replica
loop then saturates at tt and ss_cold, so the elements become far more
conductive, though less than 100 times, and gain_high is still met at
ss_cold.  The fault is therefore aimed at the pseudo-resistance row, which
it misses at every corner.  The model fault gives the high range the low
range's noise density, about twice the transistors' figure.  The
sink_cascode fault puts the bias's sink cascode gate back on vref, which
lets the supply reach the sink units' drains; the nominal PSRR stays met,
so it is aimed at the mismatch row, which it misses by 5.8 dB against a
margin of 2.3 dB.

The lower_tail_sign fault makes range_ctrl read every sample through dec
xor swap, so the two lower phases count the wrong side of their
threshold.  The no_precharge fault leaves the mux's precharge switch on an
open node, so conn shares the whole offset with channel k's pins.

signoff/pending holds the monitor rows of section 11.7, the 16-channel
array, which is not built, and ci_cpu: the CI run took 261.8 minutes of
CPU with the monitor path added, over the 150 minutes that a 2-core
machine allows.  The items below are also known
and carry no row.

- The model carries the size but not the phase of the transistors' second
  harmonic, and its THD above about 3 mV peak has no transistor run to
  check it (section 10.3).
- The NEF stretch row is met with little margin (3.46 at ss_cold).
