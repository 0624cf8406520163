# Petalyn

Petalyn is a two-range neural recording channel for SKY130 (sky130A, 1.8 V devices), designed at transistor level in hand-written SPICE. A capacitively coupled first stage gives 40 dB over the spike band, a gm-C antialias stage and a source follower drive the sampling capacitor of the channel's ADC, and one range pin scales the first stage's bias current and its MIM load capacitance together by 4. The upper corner therefore stays put while the high range buys lower noise with more current. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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

## Results

The figures below are the worst over tt, ss_cold and ff_hot (and over 30 mismatch samples at each corner where the row has them), from `signoff run signoff/channel.toml`, the command that `.ci/run` runs on each configuration. The first stage is its extracted layout in every row and the other blocks are schematics, except where the source column says otherwise. Supply current is judged at tt, as the specification states it. The datasheet gives the full ranges.

| row | limit | worst | where | source |
|---|---|---|---|---|
| mid-band gain, high range | 39 to 41 dB | 39.64 dB | ff_hot, sample 30 | extracted first stage |
| mid-band gain, low range | 39 to 41 dB | 39.63 dB | ff_hot, sample 26 | extracted first stage |
| input noise 300 Hz to 5 kHz, high range | at most 5 uV rms | 3.00 uV rms | ff_hot | extracted first stage |
| input noise 300 Hz to 5 kHz, low range | at most 10 uV rms | 6.31 uV rms | ff_hot | extracted first stage |
| upper corner, high and low range | 5 to 12 kHz | 6.60 and 6.60 kHz | ss_cold | extracted first stage |
| upper corner spread | at most 15% | 2.38% (3.67% with mismatch) | ff_hot (ff_hot, sample 21) | extracted first stage |
| CMRR at 1 kHz, high and low range | at least 50 dB | 67.6 and 66.5 dB | ff_hot, sample 2 | extracted first stage |
| PSRR at 1 kHz, high and low range | at least 75 dB | 79.9 and 79.3 dB (76.9 and 76.9 with mismatch at every corner) | ss_cold (ss_cold, sample 21) | extracted first stage |
| supply current, high and low range | at most 15 and 6 uA | 6.96 and 2.61 uA | tt | extracted first stage |
| phase margin, first stage high and low, antialias | at least 60 deg | 119.3, 108.3, 86.1 deg | ff_hot | extracted first stage |
| phase margin with settle high, high and low range | at least 60 deg | 65.4, 78.5 deg | ss_cold, tt | extracted first stage |
| phase margin, pseudo-resistor replica loop | at least 45 deg | 77.3 deg | ff_hot | extracted first stage |
| replica loop gain at 1 mHz, rep_e at rest | at least 10, 0.1 to 1.5 V | 160 and 0.48 V at the crossings (datasheet section 8) | ff_cold_low, ss_hot_low | extracted first stage |
| settling after enable, high and low range | at most 5 ms | 0.66, 0.70 ms | ss_cold | extracted first stage |
| spike gain through the channel, high and low range | 38 to 41 dB | 39.66 to 39.75 dB over all corners | all corners | extracted first stage |
| THD at 1 mV peak, 200 Hz and 1 kHz | at most 1% | 0.27% and 0.12% | ff_hot | extracted first stage |
| shift of out1 at 1 mV peak, 200 Hz and 1 kHz | at most 10 mV | 2.01 and 5.90 mV | ss_cold | extracted first stage |
| recovery after a +/-10 or +/-100 mV or 100 mV common-mode step, to settle's fall and out back within 10 mV | at most 2 ms | 1.25 ms (low range) | ss_cold | extracted first stage |
| recovery after blank falls, 100 mV artefact | at most 1 ms | 0.68 ms (low range) | ss_cold | extracted first stage |
| settle pulses during a 3 mV tone and during the spike run | none | 0 | all corners | extracted first stage |
| detector window margin to linear swing and rails | at least 0 V | 0.107 V | ss_cold | extracted first stage |
| detector current | at most 100 nA | 30.6 nA | tt | schematic detector |
| vref current while settle is high | at most 100 nA | 1.28 nA | ss_cold | extracted first stage |
| least saturation margin over the OTA | at least 0 V | 35 mV | ss_cold | schematic operating point |
| least folded branch, share of a sink unit | at least 0.5 | 0.53 | ss_cold, sample 3 | schematic operating point |
| pseudo-resistance a side | 20 to 200 GOhm | 43.9 GOhm | ff_hot | schematic input network |
| NEF, high range (stretch) | at most 3.5 | 3.46 | ss_cold | extracted first stage |
| lower corner (stretch) | under 100 Hz | 35.3 Hz | ff_hot | extracted first stage |
| model noise against the transistors, high and low range | at most 15% | 2.24% and 1.10% | ss_cold | Verilog-A model against the extracted channel |

`signoff run signoff/channel.toml` ends SIGNOFF PASS (74 of 74 rows, and its five planted faults are each caught; datasheet section 11). The overload detector, blank pin, their rows and the channel's dead time after an overload are described in datasheet section 3.2. `signoff run signoff/first_stage.toml` ends SIGNOFF PASS on the redrawn first stage (DRC, LVS, extraction, the core bench, and its planted fault cin_unit_swap caught). signoff/pending lists the two parts of the specification's later work that are not built (the shared monitor channel and the 16-channel array) and cmrr_margin: CMRR's worst sample reads 66.5 dB, above the specification's 50 dB but below the 70 dB it read before the pseudo-resistor wells were driven from their followers (doc/failures.rst entry 34).

## Layout

The first stage (input network and OTA) is drawn in Magic by layout/first_stage.tcl from the kit's device generators, and every channel bench runs on its extracted netlist. Its devices stand in two rows either side of one routing channel. The input pair is interdigitated in two-finger units with a dummy at each end, the tail units and the sink units are placed about a common centroid with the tail cascodes beside them, the pMOS mirror pair stands in one well between dummies, and the pseudo-resistors and settle switches are mirrored about the pair. The input and feedback capacitors form one common-centroid array of 6.92 um units inside a ring of dummy units, with its right half mirrored so that in_p and in_n see the same coupling, and the four load segments stand in a second array at the far end of the channel. The picture is [doc/first_stage_layout.png](doc/first_stage_layout.png).

The figures below come from `signoff run signoff/first_stage.toml` in the same CI run (DRC in both decks, LVS, extraction and the core bench at tt, ss_cold and ff_hot), which ends SIGNOFF PASS, and from the GDS that `make layout` writes.

| figure | value |
|---|---|
| cell size (GDS bounding box) | 561.3 x 191.8 um, 107,652 um2 |
| extracted wiring capacitance | 4,052 fF |
| gain of the core alone at 1 kHz, high range | 39.93 to 39.95 dB |

## Model

model/channel.va is a continuous-time Verilog-A model of the enabled channel, compiled by OpenVAF. It carries the gain, the lower corner through saturating pseudo-resistors, two upper poles, a weak second harmonic, the output swing as a soft limit, and white and 1/f input noise for each range. The `model` bench of signoff/channel.toml fits every parameter at each corner from its own runs of the channel with the extracted first stage, then integrates the model's noise from 300 Hz to 5 kHz against the transistors'. `make thd` runs THD against amplitude on the model at each corner, beside the transistors at 0.3, 1, 3 and 10 mV peak. At 1 mV peak the model is within 25% of the transistor THD rows at 200 Hz (where its distortion is fitted) and at 1 kHz (where it is not). It reads three to five times low at 3 mV and 1 kHz in the high range, where the transistors' out1 has shifted (datasheet section 10).

## Use

The sign-off command `signoff` is a tool that this project needs. It is installed on the design machine and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

```
make             # spike run of the whole channel at tt, figures and doc/spike_tt.png
make check       # pytest on the measurements and the model, the layout, then signoff run on each configuration
make layout      # build/layout/first_stage.gds from layout/first_stage.tcl
make layout-png  # doc/first_stage_layout.png, with PLOT_PYTHON (default $PYTHON_EXE) a Python with klayout
make crossings   # block testbenches at four corner crossings, outside CI (datasheet section 8)
make model       # build/model/channel.osdi from model/channel.va
make plots       # doc/gain_tt.png, doc/noise_tt.png and doc/range_tt.png from tt runs
make thd         # THD against amplitude, model and transistors, at each corner: doc/thd.png and datasheet section 10
make characteristics  # datasheet section 4 from the last make check
```

Both commands first build the pinned Python environment in build/venv from requirements.txt (once, and again when that file changes) and put it first on the PATH, so the post scripts of the signoff runs use it too. They need python3 with venv, ngspice 45, OpenVAF, Magic, netgen and `signoff` on the PATH, and the kit under `$PDK_ROOT`. `.ci/run` installs make and python3-venv with apt-get where they are missing, runs `make check` and then `make`, prints signoff/pending and ends with its wall time and its user and system CPU time, read from bash's `times`. `make` plots from the sign-off's tt spike run when that run is newer than every file it reads, and runs the spike bench otherwise. On a clean clone with an empty HOME, `.ci/run` took 23 min 52 s on 8 cores and printed 111.3 minutes of CPU (109.0 user plus 2.3 system), under the 150 minutes that a 2-core machine allows; an earlier clean-clone run of the same circuits and benches took 21 min 26 s and 97.6 minutes. `make crossings` runs its benches in parallel, one run a core.
