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

RESULTS_TABLE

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

Both commands first install the Python packages they need (`requirements.txt`) with pip. The longer records are make targets whose results, failures included, are committed under `runs/`:

| Command | Record |
|---|---|
| `make crossings` | `runs/crossings.csv`: each block's shortest bench and the threshold, flag and start-up benches at ss 1.08 V 125 C (bcs passives), ff 1.08 V 125 C and ff 1.32 V -40 C (wcs passives), and at tt with IBIAS at 0.9, 1.1 and 0 times |
| `make steady-tones` | `runs/steady_tones.csv`: tones 5 % above and below the tt threshold, held for 100 us |

## Sign-off configurations

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/hiprim.toml` | models | every locked row and the project's own rows at tt, slow_cold and fast_hot, with the three drawn cells extracted |
| `signoff/hiprim_crossings.toml` | models | the crossing cases that failed in the first cut: the hold, the 20 MHz flag and the threshold window |
| `signoff/hiprim_detector_pair.toml` | analog | DRC, LVS and the detectors' rest match, extracted |
| `signoff/hiprim_replica_tap.toml` | analog | DRC, LVS and the tap ratio, extracted, with the planted layout fault |
| `signoff/hiprim_comparator.toml` | analog | DRC, LVS and the hysteresis and offset, extracted |

## Layout of the project

| Folder | Contents |
|---|---|
| `netlists/` | one subcircuit a block, and the top `hiprim.spice` with the large capacitors |
| `benches/` | the sign-off benches and their shared control files; `benches/cells/` holds the drawn cells' benches, and `benches/blocks/` block benches run with `benches/blocks/run CORNER DECK` |
| `layout/` | the Magic scripts of the drawn cells, the resistor-layer step and the picture script |
| `rules/` | the KLayout scripts that measure the latch-up rule LU.b and the wide-metal spacing rules |
| `model/` | the threshold reading of the amplitude-ramp record |
| `scripts/` | the crossing and steady-tone runner, the bench timer and the demonstration plot |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `runs/` | records of the make targets that CI does not run |
| `tests/` | the Python tests, their cases, and the planted faults |
| `doc/` | the design review, the design notes and the plots |
