HIPRIM supply ripple monitor
============================

HIPRIM watches a 1.2 V rail and asserts FLAG while the ripple in a selected
band is above its threshold. The RANGE pin selects a band centred at 2 MHz or
at 20 MHz. The threshold is made inside the macro: a replica detector that
sees no signal tracks process, supply and temperature, and a tap on its
resistor string sets the trip level. The tap is a 5-bit resistor DAC with a
code per range (TRIM_LOW, TRIM_HIGH). With both codes at 10 (CODE_NOMINAL)
the threshold is about 17 mV pp at the VMON pin at 27 C, and a part trimmed
at test reads 18 mV pp. The macro is built on IHP SG13G2 with the kit's
low-voltage MOS devices, rhigh, rppd and cap_cmim.

The rail is AC-coupled through a 2 pF MIM capacitor into a gm-C band-pass
filter with a Q of about 2.5. Two gain stages follow, then the signal
detector, whose drain falls as the tone grows. The comparator, with
hysteresis referred to the pin (about 4 mV pp as the threshold bench's ramps
read it at tt with the drawn core extracted, more than a steady ripple
shows), compares the detector's string top with the replica's tap and drives
FLAG.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - macro supply, a quiet analog rail
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VMON
     - analog input
     - 1.08 to 1.32 V DC
     - the monitored rail, AC-coupled inside the macro
   * - IBIAS
     - analog input
     - 10 uA sunk, within 10 %
     - bias reference, a diode-connected PMOS to VDD
   * - RANGE
     - digital input
     - VDD domain
     - 0 selects the 2 MHz band, 1 the 20 MHz band
   * - FLAG
     - digital output
     - VDD domain, up to 50 fF
     - 1 while the ripple is above the threshold, 0 during the hold
   * - TRIM_LOW[4:0]
     - digital input
     - VDD domain, static
     - threshold code of the 2 MHz range, 10 (CODE_NOMINAL) when untrimmed
   * - TRIM_HIGH[4:0]
     - digital input
     - VDD domain, static
     - threshold code of the 20 MHz range, 10 (CODE_NOMINAL) when untrimmed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDD and the DC level of VMON
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - IBIAS, sunk from the pin
     - 9 uA
     - 10 uA
     - 11 uA
   * - Source driving VMON (the characterisation's regulator model)
     -
     - 0.5 ohm and 1 nH, 100 pF at the pin
     -

Using the macro
---------------

After power-up, the macro holds FLAG low for 7 to 22 us while its coupling
capacitors and filter settle. Every edge on RANGE restarts the hold, so you
can switch bands at any time and ignore FLAG until the hold has ended. A
slow supply ramp does not end the hold early, because a supply level
detector keeps the timer cleared until VDD can bias the macro.

FLAG rises within 5 us of a 40 mV pp tone at the 2 MHz centre and within
1 us at the 20 MHz centre, and stays low for an 8 mV pp tone. Once set, FLAG
stays high until the ripple falls below a release level under the threshold.
The threshold bench reads the hysteresis from amplitude ramps, whose lag
adds to it, as about 4 mV pp at tt (``signoff run signoff/hiprim.toml``, drawn
core extracted) and 3.0 to 6.2 mV pp over the crossings (``make crossings``,
run on the circuit before the tap DAC), so a steady ripple releases FLAG
nearer the threshold.

The threshold applies to the peak-to-peak of the in-band fundamental at the
VMON pin. Harmonics are filtered before the detector, so a 24 mV pp triangle
reads like a sine of about 19 mV pp, because its fundamental is 0.81 of
its peak-to-peak. Ripple outside the band is rejected
(60 mV pp at a tenth or ten times the centre leaves FLAG low).

The threshold is a bias current times an rppd and rhigh resistance, divided
by the gain ahead of the detector, so it scales with IBIAS. With IBIAS at 0.9
and 1.1 times its value, the threshold at tt moves from 16.95 and 16.73 mV pp
to 15.97 and 15.51 mV pp and to 18.00 and 18.01 mV pp (threshold bench, drawn
core extracted, ``make crossings`` and ``make drift``). If you derive IBIAS from a bandgap voltage across an
rppd resistor, the resistor's spread cancels. With IBIAS open, FLAG rises as
soon as the hold ends, so a lost bias is visible.

Trimming the threshold
----------------------

The replica string below the comparator's tap is a 5-bit DAC. A code k taps
it at Ib (Rf + k Ru) below its top, where the fixed part Rf is 0.60 and a
unit Ru 0.040 of the untrimmed offset, so the codes span 0.60 to 1.84 times
it. TRIM_LOW[4:0] holds the code of the 2 MHz range and TRIM_HIGH[4:0] that
of the 20 MHz range, and RANGE selects which one drives the tap mux. A
higher code taps further down the string and raises the threshold. Both
codes are static levels in the VDD domain, normally from the chip's trim
register. If you do not trim, tie both to 10 (CODE_NOMINAL), the untrimmed
tap, which holds the 13 to 25 mV pp window at every corner, crossing and
IBIAS.

The threshold rises by 0.35 mV pp per code near 18 mV pp at tt, about 2 %,
and every step that the record read rises (``make trim-record``,
``runs/trim.txt``, threshold bench at tt, drawn core extracted, run with
INR's capacitor still returned to VSS):

  ====  ============  ============
  Code  2 MHz range   20 MHz range
  ====  ============  ============
  5     15.12 mV pp   14.91 mV pp
  10    16.95 mV pp   16.69 mV pp
  15    18.74 mV pp   18.41 mV pp
  20    20.49 mV pp   20.08 mV pp
  25    22.21 mV pp   21.74 mV pp
  31    24.24 mV pp   23.70 mV pp
  ====  ============  ============

These are ramp readings, which lie about 2.5 % above the steady threshold.
The step falls from 0.37 mV pp per code at code 5 to 0.34 at code 31 in the
2 MHz range (0.36 to 0.33 in the 20 MHz range). The reading at code 0 failed
in the 20 MHz range (the solver stopped with a time step too small at the
bench's hold counter) and is listed as a failure in the record.

Trim each range at 27 C and 1.2 V with IBIAS at its value:

1. Select the range, and set its code to 31.
2. Apply 18.18 mV pp (18 mV pp plus half a step), measured at the VMON pin,
   at the part's centre frequency in that range. The centre spreads from
   1.70 to 2.36 MHz and from 17.4 to 23.1 MHz over the process corners at
   27 C, and the threshold rises steeply off the centre, so find the centre
   first (for example as the frequency at which FLAG sets at the lowest
   amplitude).
3. Wait for the hold to end and the detector to settle (at least 30 us in
   the 2 MHz range and 5 us in the 20 MHz range after the hold).
4. Step the code down by one, wait 5 us (2 MHz range) or 3 us (20 MHz range),
   and read FLAG. Repeat until FLAG is high, and store that code.

Stepping down approaches the comparator from its low state at every code, so
the code found is the one whose set level lies within a step below the
tone, and the trimmed threshold at the test condition lies within half a step
of 18 mV pp. Keep the other range's code where it is while you search.

The trim bench (``signoff/hiprim_trim.toml``) does this at each corner's
process with its passives, 27 C and 1.2 V, then reads each range's threshold
at the corner's supply and temperature with the code it found. It reads the
trimmed threshold with steady tones stepped up by 0.1 mV pp, each held 8 us
(2 MHz range) or 2.5 us (20 MHz range), because the threshold bench's ramp
reads 2.5 to 3 % high, more than the trimmed window can spare. The model
bench predicts the code at each process's 27 C and 1.2 V (``make
trim-record``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code found, 2 MHz / 20 MHz
     - Code predicted by the model
     - Trimmed threshold at the corner (steady), mV pp
     - Untrimmed threshold (code 10, ramp), mV pp
   * - tt
     - 14 / 16
     - 13 / 16
     - 17.92 / 18.18
     - 16.95 / 16.72
   * - slow_cold
     - 11 / 10
     - 9 / 10
     - 20.59 / 20.35
     - 20.47 / 20.95
   * - fast_hot
     - 20 / 24
     - 19 / 26
     - 19.48 / 19.87
     - 16.79 / 16.35

The trimmed window is 15.84 to 20.16 mV pp (18 mV pp within 12 %). Both
ranges miss it at slow_cold, because the chain's gain falls at -40 C and
1.08 V while the tap cannot flatten the cold end without steepening the hot
one (see "Threshold over temperature and supply"), and where the code lands
inside its step adds up to 2 %. The model's codes come
from its fit at each process's 27 C and 1.2 V at code 10. It predicts a
threshold about 2 % above the steady one, so it finds codes up to one lower
than the bench, except in the 20 MHz range at ff, where its step is smaller
and it finds two higher. The found codes and trimmed thresholds come from
``signoff run signoff/hiprim_trim.toml`` in the CI run of commit b5e2702,
the untrimmed thresholds from the threshold bench in the same run, all with
the drawn core extracted, and the predictions from ``runs/trim.txt``.

Characteristics
---------------

The table gives every figure of the specification and of the project's own
rows as its minimum, typical and maximum over the corners tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C,
passives bcs). The typical value is the one at tt. The extracted column runs
the detector pair, the replica tap, the tap mux and the comparator extracted from their
layouts and the other blocks as schematics. The model column is the
behavioural model of ``model/``, fitted to block simulations at each corner.
Schematic-only runs were not made for this circuit. The ac and noise benches
start their operating point from the macro's settled power-up state in each
range (``scripts/settled_op.py``), because Newton's method alone found none
at slow_cold.
"Sources of the figures" below gives the command behind each column.

.. list-table::
   :header-rows: 1
   :widths: 32 15 18 18 23

   * - Figure
     - Limit
     - Extracted min / typ / max
     - Model min / typ / max
     - Figure printed, unit

   * - Set time, 40 mV pp at the 2 MHz centre (rows 1, 2)
     - at most 5 us
     - 1.12 / 1.13 / 1.39
     - no model figure
     - flag_low.set_us, us

   * - Stays low, 8 mV pp at the 2 MHz centre (rows 1, 2)
     - at least 10 us
     - 10.5 / 10.5 / 10.5
     - no model figure
     - flag_low.quiet_us, us (the run's length)

   * - Set time, 40 mV pp at the 20 MHz centre (rows 1, 2)
     - at most 1 us
     - 0.200 / 0.200 / 0.240
     - no model figure
     - flag_high.set_us, us

   * - Stays low, 8 mV pp at the 20 MHz centre (rows 1, 2)
     - at least 2 us
     - 2.1 / 2.1 / 2.1
     - no model figure
     - flag_high.quiet_us, us (the run's length)

   * - Stays low, 60 mV pp at 200 kHz, 2 MHz range (row 3)
     - at least 20 us
     - 20.5 / 20.5 / 20.5
     - no model figure
     - reject_low.quiet_below_us, us

   * - Stays low, 60 mV pp at 20 MHz, 2 MHz range (row 3)
     - at least 10 us
     - 10.5 / 10.5 / 10.5
     - no model figure
     - reject_low.quiet_above_us, us

   * - Stays low, 60 mV pp at 2 MHz, 20 MHz range (row 3)
     - at least 2 us
     - 2.1 / 2.1 / 2.1
     - no model figure
     - reject_high.quiet_below_us, us

   * - Stays low, 60 mV pp at 200 MHz, 20 MHz range (row 3)
     - at least 2 us
     - 2.1 / 2.1 / 2.1
     - no model figure
     - reject_high.quiet_above_us, us

   * - Centre, 2 MHz range (row 4)
     - 1.3 to 3.1 MHz
     - 1.782 / 2.011 / 2.246
     - 1.780 / 2.011 / 2.253
     - ac.centre_low_mhz; model.centre_low_mhz, MHz

   * - Centre, 20 MHz range (row 4)
     - 13 to 31 MHz
     - 18.25 / 20.11 / 21.84
     - 18.01 / 19.74 / 21.26
     - ac.centre_high_mhz; model.centre_high_mhz, MHz

   * - Filter Q, 2 MHz range
     - at least 1.5
     - 2.30 / 2.51 / 2.51
     - 2.26 / 2.46 / 2.46
     - ac.q_low; model.q_low

   * - Filter Q, 20 MHz range
     - at least 1.5
     - 2.39 / 2.58 / 2.58
     - 2.35 / 2.57 / 2.57
     - ac.q_high; model.q_high

   * - Threshold sigma, 30 mismatch samples at slow_cold, 2 MHz range (row 5)
     - at most 2 mV pp, stretch 1
     - - / 1.40 / -
     - no model figure
     - threshold.low_mvpp, mV pp

   * - Threshold sigma, 30 mismatch samples at slow_cold, 20 MHz range (row 5)
     - at most 2 mV pp, stretch 1
     - - / 1.39 / -
     - no model figure
     - threshold.high_mvpp, mV pp

   * - Supply current with IBIAS, tt (row 6)
     - at most 500 uA
     - - / 314.5 / -
     - no model figure
     - supply.idd_ua, uA

   * - Model against transistors, larger range difference (row 7)
     - at most 3 mV pp at tt
     - not run
     - 0.70 / 0.70 / 0.72
     - model.error_mvpp, mV pp

   * - Input-referred noise, 2 MHz range (stretch)
     - at most 300 uV rms
     - 84 / 87 / 95
     - 84 / 87 / 98
     - noise.low_uvrms; model.noise_low_uvrms, uV rms

   * - Input-referred noise, 20 MHz range (stretch)
     - at most 300 uV rms
     - 208 / 210 / 224
     - 204 / 205 / 218
     - noise.high_uvrms; model.noise_high_uvrms, uV rms

   * - Ring-down after ten periods, 2 MHz range
     - at most 0.1
     - 0.0002 / 0.0004 / 0.0006
     - no model figure
     - ring.decay_low

   * - Ring-down after ten periods, 20 MHz range
     - at most 0.1
     - 0.0003 / 0.0004 / 0.0007
     - no model figure
     - ring.decay_high

   * - Start-up with RANGE edges, FLAG low
     - at least 60 us
     - 61 / 61 / 61
     - no model figure
     - startup.quiet_us, us (the run's length)

   * - Start-up to ready
     - at most 50 us
     - 10.2 / 13.0 / 16.9
     - no model figure
     - startup.ready_us, us

   * - Threshold, 2 MHz range
     - 13 to 25 mV pp
     - 16.79 / 16.95 / 20.47
     - 16.37 / 16.86 / 20.41
     - threshold.low_mvpp; model.predicted_low_mvpp, mV pp

   * - Threshold, 20 MHz range
     - 13 to 25 mV pp
     - 16.35 / 16.72 / 20.95
     - 15.59 / 16.02 / 20.34
     - threshold.high_mvpp; model.predicted_high_mvpp, mV pp

   * - Split of the two ranges' thresholds
     - at most 10 %
     - 1.4 / 1.4 / 2.7
     - no model figure
     - threshold.range_split_pct, %

   * - FLAG edges after the first rise during the ramp
     - 0
     - 0 / 0 / 0
     - no model figure
     - threshold.extra_edges_low and _high

   * - Reading moved by halving the ramp rate, 2 MHz range, tt
     - at most 2 %
     - no reading, the half-rate run stopped (see below)
     - no model figure
     - threshold_rate_low.rate_shift_low_pct, %

   * - Reading moved by halving the ramp rate, 20 MHz range, tt
     - at most 2 %
     - - / 1.55 / -
     - no model figure
     - threshold_rate_high.rate_shift_high_pct, %

   * - Hold after power-up
     - 7 to 22 us
     - 10.2 / 13.0 / 16.9
     - no model figure
     - startup.hold_us, us

   * - FLAG low on a 100 us supply ramp
     - at least 140 us
     - 140.5 / 140.5 / 140.5
     - no model figure
     - startup_slow.quiet_us, us (the run's length)

   * - Hysteresis at the pin, ramp reading, 2 MHz range
     - none
     - 2.92 / 3.78 / 5.62
     - 2.14 / 2.99 / 4.61
     - threshold.hysteresis_low_mvpp; model: steady-state threshold less release, mV pp

   * - Hysteresis at the pin, ramp reading, 20 MHz range
     - none
     - 3.47 / 4.23 / 5.99
     - 2.14 / 2.84 / 4.39
     - threshold.hysteresis_high_mvpp; model: steady-state threshold less release, mV pp

The threshold figures are readings of a slow amplitude ramp, taken at the
first rise of FLAG. A steady tone sets FLAG slightly lower. Halving the ramp's
rate moves the reading by 1.55 % at tt in the 20 MHz range (bench
threshold_rate_high, drawn core extracted). In the 2 MHz range the half-rate
run stopped with a time step too small in the CI run of commit b5e2702, so
the last reading is the 1.09 % of the circuit before the tap DAC. The hysteresis figures are
the threshold bench's: after the ramp the tone falls at twice the ramp's
rate until FLAG falls, and the hysteresis is the reading less the amplitude
at that fall. The model predicts the steady-state threshold and its own
hysteresis from the comparator's trip points.

Over the crossings, the threshold stays within 13 to 25 mV pp in both ranges,
from 13.17 mV pp with IBIAS at 0.9 times at ff, 1.32 V, -40 C with bcs
passives to 24.41 mV pp with IBIAS at 1.1 times at ff, 1.08 V, 125 C with wcs
passives. The figures below are from ``make crossings`` on the circuit just
before the tap DAC, which was not run again on the DAC (``runs/crossings.md``
and ``runs/crossings.csv``), with the drawn core extracted. The cases that
once failed run again in CI in ``signoff/hiprim_crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Condition
     - Threshold, 2 MHz range
     - Threshold, 20 MHz range
     - Hysteresis at the pin, ramp reading, 2 MHz / 20 MHz
     - Hold after power-up
   * - ss, 1.08 V, 125 C, bcs passives
     - 16.73 mV pp
     - 16.60 mV pp
     - 5.6 / 6.2 mV pp
     - 8.0 us
   * - ff, 1.08 V, 125 C, wcs passives
     - 22.04 mV pp
     - 22.49 mV pp
     - 5.2 / 5.8 mV pp
     - 20.9 us
   * - ff, 1.08 V, 125 C, wcs passives, IBIAS at 1.1 times
     - 23.80 mV pp
     - 24.41 mV pp
     - 5.3 / 5.9 mV pp
     - 20.9 us
   * - ff, 1.32 V, -40 C, wcs passives
     - 20.69 mV pp
     - 20.94 mV pp
     - 3.1 / 3.6 mV pp
     - 20.9 us
   * - ff, 1.32 V, -40 C, bcs passives
     - 14.87 mV pp
     - 14.24 mV pp
     - 3.1 / 3.4 mV pp
     - 10.7 us
   * - ff, 1.32 V, -40 C, bcs passives, IBIAS at 0.9 times
     - 14.01 mV pp
     - 13.17 mV pp
     - 3.1 / 3.4 mV pp
     - 10.7 us
   * - tt, 1.2 V, -40 C
     - 17.59 mV pp
     - 17.41 mV pp
     - 3.0 / 3.5 mV pp
     - 14.0 us
   * - tt, 1.2 V, -40 C, IBIAS at 0.9 times
     - 16.36 mV pp
     - 15.92 mV pp
     - 3.1 / 3.5 mV pp
     - 14.0 us
   * - tt, IBIAS at 0.9 times
     - 15.97 mV pp
     - 15.51 mV pp
     - 3.9 / 4.2 mV pp
     - 13.0 us
   * - tt, IBIAS at 1.1 times
     - 18.00 mV pp
     - 18.01 mV pp
     - 3.7 / 4.2 mV pp
     - 13.0 us
   * - tt, IBIAS open
     - FLAG rises at 13.0 us, as the hold ends
     -
     -
     - 13.0 us

The drawn cells have rows of their own, simulated extracted at the three
corners (``signoff run signoff/CELL.toml``). The detector pair and the
comparator run nominal devices, so their figures show what the layout adds.

.. list-table::
   :header-rows: 1

   * - Cell and figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - hiprim_detector_pair, rest mismatch of the two drains
     - at most 2 mV
     - below 1e-8 mV
     - below 1e-8 mV
     - below 1e-8 mV
   * - hiprim_replica_tap, tap offset over its resistors' drop
     - 0.95 to 1.05
     - 1.003
     - 1.003
     - 1.000
   * - hiprim_comparator, hysteresis
     - 5 to 30 mV
     - 14.9 mV
     - 11.5 mV
     - 17.5 mV
   * - hiprim_comparator, offset
     - within 5 mV
     - -0.10 mV
     - -0.06 mV
     - -0.16 mV

Threshold over temperature and supply
-------------------------------------

A part trimmed at 27 C and 1.2 V keeps its threshold only as well as the
untrimmed threshold follows its own 27 C, 1.2 V value over temperature and
supply. The table gives that value for each process, with its passives
corner, and the threshold at -40 and 125 C with 1.08 and 1.32 V as a ratio
of it, for the circuit just before the tap DAC (after) and for the one
before the filter and gain stages were flattened over temperature (before).
The DAC's tap at code 10 has the resistance and resistor mix of the tap that
the record ran, and the record was not run again on the DAC. The aim is 0.88
to 1.12. The figures come from ``make drift`` (``runs/drift.txt`` and
``runs/drift_landed.txt``, threshold bench, drawn core extracted).

.. list-table::
   :header-rows: 1

   * - Process
     - Condition
     - Before, 2 MHz / 20 MHz
     - After, 2 MHz / 20 MHz
   * - tt, typical passives
     - 27 C, 1.2 V (mV pp)
     - 15.84 / 15.91
     - 16.95 / 16.73
   * - tt, typical passives
     - -40 C, 1.08 V (ratio)
     - 0.953 / 0.995
     - 1.084 / 1.085
   * - tt, typical passives
     - -40 C, 1.32 V (ratio)
     - 0.870 / 0.898
     - 1.007 / 1.012
   * - tt, typical passives
     - 125 C, 1.08 V (ratio)
     - 1.358 / 1.303
     - 1.119 / 1.135
   * - tt, typical passives
     - 125 C, 1.32 V (ratio)
     - 1.217 / 1.155
     - 1.018 / 1.025
   * - ss, wcs passives
     - 27 C, 1.2 V (mV pp)
     - 16.24 / 16.79
     - 18.30 / 18.72
   * - ss, wcs passives
     - -40 C, 1.08 V (ratio)
     - 0.987 / 1.043
     - 1.121 / 1.125
   * - ss, wcs passives
     - -40 C, 1.32 V (ratio)
     - 0.879 / 0.905
     - 1.032 / 1.036
   * - ss, wcs passives
     - 125 C, 1.08 V (ratio)
     - 1.368 / 1.344
     - 1.091 / 1.099
   * - ss, wcs passives
     - 125 C, 1.32 V (ratio)
     - 1.162 / 1.105
     - 0.966 / 0.968
   * - ff, bcs passives
     - 27 C, 1.2 V (mV pp)
     - 15.35 / 14.88
     - 15.23 / 14.54
   * - ff, bcs passives
     - -40 C, 1.08 V (ratio)
     - 0.921 / 0.964
     - 1.042 / 1.044
   * - ff, bcs passives
     - -40 C, 1.32 V (ratio)
     - 0.854 / 0.884
     - 0.977 / 0.980
   * - ff, bcs passives
     - 125 C, 1.08 V (ratio)
     - 1.435 / 1.368
     - 1.195 / 1.230
   * - ff, bcs passives
     - 125 C, 1.32 V (ratio)
     - 1.310 / 1.240
     - 1.098 / 1.122

Eight of the twelve cases lie within 0.88 to 1.12. The four others are hot
or at 1.08 V: tt at 125 C and 1.08 V (1.119 and 1.135), ss at -40 C and
1.08 V (1.121 and 1.125), and ff at 125 C with 1.08 V (1.195 and 1.230) and
with 1.32 V (1.098 and 1.122). The chain's gain falls with the supply (from
1.2 to 1.08 V at tt and 27 C the filter's gain falls 2.3 % in the model
bench and each gain stage's 2.0 % in ``benches/blocks/gain_ac.sp``), and at ff the detector's conversion grows hot faster
than the tap falls. This stands open in ``signoff/pending``.

The model bench at tt and 1.2 V gives each part's share of the drift, in
log percent of the threshold (``runs/drift.txt`` and
``runs/drift_landed.txt``, 2 MHz range). At 125 C the filter's centre gain,
the two stages, the detector's conversion, the tap and the comparator give
+1.5, -0.1, -0.3, +11.0, -8.9 and +2.3 after (+5.0 in all), against +10.9,
+5.7, +4.9, +10.5 and -10.5 before the flattening (+22.6 in all), so the
chain no longer adds to the detector's conversion, and the tap's fall offsets
most of it.

Interferers and ripple on VDD
-----------------------------

A strong tone outside the band still adds a little to the detected
amplitude, because the second-order filter passes a few percent of it.
With 60 mV pp at a tenth of the centre in either range, a tone at the centre
set FLAG within 50 us from 0.95 of the tt threshold reading and left it low
at 0.90, so such an interferer lowers the threshold by about 5 %, 0.8 mV pp.
With 60 mV pp at ten times the centre, FLAG set only at the reading itself.
A steady tone alone at 0.95 of the reading leaves FLAG low for 100 us
(``make steady-tones``).

.. list-table::
   :header-rows: 1

   * - Range and interferer
     - Lowest tone that set FLAG
     - Highest tone that left FLAG low
   * - 2 MHz range, 60 mV pp at 200 kHz
     - 15.75 mV pp (0.95)
     - 14.93 mV pp (0.90)
   * - 2 MHz range, 60 mV pp at 20 MHz
     - 16.38 mV pp (1.00)
     - 15.56 mV pp (0.95)
   * - 20 MHz range, 60 mV pp at 2 MHz
     - 15.25 mV pp (0.95)
     - 14.45 mV pp (0.90)
   * - 20 MHz range, 60 mV pp at 200 MHz
     - 15.98 mV pp (1.00)
     - 15.19 mV pp (0.95)

The tone amplitudes are measured at the pin, and the fractions are of the
threshold bench's reading at tt on schematic netlists, 16.38 and 15.98 mV pp
(``make two-tone``, ``runs/two_tone.csv``, 50 us a run).

VDD is a quiet analog rail. A tone on VDD at the centre with VMON quiet set
FLAG from 80 mV pp in the 20 MHz range (60 mV pp left it low), and no tone
up to 200 mV pp set it in the 2 MHz range, against 60 and 80 mV pp before
the replica gate took VBP through a filter (``make vdd-tone``,
``runs/vdd_tone.csv``, tt, schematic netlists, 50 us a run, tones of 20, 40,
60, 80, 100, 150 and 200 mV pp).

False flags
-----------

The false-flag record was made on the circuit before its filter and gain
stages were flattened over temperature and before the gain ahead of the
detector was lowered, and was not run again, so its figures describe that
circuit. The method holds for this one.

The model predicts, for one part, the probability that FLAG sets within a
record under a steady tone below its threshold. The detected amplitude moves
with the in-phase part of the in-band noise, filtered by the detector and its
string-top filter. FLAG sets at the first upcrossing of the part's set level
by that envelope, and the hysteresis then keeps it set until the envelope
falls through the release level. Mismatch is not noise, so it is given apart
as the share of parts whose set level lies below the tone, from the threshold
sigma of the 30 mismatch samples (0.69 and 0.73 mV pp at slow_cold).

At tt, with the noise of the transistors from ``.noise`` (``make
false-flags``, ``runs/false_flags_prediction.txt``):

.. list-table::
   :header-rows: 1

   * - Tone
     - Range
     - FLAG sets within 1 ms, 1 s, 1 h
     - Share of parts set below the tone
   * - 8 mV pp
     - 2 MHz
     - below 1e-200 in each
     - 8e-29
   * - 8 mV pp
     - 20 MHz
     - below 1e-200 in each
     - 9e-22
   * - 0.8 of the threshold (12.5 mV pp)
     - 2 MHz
     - below 1e-200 in each
     - 2.9e-6
   * - 0.8 of the threshold (12.0 mV pp)
     - 20 MHz
     - 6e-44, 6e-41, 2e-37
     - 2.2e-5

The envelope noise is 44 uV rms over 254 kHz in the 2 MHz range and 102 uV
rms over 1.76 MHz in the 20 MHz range, against a gap of 1.5 mV peak to the set
level at 0.8 of the threshold, so a quiet part practically never flags. The
spread of the set level between parts dominates, and noise on the rail
itself, which the macro cannot tell from ripple, adds to the tone.

The prediction was checked against seeded transistor runs in the 20 MHz range
at tt (schematic netlists, ``make false-flags``, ``runs/false_flags.csv``).
Each run reads its threshold from the ramp (15.46 mV pp), then plays a tone
0.9 or 1.0 mV pp below that reading for 20 us with white noise of 67.5
nV/rtHz added to the rail, the macro's own input-referred density at the
centre. FLAG set in 11 of 12 runs at 0.9 mV pp and 3 of 12 at 1.0 mV pp. An
earlier run of the same script at 1.0 and 1.2 mV pp set FLAG in 3 and 0 of
12, and the gaps were then moved to where the count is neither 0 nor 12. The
model predicts 11.8 and 8.7 when it takes its own steady threshold
(14.98 mV pp) as the set level, and almost none when it takes the ramp
reading, because the steady set level lies about 0.5 mV pp below the
reading. Near the set level the count is steep, so a shift of 0.1 mV pp in
the set level changes it several times over, and the model errs on the side
of more false flags.

Plots
-----

The plots are drawn by ``scripts/plot_datasheet.py`` with the label "CI run
of commit bbbddf3", as ``make datasheet-plots`` draws them, from the folder
that ``signoff run signoff/hiprim.toml`` left in ``build/signoff/hiprim`` in
the CI run of commit bbbddf3, and from ``runs/crossings.csv``. Each names its
run in its caption. They show the circuit before the tap DAC and were not
drawn again. The table above holds this circuit's figures.

.. figure:: datasheet/filter_response.png

   Gain from VMON to the band-pass output in both ranges at the three
   corners (bench ac).

.. figure:: datasheet/threshold_corners.png

   Threshold in both ranges at the three corners, at the crossings and with
   IBIAS at 0.9 and 1.1 times, with the 13 to 25 mV pp design window.

.. figure:: datasheet/threshold_mismatch.png

   Threshold of the 30 mismatch samples at slow_cold in both ranges.

.. figure:: datasheet/set_time.png

   Set time against the ripple at the pin, at the measured centre of each
   range (benches flag_low and flag_high).

.. figure:: layout_hiprim_detector_pair.png

   hiprim_detector_pair, 83.3 x 53.0 um.

.. figure:: layout_hiprim_replica_tap.png

   hiprim_replica_tap, 98.4 x 44.6 um.  The unit array runs along the
   bottom, with the two strings' units interleaved in pairs and the 32 tap
   straps leaving the lower edge.

.. figure:: layout_hiprim_comparator.png

   hiprim_comparator, 54.0 x 30.3 um.

.. figure:: layout_hiprim_tap_mux.png

   hiprim_tap_mux, 67.6 x 27.7 um. The taps enter along the bottom, the
   tree's levels are rows with OUT at the top, and the select inverters sit
   in their own well at the left.

The layout pictures are drawn by ``python3 layout/plot_layout.py CELL`` from
the GDS that ``make layout`` writes.

Sources of the figures
----------------------

.. list-table::
   :header-rows: 1

   * - Column
     - Command
     - Netlists
   * - Extracted
     - ``signoff run signoff/hiprim.toml``, run by ``.ci/run`` on a clean clone of commit b5e2702
     - drawn core extracted, other blocks as schematics
   * - Model at tt
     - the model bench, ``python3 -m model.bench``, in the same CI run
     - drawn core extracted
   * - Model at slow_cold and fast_hot
     - ``make model-corners`` (``runs/model_corners.txt``), on the circuit just before the tap DAC
     - drawn core extracted
   * - Crossings
     - ``make crossings`` (``signoff run signoff/records/crossings.toml``), and ``signoff run signoff/hiprim_crossings.toml`` in CI
     - drawn core extracted
   * - Drift
     - ``make drift`` (``signoff run signoff/records/drift.toml``)
     - drawn core extracted
   * - Trim
     - ``signoff run signoff/hiprim_trim.toml`` in the same CI run, and ``make trim-record`` (``signoff run signoff/records/trim.toml``)
     - drawn core extracted
   * - Two tones, VDD tones, steady tones
     - ``make two-tone``, ``make vdd-tone``, ``make steady-tones``
     - schematics
   * - False flags
     - ``make false-flags``
     - schematics

The sign-off command labels runs with the drawn core extracted "schematic" in
its tables, because only the four drawn cells have layouts. The model bench
prints the fitted parameters beside its prediction: centre, Q and gain of the
filter, the gain of each stage at the centre, the share of the tone that
reaches the detector gate, the device's slope factor, the tap offset, the
comparator's offset and hysteresis, and the noise.
