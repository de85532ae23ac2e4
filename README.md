# HIPRIM supply ripple monitor

HIPRIM is a hard macro on IHP SG13G2 that watches a 1.2 V rail and raises FLAG when the ripple in a selected band passes about 18 mV pp. The RANGE pin selects a band centred at 2 MHz or at 20 MHz. The threshold is not trimmed. A replica detector, identical to the signal detector but fed no signal, tracks process, supply and temperature, and a tap on its resistor string sets the threshold below its rest level. Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rhigh, rppd and cap_cmim, and the macro is simulated whole in ngspice. The detector pair, the replica tap and the comparator are drawn in Magic and run extracted in every macro bench.

```
VMON ─┤Cc├─ band-pass (gm-C biquad, x4) ─┤├─ gain x2.5 ─┤├─ gain x2.5 ─┤C3├─ signal detector ── string top (INS) ──┐
                 ↑ RANGE switches C1, C2                                                                  comparator ── FLAG
                                         quiet node ─┤C3├─ replica detector ── string tap (INR) ────────┘    ↑
IBIAS ── bias: tails, detector currents, VCM, VBP                                      hold (power-up and RANGE edges)
```

The rail reaches the filter through a 2 pF MIM coupler. The band-pass filter is a two-integrator loop of four OTAs, and RANGE adds 3.6 pF to each integrating node. In the 20 MHz range each idle capacitor is tied to its own node, so it leaves no slow pole. Two AC-coupled PMOS gain stages follow. Each detector is a stack of two short NMOS devices at 1 uA with an rhigh gate resistor from its drain and a hold capacitor, so a larger tone pulls its drain down. Each detector current lifts its output through a matched string, and the comparator, a preamplifier with a cross-coupled PMOS latch load, compares the top of the signal string with a tap of the replica string. The tap is mostly rhigh, whose fall with temperature offsets the gain that the chain loses hot. A hold keeps FLAG low and shorts every bias resistor for 7 to 22 us after power-up and after every RANGE edge.

## Results

The macro's figures come from three kinds of run at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C, passives bcs). Each cell below gives the schematic figure, then the extracted-core figure, then the model's figure where the model makes one. The schematic figures are from `signoff sim signoff/hiprim.toml BENCH --corner CORNER --schematic --samples 0`, with every block as a schematic; those of the threshold and ramp-rate benches were run again on commit 7af8b73. The drawn cells' schematics carry no estimated wire loads, and the other blocks' schematics do. The extracted-core figures are from `signoff run signoff/hiprim.toml` in CI (`.ci/run` on a clean clone of commit 7af8b73, in 1324 s, where the threshold benches find the centre and ramp the tone on one power-up; its threshold, split, ramp-rate and model-error figures and the crossings' thresholds are new, and every other figure is the one that the CI runs of commits 165bc19, 2f72c48 and c28a7fb gave, to the digits shown) where the detector pair, replica tap and comparator run extracted from their layouts and the other blocks as schematics. The sign-off command labels such mixed runs "schematic" in its tables. The model's figures come from the model bench (`python3 -m model.bench`), which fits the Python model to block simulations with the drawn core extracted: at tt in the same CI run, and at slow_cold and fast_hot from `make model-corners` (`runs/model_corners.txt`). The bench names a deck under `benches/`. The datasheet, `doc/datasheet.rst`, gives every figure with its minimum, typical and maximum and its source.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| 1, 2: set time, 40 mV pp at the 2 MHz centre | at most 5 us | 1.03 / 1.04 us | 1.17 / 1.17 us | 1.25 / 1.27 us | flag_low |
| 1, 2: stays low, 8 mV pp at the 2 MHz centre | at least 10 us | 10.5 / 10.5 us (run length) | 10.5 / 10.5 us | 10.5 / 10.5 us | flag_low |
| 1, 2: set time, 40 mV pp at the 20 MHz centre | at most 1 us | 0.174 / 0.184 us | 0.193 / 0.204 us | 0.214 / 0.228 us | flag_high |
| 1, 2: stays low, 8 mV pp at the 20 MHz centre | at least 2 us | 2.1 / 2.1 us (run length) | 2.1 / 2.1 us | 2.1 / 2.1 us | flag_high |
| 3: stays low, 60 mV pp at 200 kHz and 20 MHz, 2 MHz range | at least 20 and 10 us | 20.5 and 10.5 us in both | the same | the same | reject_low |
| 3: stays low, 60 mV pp at 2 MHz and 200 MHz, 20 MHz range | at least 2 us | 2.1 and 2.1 us in both | the same | the same | reject_high |
| 4: centre, 2 MHz range | 1.3 to 3.1 MHz | 1.993 / 1.993 / 1.976 MHz | 1.823 / 1.823 / 1.808 MHz | 2.101 / 2.101 / 2.085 MHz | ac; model |
| 4: centre, 20 MHz range | 13 to 31 MHz | 20.34 / 20.34 / 19.78 MHz | 18.85 / 18.85 / 18.44 MHz | 21.11 / 21.11 / 20.32 MHz | ac; model |
| filter Q, 2 MHz and 20 MHz ranges | at least 1.5 | 2.59, 2.61 / the same / 2.46, 2.60 | 2.67, 2.54 / the same / 2.57, 2.48 | 2.28, 2.45 / the same / 2.16, 2.44 | ac; model |
| 5: threshold sigma, 30 samples, 2 MHz and 20 MHz ranges | at most 2 mV pp (stretch 1) | | not run / 0.69 and 0.73 mV pp | | threshold |
| 6: supply current, IBIAS included | at most 500 uA | 301.3 / 301.2 uA | | | supply |
| 7: model against transistors, larger of the two ranges | at most 3 mV pp | 0.51 mV pp | 0.80 mV pp | 0.62 mV pp | model |
| stretch: input-referred noise, 2 MHz and 20 MHz ranges | at most 300 uV rms | 103 and 240 / 104 and 239 / 106 and 237 uV | 92 and 220 / 92 and 219 / 93 and 218 uV | 126 and 279 / 127 and 279 / 131 and 277 uV | noise; model |
| ring-down ten periods after a kick, 2 MHz and 20 MHz | at most 0.1 | 0.0012 and 0.0009 / 0.0011 and 0.0009 | 0.0015 and 0.0007 in both | 0.0005 and 0.0013 in both | ring |
| start-up with RANGE edges: FLAG stays low | at least 60 us | 61 / 61 us (run length) | 61 / 61 us | 61 / 61 us | startup |
| start-up: ready | at most 50 us | 13.0 / 13.0 us | 16.9 / 16.9 us | 10.3 / 10.3 us | startup |

The project's own rows hold at every corner in both kinds of run:

| Project row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| threshold, 2 MHz range | 13 to 25 mV pp | 15.54 / 15.83 / 15.94 | 15.81 / 16.04 / 15.86 | 19.68 / 20.11 / 19.62 | threshold; model |
| threshold, 20 MHz range | 13 to 25 mV pp | 15.45 / 15.91 / 15.40 | 16.99 / 17.50 / 16.71 | 17.92 / 18.45 / 17.84 | threshold; model |
| split of the two ranges' thresholds | at most 10 % | 0.6 / 0.5 % | 7.2 / 8.8 % | 9.4 / 8.6 % | threshold |
| FLAG edges after the first rise during the ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 | threshold |
| reading moved by halving the ramp rate, 2 MHz and 20 MHz | at most 2 % | 1.18 and 1.40 / 1.14 and 1.46 % | | | threshold_rate_low, threshold_rate_high |
| hold after power-up | 7 to 22 us | 13.0 / 13.0 us | 16.9 / 16.9 us | 10.3 / 10.3 us | startup |
| FLAG stays low on a 100 us supply ramp | at least 140 us | 140.5 us (run length) in both | the same | the same | startup_slow |

The crossings that failed in the first cut are held by `signoff/hiprim_crossings.toml`, run in CI with the drawn core extracted: the hold ends after 8.0 us at ss, 1.08 V, 125 C (bcs), 20.9 us at ff, 1.08 V, 125 C and 20.9 us at ff, 1.32 V, -40 C (wcs). The 20 MHz flag sets in 0.354 and 0.197 us at the two ff crossings. The threshold reads 20.6 and 19.8 mV pp at ss, 1.08 V, 125 C and 23.8 and 23.6 mV pp at ff, 1.08 V, 125 C. Every crossing, with IBIAS at 0.9, 1.1 and 0 times as well, is in `runs/crossings.csv` (`make crossings`, schematic netlists).

| Drawn cell | Size | DRC | LVS | Row on the cell, extracted (tt, slow_cold, fast_hot) |
|---|---|---|---|---|
| hiprim_detector_pair | 83.3 x 53.0 um | 0 | match | rest mismatch of the two drains at most 2 mV: below 1e-8 mV at all three |
| hiprim_replica_tap | 23.9 x 183.1 um | 0 | match | tap offset over its resistors' drop, 0.95 to 1.05: 1.002, 1.002, 0.999 |
| hiprim_comparator | 54.0 x 30.3 um | 0 | match | hysteresis 5 to 30 mV: 14.9, 11.5, 17.5 mV; offset within 5 mV: -0.10, -0.06, -0.16 mV |

The cells' figures are from `signoff run signoff/CELL.toml` in the same CI run. The rows run nominal devices, so the detector pair's rest mismatch and the comparator's offset show what the layout adds, not device mismatch. `make rules` finds no LU.b and no wide-metal spacing violation on any of the three GDS files. The layout fault `tests/faults/replica_tap_wrong_string.patch`, which takes the tap from the signal string, is caught by LVS and by the tap-ratio row.

The model's threshold is predicted from block parameters and is not fitted to the threshold itself. The model bench's own transistor reading matches the threshold bench's extracted-core figures at each corner. Every configuration ends SIGNOFF PASS, and `signoff/pending` is empty. `.ci/run` on clean clones took 1324 s for commit 7af8b73 and 1353 s for commit cc7f1fd on 8 cores, against an aim of 30 minutes; the slowest bench is the threshold bench (33 runs, 4450 s of runs added up, up to 154 s a run).

The threshold applies to the peak-to-peak of the in-band fundamental at the VMON pin, so a triangle of 24 mV pp reads like a sine of about 19 mV pp.

![Detector pair](doc/layout_hiprim_detector_pair.png)
![Replica tap](doc/layout_hiprim_replica_tap.png)
![Comparator](doc/layout_hiprim_comparator.png)

The three layout pictures are drawn by `python3 layout/plot_layout.py CELL` from the GDS that `make layout` writes, and are committed as that command wrote them.

![40 mV pp at the 2 MHz centre at tt](doc/demo_tt.png)

The demonstration picture is drawn by `make demo` (bench `benches/demo.sp` at tt, schematic netlists, and `scripts/plot_demo.py`).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | macro supply, quiet analog rail |
| VSS | ground | 0 V | ground and substrate |
| VMON | analog input | 1.08 to 1.32 V DC | monitored rail, AC-coupled inside the macro |
| IBIAS | analog input | 10 uA ± 10 %, sunk by the chip's reference | diode-connected PMOS to VDD |
| RANGE | digital input | VDD domain | 0 selects the 2 MHz band, 1 the 20 MHz band |
| FLAG | digital output | VDD domain, 50 fF | 1 while the ripple is above the threshold, 0 during the hold |

The threshold moves with IBIAS, because the tap offset is a current times a resistance. With IBIAS open, FLAG goes high once the hold ends, so a lost bias is visible.

## Getting started

You need ngspice 45, Magic, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Run the main job, a whole-macro simulation at tt with a 40 mV pp ripple at the 2 MHz centre, which prints the set time and draws `doc/demo_tt.png`:

    make demo

Run the tests: the Python tests, the drawn cells and their rule checks, then every sign-off configuration under `signoff/`:

    make test

Both commands first install the Python packages they need (`requirements.txt`) with pip. The longer records are make targets whose results, failures included, are committed under `runs/`. `runs/model_corners.txt` was written again on commit 7af8b73; the crossings, steady-tone and false-flag records were written before the threshold benches moved the ring and the ramp onto one power-up (commit 9b9fd44), and were not run again:

| Command | Record |
|---|---|
| `make crossings` | `runs/crossings.csv`: each block's shortest bench and the threshold, flag and start-up benches at ss 1.08 V 125 C (bcs passives), ff 1.08 V 125 C and ff 1.32 V -40 C (wcs passives), and at tt with IBIAS at 0.9, 1.1 and 0 times |
| `make steady-tones` | `runs/steady_tones.csv`: tones 5 % above and below the tt threshold, held for 100 us |
| `make model-corners` | `runs/model_corners.txt`: the model bench at slow_cold and fast_hot, drawn core extracted |
| `make false-flags` | `runs/false_flags_runs.csv`, `runs/false_flags.csv` and `runs/false_flags_prediction.txt`: seeded transistor runs with noise near the 20 MHz threshold at tt, counted beside the model's prediction, and the model's false-flag odds for long records |
| `make datasheet-plots` | `doc/datasheet/*.png`, drawn from the folder that `signoff run signoff/hiprim.toml` leaves in `build/signoff/hiprim` |

## Sign-off configurations

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/hiprim.toml` | models | every locked row and the project's own rows at tt, slow_cold and fast_hot, with the three drawn cells extracted, and the two planted circuit faults (swapped comparator inputs, and the gain stages' shunt a tenth of its length) |
| `signoff/hiprim_crossings.toml` | models | the crossing cases that failed in the first cut: the hold, the 20 MHz flag and the threshold window |
| `signoff/hiprim_detector_pair.toml` | analog | DRC, LVS and the detectors' rest match, extracted |
| `signoff/hiprim_replica_tap.toml` | analog | DRC, LVS and the tap ratio, extracted, with the planted layout fault |
| `signoff/hiprim_comparator.toml` | analog | DRC, LVS and the hysteresis and offset, extracted |

## Layout of the project

| Folder | Contents |
|---|---|
| `netlists/` | one subcircuit a block, and the top `hiprim.spice` with the large capacitors |
| `benches/` | the sign-off benches and their shared control files; `benches/cells/` holds the drawn cells' benches, `benches/blocks/` block benches run with `benches/blocks/run CORNER DECK`, and `benches/model/` the model bench's block decks |
| `layout/` | the Magic scripts of the drawn cells, the resistor-layer step and the picture script |
| `rules/` | the KLayout scripts that measure the latch-up rule LU.b and the wide-metal spacing rules |
| `model/` | the behavioural model (`hiprim_model.py`), its fit to block simulations (`fit.py`), the model bench (`bench.py`), the false-flag odds (`false_flag.py`, `predict.py`) and the threshold reading of the amplitude-ramp record |
| `scripts/` | the crossing, steady-tone and false-flag runners, the bench timer, and the demonstration and datasheet plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `runs/` | records of the make targets that CI does not run |
| `tests/` | the Python tests, their cases, and the planted faults |
| `doc/` | the datasheet, the design review, the design notes and the plots |
