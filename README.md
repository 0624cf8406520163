# Petalyn

Petalyn is a two-range neural recording channel for SKY130 (sky130A, 1.8 V devices), designed at transistor level in hand-written SPICE. A capacitively coupled first stage gives 40 dB over the spike band, a gm-C antialias stage and a source follower drive the sampling capacitor of the channel's ADC, and one range pin scales the first stage's bias current and its MIM load capacitance together by 4. The upper corner therefore stays put while the high range buys lower noise with more current. A shared monitor path, for the 16-channel array, measures each electrode's noise floor and sets that channel's range bit. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 inp --[Cin]--+---------------+
              | first_stage   |-- out1 --> antialias --> buffer --> out --> ADC
 inn --[Cin]--+ (input_network|              |
              |  + ota, C_L)  |              v
 vref ------->+---------------+          detector (window on out1)
                 ^   ^   ^                   | trigger
 iref --> bias --+---+---|-------------------+----+------------+
 range, en, blank --> settle ---+ (settle, settle_b)
```

The monitor path is shared by the channels of the array. range_ctrl visits one channel at a time, counts the comparator's decisions over N samples and writes that channel's range bit.

```
 inp_k, inn_k --> mux --> monitor --> gain --> comparator --> range_ctrl --> range[15:0]
 (16 pairs)        ^     (Cin 2.65 pF,  (20 dB,    (T = vref/92,     |
                   |      own bias and   300 Hz to  four phases)      |
                   |      settle)        5 kHz)                       |
                   +---- sel, pre, conn, blank, strobe, swap, tneg ---+
```

## Results

The figures below are the worst over tt, ss_cold and ff_hot (and over 30 mismatch samples at each corner where the row has them), from `signoff run signoff/channel.toml`, the command that `.ci/run` runs on each configuration. Every block of the channel is its extracted layout (capacitance only) in every row marked extracted, and only the wires between blocks are estimates; a row marked schematic holds a schematic part of the first stage in its own testbench. Supply current is judged at tt, as the specification states it. The datasheet gives the full ranges.

| row | limit | worst | where | source |
|---|---|---|---|---|
| mid-band gain, high range | 39 to 41 dB | 39.63 dB | ff_hot, sample 12 | extracted |
| mid-band gain, low range | 39 to 41 dB | 39.64 dB | ff_hot, sample 24 | extracted |
| input noise 300 Hz to 5 kHz, high range | at most 5 uV rms | 3.00 uV rms | ff_hot | extracted |
| input noise 300 Hz to 5 kHz, low range | at most 10 uV rms | 6.31 uV rms | ff_hot | extracted |
| upper corner, high and low range | 5 to 12 kHz | 6.58 and 6.55 kHz | ss_cold | extracted |
| upper corner spread | at most 15% | 2.87% (4.29% with mismatch) | ff_hot (ff_hot, sample 27) | extracted |
| CMRR at 1 kHz, high and low range | at least 50 dB | 73.9 and 73.7 dB | tt, samples 2 and 10 | extracted |
| PSRR at 1 kHz, high and low range | at least 75 dB | 79.9 and 79.3 dB (77.3 and 76.7 with mismatch at every corner) | ss_cold (ss_cold sample 19, ff_hot sample 27) | extracted |
| supply current, high and low range | at most 15 and 6 uA | 6.96 and 2.61 uA | tt | extracted |
| phase margin, first stage high and low, antialias | at least 60 deg | 118.3, 106.2, 85.5 deg | ff_hot | extracted |
| phase margin with settle high, high and low range | at least 60 deg | 65.5, 78.6 deg | ss_cold | extracted |
| phase margin, pseudo-resistor replica loop | at least 45 deg | 67.2 deg | ff_hot | extracted |
| replica loop gain at 1 mHz, rep_e at rest | at least 10, 0.1 to 1.5 V | 393 and 0.44 V | ss_cold, ff_hot | extracted |
| settling after enable, high and low range | at most 5 ms | 0.64, 0.68 ms | ss_cold | extracted |
| spike gain through the channel, high and low range | 38 to 41 dB | 39.66 to 39.75 dB over all corners | all corners | extracted |
| THD at 1 mV peak, 200 Hz and 1 kHz | at most 1% | 0.26% and 0.11% | ss_cold, ff_hot | extracted |
| shift of out1 at 1 mV peak, 200 Hz and 1 kHz | at most 10 mV | 1.99 and 4.58 mV | tt, ff_hot | extracted |
| recovery after a +/-10 or +/-100 mV or 100 mV common-mode step, to settle's fall and out back within 10 mV | at most 2 ms | 1.23 ms (low range) | ss_cold | extracted |
| recovery after blank falls, 100 mV artefact | at most 1 ms | 0.67 ms (low range) | ss_cold | extracted |
| settle pulses during a 3 mV tone and during the spike run | none | 0 | all corners | extracted |
| detector window margin to linear swing and rails | at least 0 V | 0.111 V | ss_cold | extracted |
| detector current | at most 100 nA | 30.6 nA | tt | extracted |
| vref current while settle is high | at most 100 nA | 1.29 nA | ss_cold | extracted |
| least saturation margin over the OTA | at least 0 V | 35 mV | ss_cold | schematic OTA, extracted bias |
| least folded branch, share of a sink unit | at least 0.5 | 0.59 | ss_cold, sample 12 | schematic OTA, extracted bias |
| pseudo-resistance a side | 20 to 200 GOhm | 43.8 GOhm | ff_hot | schematic input network, extracted bias |
| NEF, high range (stretch) | at most 3.5 | 3.46 | ss_cold | extracted |
| lower corner (stretch) | under 100 Hz | 26.6 Hz | ff_hot | extracted |
| model noise against the transistors, high and low range | at most 15% | 2.03% and 1.06% | ss_cold | Verilog-A model against the extracted channel |

`signoff run signoff/channel.toml` ends SIGNOFF PASS (74 of 74 rows, and its five planted faults are each caught; datasheet section 12). The overload detector, blank pin, their rows and the channel's dead time after an overload are described in datasheet section 3.2.

The monitor path's rows are the project's own, in signoff/monitor.toml (kind models: the new cells are schematic and the channel's blocks their extracted layouts). The figures below are from its run, worst over tt, ss_cold and ff_hot; the logic and the estimator's model have no corners. Three rows are unmet and stand in signoff/pending, so that configuration ends SIGNOFF OPEN.

| row | limit | worst | where | source |
|---|---|---|---|---|
| path gain, electrode to the comparator | 59.5 to 61.5 dB | 60.07 dB | ff_hot | schematic |
| path high-pass and low-pass corners | 200 to 450 Hz, 4 to 7 kHz | 369 Hz, 4.35 kHz | ff_hot, ss_cold | schematic |
| path noise bandwidth | 4.5 to 6.5 kHz | 5.77 kHz | ff_hot | schematic |
| path input noise, 300 Hz to 5 kHz | at most 5 uV rms | 3.83 uV rms | ff_hot | schematic |
| channel k's gain and upper corner with the monitor attached | 39 to 41 dB, 5 to 12 kHz | 39.66 dB, 6.05 kHz | ff_hot, ss_cold | schematic monitor and mux, extracted channel |
| connect artefact, +/-50 mV offsets, high range | at most 3 uV | 1.08 uV | ss_cold | schematic monitor and mux, extracted channel |
| precharge residue over 30 mismatch samples | at most 0.023 mV | 82.9 mV (unmet) | tt | schematic |
| mux leakage into an idle pin | at most 1 pA | 0.17 pA | ff_hot | schematic |
| comparator mean current at 8.192 kS/s | at most 100 nA | 182 nA (unmet) | ff_hot | schematic |
| visit at N = 64: range_ctrl against the estimator's rule | 0 disagreements | 0 | every corner | transistors and RTL through d_cosim |
| range_ctrl against its reference model, RTL and gates | 0 wrong, 0 unknown | 0, 0 | | Icarus |
| range_ctrl routed on sky130hd: setup, hold slack | at least 0 ns | 9.41, 0.10 ns | slow, fast | OpenROAD |
| floor estimate, bias plus two sigma, 0.5 to 2 times the threshold | at most 25% | 27.3% (unmet) | half the threshold | seeded model |

The path's band rows are measured with no channel on the electrode pair. With channel k's inputs on the same pins, as in the array, the low-pass corner and the noise bandwidth are lower and miss their rows at ss_cold, and the count thresholds of datasheet section 11.1 do not allow for it.

The comparator's 30 mismatch samples take 3.5 hours of CPU and run outside CI (`make comparator-mismatch`). That run misses the comparator's direct offset and residue limits and found one sample drawing 7.2 uA; it stands in signoff/pending with the figures (datasheet section 11.7). `make sweep`, sixteen transistor-level visits at tt, read every range bit as the estimator's rule but 8 counts off by one against the waveforms, and a high count on its first visit; both stand in signoff/pending as monitor_sweep (datasheet section 11.5).

## Layout

Every block is drawn in Magic by its own script in layout/ from the kit's device generators, and the scripts share the drawing procedures of layout/draw.tcl. In each block the devices stand in rows either side of a routing channel of metal 2 tracks, with the matched devices in common-centroid or interdigitated groups between dummies (datasheet section 9). Each block has its own configuration, signoff/BLOCK.toml, with DRC in both decks, LVS, extraction and one row on the block alone from a bench of its own; each ends SIGNOFF PASS in the CI run. The figures below are from those runs, on the extracted layout, and the sizes from the GDS that `make layout` writes. The pictures are [doc/first_stage_layout.png](doc/first_stage_layout.png) and [doc/blocks_layout.png](doc/blocks_layout.png).

| block | size | wiring | own row | tt / ss_cold / ff_hot |
|---|---|---|---|---|
| first_stage | 561.3 x 191.9 um, 107,652 um2 | 4,052 fF | core gain, high range, 39 to 41 dB | 39.93 to 39.95 dB |
| antialias | 156.0 x 72.1 um, 11,244 um2 | 883 fF | corner alone, 25 to 70 kHz | 38.8 / 36.4 / 40.5 kHz |
| buffer | 90.7 x 23.8 um, 2,162 um2 | 268 fF | gain into the ADC sampler, 0.95 to 1 | 0.976 / 0.977 / 0.975 |
| bias | 358.1 x 84.9 um, 30,402 um2 | 2,024 fF | high-to-low tail current ratio, 3.8 to 4.2 | 3.978 / 3.972 / 3.980 |
| settle | 145.4 x 70.7 um, 10,278 um2 | 735 fF | settle pulse after en, 0.4 to 0.65 ms | 0.558 / 0.596 / 0.524 ms |
| detector | 195.3 x 49.5 um, 9,658 um2 | 592 fF | window edge error against vdd/4, at most 40 mV | 5.4 / 7.5 / 7.0 mV |

signoff/antialias.toml carries the planted fault antialias_pair (one unit of the input pair wired to the other input in its script), which its LVS catches, and signoff/first_stage.toml carries cin_unit_swap.

## Model

model/channel.va is a continuous-time Verilog-A model of the enabled channel, compiled by OpenVAF. It carries the gain, the lower corner through saturating pseudo-resistors, two upper poles, a weak second harmonic, the output swing as a soft limit, and white and 1/f input noise for each range. The `model` bench of signoff/channel.toml fits every parameter at each corner from its own runs of the channel with every block extracted, then integrates the model's noise from 300 Hz to 5 kHz against the transistors'. `make thd` runs THD against amplitude on the model at each corner, beside the transistors at 0.3, 1, 3 and 10 mV peak. At 1 mV peak the model is within 25% of the transistor THD rows at 200 Hz (where its distortion is fitted) and at 1 kHz (where it is not). It reads three to five times low at 3 mV and 1 kHz in the high range, where the transistors' out1 has shifted (datasheet section 10).

## Use

The sign-off command `signoff` is a tool that this project needs. It is installed on the design machine and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

```
make             # spike run of the whole channel at tt, figures and doc/spike_tt.png
make check       # pytest on the measurements and the model, the layout, then signoff run on each configuration
make layout      # build/layout/BLOCK.gds for every block from layout/BLOCK.tcl
make layout-png  # doc/first_stage_layout.png and doc/blocks_layout.png, with PLOT_PYTHON (default $PYTHON_EXE) a Python with klayout
make crossings   # block testbenches at four corner crossings, outside CI (datasheet section 8)
make model       # build/model/channel.osdi from model/channel.va
make plots       # doc/gain_tt.png, doc/noise_tt.png and doc/range_tt.png from tt runs
make thd         # THD against amplitude, model and transistors, at each corner: doc/thd.png and datasheet section 10
make logic       # range_ctrl against its reference model in Icarus, RTL and synthesised gates
make flow        # range_ctrl through OpenROAD's flow on sky130hd, slack, DRC and area
make path-files  # tests/cases/monitor_path_*.txt from the band and comparator benches at each corner
make sweep       # sixteen transistor-level visits of the monitor path at tt (datasheet section 11.5)
make comparator-mismatch  # the comparator's trip points over 30 mismatch samples at tt
make characteristics  # datasheet section 4 from the last make check
```

Both commands first build the pinned Python environment in build/venv from requirements.txt (once, and again when that file changes) and put it first on the PATH, so the post scripts of the signoff runs use it too. They need python3 with venv, ngspice 45 with d_cosim's Icarus library, OpenVAF, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff` on the PATH, and the kit under `$PDK_ROOT`. `.ci/run` installs make and python3-venv with apt-get where they are missing, runs `make check` and then `make`, prints signoff/pending and ends with its wall time and its user and system CPU time, read from bash's `times`. `make` plots from the sign-off's tt spike run when that run is newer than every file it reads, and runs the spike bench otherwise. On a clean clone of f7c7485 with an empty HOME, `.ci/run` took 69 min 6 s on 8 cores, with two other simulations running beside it, and printed 261.8 minutes of CPU (257.3 user plus 4.5 system) with the monitor configuration added. That is over the 150 minutes that a 2-core machine allows, and it stands in signoff/pending as ci_cpu. Before the monitor path the same command took 34 min 1 s and 165.4 minutes, of which the spike bench took about 40 (it now runs on KLU, a fifth faster) and the sink_cascode fault's 90 psrr runs about 29; the monitor's visit bench takes about 10 minutes of CPU a corner. `make crossings` runs its benches in parallel, one run a core.
