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
set by a capacitor ratio.  Series pMOS pseudo-resistors across the feedback
capacitors set the lower corner.  The range pin scales every first-stage
current and the OTA's load capacitance by 4 together, which keeps gm/C_L and
the upper corner fixed while the high range halves the input noise.  A settle
timer shorts the feedback for about 0.5 ms after enable and after each range
change, so the OTA's offset is stored at unity gain.

2. Ports
--------

The channel's pins are listed in the table below.

=========  =========  =====================================================
Port       Direction  Function
=========  =========  =====================================================
inp, inn   input      electrode pins, each behind 800 kOhm in the testbenches
range      input      1 selects the high range (low noise), 0 the low range
en         input      1 enables the channel; 0 turns every bias current off
iref       input      1.0 uA reference current, sunk from its own source
vref       input      mid-supply reference, vdd/2 through 10 kOhm
out        output     drives the 1 pF ADC sampling capacitor
vdd, vss   supply     1.7 to 1.9 V
=========  =========  =====================================================

The blocks and their estimated wire loads are wired once, in the subcircuit
channel_open of cells/channel.spice.  It brings out the first stage's supply,
the feedback pins (fb) of first_stage and of the antialias stage, and the
settle lines between the timer and the first stage.  The channel subcircuit
ties each of these back, while the noise testbench reads the first stage's
own supply current and the stability testbench opens the two loops and holds
settle in either state.

3. Blocks
---------

Each block is one subcircuit in cells/, described below.

=============  ==============================================================
Block          Contents
=============  ==============================================================
input_network  Cin 106 units of 100 fF a side, Cf one unit, two 0.42/1 um
               pMOS pseudo-resistors a side, settle switches, pr_gate pulled
               low while settle is high
ota            lvt pMOS pair 400/1 um, tail 4 uA (high) or 1 uA (low), sinks
               of six 8/4 um units on 100 kOhm, lvt cascodes, self-biased
               lvt pMOS mirror, four 1 pF load segments, three switched by
               range or settle
first_stage    input_network and ota, the core that will be drawn
antialias      lvt pMOS five-transistor follower-integrator, 0.1 uA tail,
               3.6 pF load, corner near 40 kHz
buffer         lvt pMOS source follower, well on its source, 0.5 uA
bias           1 uA diode of eight units, range-switched mirror units,
               nanoampere divider, pseudo-resistor replica at 100 pA
settle         10 nA into 4.6 pF with a Schmitt trigger, range-edge detector
               with a current-starved delay of at least 3 us
=============  ==============================================================

4. Electrical characteristics
-----------------------------

All figures below are from ``signoff run signoff/channel.toml`` on the
schematic, with estimated wire and plate capacitances, over tt (1.8 V, 27 C),
ss_cold (ss, 1.7 V, 0 C, res and cap high) and ff_hot (ff, 1.9 V, 70 C, res
and cap low).  Gain and CMRR include 30 fixed-seed mismatch samples at each
corner.  No figure is from the extracted layout or from the model yet.

=====================================  =============  =====================
Parameter                              Limit          Schematic, min to max
=====================================  =============  =====================
Gain at 1 kHz, high range              39 to 41 dB    39.54 to 39.92 dB
Gain at 1 kHz, low range               39 to 41 dB    39.66 to 40.02 dB
Input noise, 300 Hz to 5 kHz, high     5 uV rms       2.54 to 2.91 uV rms
Input noise, 300 Hz to 5 kHz, low      10 uV rms      4.80 to 5.93 uV rms
NEF, high range (stretch)              3.5            3.72 to 3.99
Upper corner, high range               5 to 12 kHz    7.34 to 9.07 kHz
Upper corner, low range                5 to 12 kHz    7.73 to 9.76 kHz
Upper corner spread                    15%            4.9 to 7.6%
Lower corner, both ranges (stretch)    100 Hz         15 to 58 Hz
CMRR at 1 kHz, high range              50 dB          67.0 to 92.9 dB
CMRR at 1 kHz, low range               50 dB          66.8 to 91.9 dB
Supply current at tt, high range       15 uA          8.25 uA
Supply current at tt, low range        6 uA           2.89 uA
Phase margin, first stage, high        60 deg         122.9 to 132.0 deg
Phase margin, first stage, low         60 deg         111.1 to 118.6 deg
Phase margin, settle high, high range  60 deg         64.6 to 73.0 deg
Phase margin, settle high, low range   60 deg         81.5 to 85.0 deg
Phase margin, antialias follower       60 deg         86.0 to 86.5 deg
Settling after enable                  5 ms           0.41 to 0.58 ms
Settling after a range edge            5 ms           0.41 to 0.56 ms
Spike gain through the channel         38 to 41 dB    39.78 to 39.98 dB
THD, 1 mV peak at 200 Hz               1%             1.20 to 4.49%, unmet
THD, 1 mV peak at 1 kHz                1%             0.18 to 0.79%
Shift of out1, 1 mV peak at 200 Hz     10 mV          46.3 to 55.5 mV, unmet
=====================================  =============  =====================

CMRR is the ratio of the output at 1 kHz under a 1 V differential drive to
the output under a 1 V common-mode drive, both applied through the electrode
models.  The enable figure runs from the rise of en to the later of two
times: the end of the settle pulse and the last entry of out into a 10 mV
band about its final mean.  The CMRR, enable and linearity rows come from
``signoff sim signoff/channel.toml`` of their testbench at each of the three
corners, run after those testbenches took their present form.

The linearity testbench enables the channel at 0 and applies a 1 mV peak
differential sine through the electrode models from 2 ms, at 200 Hz and at
1 kHz in each range, for 120 ms in all.  THD counts harmonics 2 to 5 against
the fundamental at out over the last whole periods within 50 ms.  The shift
is the mean of out1 over the same window at 200 Hz less its mean from 1.5 to
2 ms, and the row bounds its magnitude.  Both ranges read within 0.1% of THD
and 1.3 mV of shift of each other at every corner, and out1 always moves
down, because the feedback pseudo-resistor conducts freely only while out1
rises.  The step testbench applies a 10 mV differential step at 2 ms in the
high range and gives the time until out1 is back within 10 mV of its value
before the step.  At tt it reads 6.5 ms for a rising step, and a falling
step does not recover within its 48 ms run.  It has no row.

The NEF counts the first stage's whole supply current (6.6 uA at tt in the
high range, including its local bias diodes), so it reads above the stretch
bar.  The model's noise agreement has no figure because the model is not
built.

5. Noise contributions
----------------------

The noise testbench splits ngspice's per-device output noise, integrated from
300 Hz to 5 kHz, into groups.  The shares at tt are listed below.

=================  ==========  =========
Group              High range  Low range
=================  ==========  =========
input pair         62%         37%
sinks and R        24%         53%
pMOS mirror        11%         9%
pseudo-resistors   0.4%        0.1%
later stages       2.5%        0.5%
=================  ==========  =========

6. Typical waveforms
--------------------

The plot below is from ``make`` (the spike testbench at tt, schematic).  It
shows one spike of each range against the input scaled by 100, as sampled by
the ADC at 20 kS/s, and the settle pulse across the range edge at 24 ms.

.. image:: spike_tt.png

7. Work not yet done
--------------------

The first stage is not drawn, so no figure comes from an extracted netlist.
The Verilog-A model, its THD run and the planted faults are not built.  The
THD and out1 shift rows at 200 Hz fail until the pseudo-resistors conduct
alike in both directions.  Each of these stands in signoff/pending.
