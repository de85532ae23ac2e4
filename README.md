# HIPRIM supply ripple monitor

HIPRIM is a hard macro on IHP SG13G2 that watches a 1.2 V rail and raises FLAG when the ripple in a selected band passes about 18 mV pp. The RANGE pin selects a band centred at 2 MHz or at 20 MHz. The threshold is not trimmed. A replica detector, identical to the signal detector but fed no signal, tracks process, supply and temperature, and a tap on its rppd string sets the threshold below its rest level. Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rhigh, rppd and cap_cmim, and the macro is simulated whole in ngspice.

```
VMON ─┤Cc├─ band-pass (gm-C biquad, x4) ─┤├─ gain x2.3 ─┤├─ gain x2.3 ─┤C3├─ signal detector ── string top (INS) ──┐
                 ↑ RANGE switches C1, C2                                                                  comparator ── FLAG
                                         quiet node ─┤C3├─ replica detector ── string tap (INR) ────────┘    ↑
IBIAS ── bias: tails, detector currents, VCM, VBP                                      hold (power-up and RANGE edges)
```

The rail reaches the filter through a 2 pF MIM coupler. The band-pass filter is a two-integrator loop of four OTAs, and RANGE adds 3.6 pF to each integrating node. Two AC-coupled PMOS gain stages follow. Each detector is a common-source NMOS at 1 uA with an rhigh gate resistor from its drain and a hold capacitor, so a larger tone pulls its drain down. Each detector current lifts its output through a matched rppd string, and the comparator, a preamplifier with a cross-coupled PMOS latch load, compares the top of the signal string with a tap of the replica string. A hold holds FLAG low and shorts every bias resistor for about 12 us after power-up and after every RANGE edge.

## Results

Every figure below is from `signoff run signoff/hiprim.toml` on the schematic netlists with estimated wire loads (no layout is drawn yet), at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C, passives bcs). The bench names a deck under `benches/`.

| Row of the specification | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| 1, 2: set time, 40 mV pp at the 2 MHz centre | at most 5 us | 1.46 us | 1.51 us | 2.76 us | flag_low |
| 1, 2: stays low, 8 mV pp at the 2 MHz centre | at least 10 us | 10.5 us (run length) | 10.5 us | 10.5 us | flag_low |
| 1, 2: set time, 40 mV pp at the 20 MHz centre | at most 1 us | 0.244 us | 0.235 us | 0.582 us | flag_high |
| 1, 2: stays low, 8 mV pp at the 20 MHz centre | at least 2 us | 2.1 us (run length) | 2.1 us | 2.1 us | flag_high |
| 3: stays low, 60 mV pp at 200 kHz and at 20 MHz, 2 MHz range | at least 20 us and 10 us | 20.5 and 10.5 us | 20.5 and 10.5 us | 20.5 and 10.5 us | reject_low |
| 3: stays low, 60 mV pp at 2 MHz and at 200 MHz, 20 MHz range | at least 2 us | 2.1 and 2.1 us | 2.1 and 2.1 us | 2.1 and 2.1 us | reject_high |
| 4: centre, 2 MHz range | 1.3 to 3.1 MHz | 2.007 MHz | 1.833 MHz | 2.101 MHz | ac |
| 4: centre, 20 MHz range | 13 to 31 MHz | 20.44 MHz | 19.04 MHz | 20.91 MHz | ac |
| filter Q, 2 MHz and 20 MHz ranges | at least 1.5 | 2.65 and 2.58 | 2.59 and 2.46 | 2.27 and 2.26 | ac |
| 5: threshold sigma, 30 samples, 2 MHz and 20 MHz ranges | at most 2 mV pp (stretch 1) | | 0.69 and 0.65 mV pp | | threshold |
| 6: supply current, IBIAS included | at most 500 uA | 300.5 uA | | | supply |
| 7: model against transistors | at most 3 mV pp | open | | | model (not built) |
| stretch: input-referred noise, 2 MHz and 20 MHz ranges | at most 300 uV rms | 114 and 231 uV | 108 and 213 uV | 138 and 284 uV | noise |
| ring-down ten periods after a kick, 2 MHz and 20 MHz ranges | at most 0.1 | 0.0011 and 0.0026 | 0.0024 and 0.0030 | 0.0006 and 0.0020 | ring |
| start-up with RANGE edges: FLAG stays low | at least 60 us | 61 us (run length) | 61 us | 61 us | startup |
| start-up: ready | at most 50 us | 13.0 us | 16.9 us | 10.3 us | startup |

The project adds rows of its own from the design review. Each holds at all three corners: FLAG stays low through a 100 us supply ramp (startup_slow, 140.5 us, the run length), FLAG has no extra edge during the threshold ramps (threshold, 0 edges), and the two ranges' thresholds differ by at most 10 % (threshold, 3.2 %, 2.4 % and 4.1 %). The threshold itself is 18.5 and 19.1 mV pp at tt, 18.2 and 18.6 mV pp at slow_cold, and 30.8 and 32.1 mV pp at fast_hot (threshold, 2 MHz and 20 MHz ranges). The fast_hot figures lie above the design budget of 13 to 25 mV pp, and the 40 mV pp tone still sets FLAG there within the limits.

The threshold rows' 30 mismatch samples run at slow_cold. Rows 1 and 7 stay open: row 1 asks for the result after extraction, and row 7 needs the Python model, which is not built yet. `signoff/pending` lists every open item with its reason.

![40 mV pp at the 2 MHz centre at tt](doc/demo_tt.png)

The picture is drawn by `make demo` (bench `benches/demo.sp` at tt, schematic, and `scripts/plot_demo.py`), and is committed as that command wrote it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | macro supply, quiet analog rail |
| VSS | ground | 0 V | ground and substrate |
| VMON | analog input | 1.08 to 1.32 V DC | monitored rail, AC-coupled inside the macro |
| IBIAS | analog input | 10 uA ± 10 %, sunk by the chip's reference | diode-connected PMOS to VDD |
| RANGE | digital input | VDD domain | 0 selects the 2 MHz band, 1 the 20 MHz band |
| FLAG | digital output | VDD domain, 50 fF | 1 while the ripple is above the threshold, 0 during the hold |

The threshold scales with IBIAS, because the tap offset is a current times a resistance. With IBIAS open, FLAG goes high once the hold ends, so a lost bias is visible.

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, a whole-macro simulation at tt with a 40 mV pp ripple at the 2 MHz centre, which prints the set time and draws `doc/demo_tt.png`:

    make demo

Run the tests, the Python tests and then the whole sign-off run:

    make test

Both commands first install the Python packages they need (`requirements.txt`) with pip. The sign-off run took 24 minutes on 8 cores here.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlists/` | one subcircuit a block, and the top `hiprim.spice` with the large capacitors |
| `benches/` | the sign-off benches and their shared control files; `benches/blocks/` holds block benches run with `benches/blocks/run CORNER DECK` |
| `model/` | the threshold reading of the amplitude-ramp record |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the Python tests, their cases, and the planted faults |
| `doc/` | the design review, the design notes and the plots |
