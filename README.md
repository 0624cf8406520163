# Petalyn

Petalyn is a two-range neural recording channel for SKY130 (sky130A, 1.8 V devices), designed at transistor level in hand-written SPICE. A capacitively coupled first stage gives 40 dB over the spike band, a gm-C antialias stage and a source follower drive the sampling capacitor of the channel's ADC, and one range pin scales the first stage's bias current and its MIM load capacitance together by 4. The upper corner therefore stays put while the high range buys lower noise with more current. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 inp --[Cin]--+---------------+
              | first_stage   |-- out1 --> antialias --> buffer --> out --> ADC
 inn --[Cin]--+ (input_network|
              |  + ota, C_L)  |
 vref ------->+---------------+
                 ^   ^   ^
 iref --> bias --+---+---|----------------------+------------+
 range, en --> settle ---+ (settle, settle_b)
```

## Results

The figures below come from `signoff run signoff/channel.toml` on the schematic (no block is drawn yet), with the worst value over tt, ss_cold and ff_hot and, for gain and CMRR, over 30 mismatch samples at each corner. Supply current is judged at tt, as the specification states it.

| row | limit | worst (schematic) | where |
|---|---|---|---|
| mid-band gain, high range | 39 to 41 dB | 39.54 dB (range 39.54 to 39.92) | ss_cold, sample 29 |
| mid-band gain, low range | 39 to 41 dB | 39.66 dB (range 39.66 to 40.02) | ff_hot, sample 29 |
| input noise 300 Hz to 5 kHz, high range | at most 5 uV rms | 2.91 uV rms | ff_hot |
| input noise 300 Hz to 5 kHz, low range | at most 10 uV rms | 5.93 uV rms | ff_hot |
| upper corner, high range | 5 to 12 kHz | 7.34 kHz | ss_cold |
| upper corner, low range | 5 to 12 kHz | 9.76 kHz | ff_hot |
| upper corner spread | at most 15% | 7.6% | ff_hot |
| CMRR at 1 kHz, high and low range | at least 50 dB | 67.0 and 66.8 dB | ff_hot, sample 9 |
| supply current, high range | at most 15 uA | 8.25 uA | tt |
| supply current, low range | at most 6 uA | 2.89 uA | tt |
| phase margin, first stage high and low, antialias | at least 60 deg | 122.9, 111.1, 86.0 deg | ff_hot |
| settling after enable, high and low range | at most 5 ms | 0.58, 0.58 ms | ss_cold |
| spike gain through the channel, high and low range | 38 to 41 dB | 39.78 to 39.98 dB | all corners |
| THD at 1 mV peak, 200 Hz, high and low range | at most 1% | 4.49, 4.47%, unmet | ff_hot |
| THD at 1 mV peak, 1 kHz, high and low range | at most 1% | 0.79, 0.78% | ff_hot |
| shift of out1 at 1 mV peak, 200 Hz, high and low range | at most 10 mV | 54.5, 55.5 mV, unmet | ss_cold |
| NEF, high range (stretch) | at most 3.5 | 3.99, unmet | ss_cold |
| lower corner (stretch) | under 100 Hz | 58 Hz | ff_hot |
| model noise agreement | at most 15% | not built | |

The CMRR, enable, THD and out1 shift rows come from `signoff sim signoff/channel.toml BENCH --corner CORNER` of their bench at each corner, run after those benches took their present form. Gain, noise and CMRR are to be judged on the extracted first stage; the figures in this table were made before it was drawn and are schematic figures. Everything that is not met or not built stands in [signoff/pending](signoff/pending).

## Layout

The first stage (input network and OTA) is drawn in Magic by layout/first_stage.tcl from the kit's device generators, and every channel bench runs on its extracted netlist. Its devices stand in two rows either side of one routing channel. The input pair is interdigitated in two-finger units with a dummy at each end, the tail units and the sink units are placed about a common centroid, the pMOS mirror pair stands in one well between dummies, and the pseudo-resistors and settle switches are mirrored about the pair. The input and feedback capacitors form one common-centroid array of 6.92 um units inside a ring of dummy units, with its right half mirrored so that in_p and in_n see the same coupling, and the four load segments stand in a second array at the far end of the channel. The picture is [doc/first_stage_layout.png](doc/first_stage_layout.png).

The figures below come from `signoff run signoff/first_stage.toml` (DRC in both decks, LVS, extraction and the core bench at tt, ss_cold and ff_hot), which ends SIGNOFF PASS, and from the extracted netlist it writes.

| figure | value |
|---|---|
| cell size (GDS bounding box) | 529.2 x 190.1 um, 100,597 um2 |
| extracted wiring capacitance | 3,800 fF |
| gain of the core alone at 1 kHz, high range | 39.99 to 40.02 dB |
| capacitance from in_p and in_n to vss and vdd | 108.6 and 109.2 fF |

## Use

The sign-off command `signoff` is a tool that this project needs. It is installed on the design machine and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

```
make             # spike run of the whole channel at tt, figures and doc/spike_tt.png
make check       # pytest on the measurements, the layout, then signoff run on each configuration
make layout      # build/layout/first_stage.gds from layout/first_stage.tcl
make layout-png  # doc/first_stage_layout.png, with PLOT_PYTHON (default $PYTHON_EXE) a Python with klayout
```

Both commands first build the pinned Python environment in build/venv from requirements.txt (once, and again when that file changes) and put it first on the PATH, so the post scripts of the signoff runs use it too. They need python3 with venv, ngspice 45 and `signoff` on the PATH, and the kit under `$PDK_ROOT`. `.ci/run` installs make and python3-venv with apt-get where they are missing, runs `make check` and prints signoff/pending.
