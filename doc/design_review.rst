HIPRIM design review
====================

The plan was reviewed before any design work, and a second review of the plan
followed. Each row below gives the failing case that was found, its severity,
the fix that is built, and the bench or run that would fail if the fault came
back. Bench names are those of ``signoff/hiprim.toml``, and crossing rows
those of ``signoff/hiprim_crossings.toml``. Where the run that covers a case
is not built yet, the row says so, and the case stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one common-mode level at 1.08 V and -40 C, the gain stages' PMOS
       tails leave saturation and a 40 mV pp tone never sets FLAG.
     - serious
     - Two levels from ``hiprim_bias``: VCM for the filter's NMOS pairs and VBP
       for the gain stages' PMOS pairs.
     - flag_low and flag_high at slow_cold (rows flag_set_low to
       flag_quiet_high), and the crossing run at ss, 1.08 V, 125 C in
       ``runs/crossings.csv``.
   * - R2
     - A 1 kohm range switch and the OTA output conductances add 12 uS of
       damping in the low range, so Q falls to 1.56 and the two ranges'
       thresholds differ by about 20 %.
     - serious
     - Range switches under 200 ohm at slow_cold, and Q and the centre gain set
       against the whole damping at V1.
     - ac at every corner (q_low, q_high) and the project row
       threshold_range_split (at most 10 %).
   * - R3
     - Gain stages of x3.3 within 10 % at 100 MHz need 120 uA each, close to
       the supply limit.
     - serious
     - Filter gain of 4 and two stages of 2.3 with 230 MHz of gain-bandwidth,
       gain set by rppd ratios.
     - supply at tt (row supply_current), flag_high at fast_hot, threshold at
       every corner.
   * - R4
     - At power-up the couplers' settling is amplified in band and reaches the
       signal detector only, so FLAG rises on a quiet rail.
     - serious
     - ``hiprim_hold`` holds FLAG low from power-up and shorts the bias
       resistors of the coupler, both gain stages and both detectors meanwhile.
       Its timer needs no IBIAS.
     - startup at every corner (rows startup_quiet and startup_ready).
   * - R5
     - After a power-up in the 20 MHz range, the floating bottom plates of the
       switched capacitors are grounded at the first RANGE change, and the
       filter rings long enough to set FLAG.
     - serious
     - Every switched bottom plate is bled to VSS through about 2 Mohm of
       rhigh, and every RANGE edge restarts the hold.
     - startup, which powers up with RANGE = 1 and switches it at 25 us and
       40 us.
   * - R6
     - A short detector device leaves saturation at the trip point at ff and
       125 C, and the threshold window cannot hold.
     - serious
     - A long detector device with at least 4 UT left at the trip point, a
       shorter lift, and a threshold window split into detector, gain stages
       and centre gain.
     - flag_low and flag_high at fast_hot, the threshold window rows at every
       corner, and the threshold at the crossings in ``runs/crossings.csv``.
   * - R7
     - The hold ripple at the comparator was larger than the hysteresis, so
       FLAG toggled at the tone frequency just above the threshold.
     - serious
     - Matched filter capacitors on both string tops.
     - threshold, whose project rows threshold_chatter_low and
       threshold_chatter_high fail on any FLAG edge after the first rise.
   * - R8
     - The mismatch budget of the threshold summed to more than its share and
       left out the filter's tail mirrors.
     - minor
     - A shorter lift, filter tail mirrors of at least 40 um2, and a gain
       mismatch line in the budget.
     - threshold with 30 samples at slow_cold (rows threshold_sigma_low and
       threshold_sigma_high).
   * - R9
     - With an input Gm of 40 uS the noise in the 20 MHz range exceeded its
       budget.
     - minor
     - Input Gm of 80 uS.
     - noise (stretch rows).
   * - R10
     - A failed operating point can leave the latch high, so a set time of 0
       passes, and the start-up run was exactly as long as its limit.
     - serious
     - Every tone bench checks, just before its tone, that HOLD has ended,
       FLAG is low and the signal string top sits within 5 mV of the replica
       string top, and prints a failing figure otherwise. Each run ends just
       past its limit.
     - the tone benches, and the planted fault that swaps the comparator's
       inputs, which must fail typical_flag_set_high.
   * - R11
     - The tolerance of IBIAS was unstated, and with IBIAS open FLAG floated.
     - minor
     - IBIAS is 10 uA plus or minus 10 %, the hold runs without IBIAS, and a
       weak pull in the comparator sends FLAG high once the hold ends when the
       bias is lost.
     - the crossing runs at 0.9, 1.1 and 0 times IBIAS in
       ``runs/crossings.csv``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - On a 100 us supply ramp the RC timer ends the hold before any bias
       flows, so FLAG can rise on a quiet rail.
     - serious
     - A supply level detector that needs no IBIAS keeps the timer capacitor
       discharged until the supply can bias the macro.
     - the project row startup_slow_quiet (bench startup_slow) at every
       corner.
   * - S2
     - Row 1 asks for extracted layout, but the flag benches run on schematics,
       so row 1 could be reported met without having been shown.
     - serious
     - flag_low and flag_high must run with the extracted detector pair,
       replica tap and comparator in the top.
     - flag_low and flag_high run with the three drawn cells extracted (their
       ``layout`` keys in ``signoff/hiprim.toml``).
   * - S3
     - String-top capacitors of 1 pF cut the hold ripple only 2.4 times at the
       lowest allowed centre, leaving more than half the hysteresis.
     - serious
     - String-top capacitors of 2.7 pF and 0.27 pF.
     - threshold_chatter_low and threshold_chatter_high at every corner.
   * - S4
     - The 5 mV rest window rejects over a quarter of good mismatch samples,
       which truncates the threshold's distribution.
     - serious
     - The threshold bench checks settling instead (under 1 mV of change in
       the last microsecond before the ramp), keeps every sample, and fails
       the run on an unsettled one.
     - the threshold reading's own tests, and the 30-sample threshold rows.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The threshold follows temperature and IBIAS: 15.5, 18.5 and 27.3 mV pp
       at tt and -40, 27 and 125 C, and 37.7 mV pp at ff, 1.08 V, 125 C, close
       to the 40 mV pp that must set FLAG.
     - serious
     - A stacked short detector that stays weakly inverted, a tap of 85 %
       rhigh, VCM at 0.55 of VDD, an NMOS lead resistor in the filter and a
       20 MHz trim capacitor (design notes, "Threshold window").
     - project rows threshold_window_low and threshold_window_high at every
       corner, crossing_threshold_window_low and _high at the two hot
       crossings at 1.08 V, and ``runs/crossings.csv``.
   * - P2
     - A deselected capacitor hung from its node through a 2 Mohm bleed, so
       the 20 MHz reading depended on the ramp rate and a steady 16 mV pp
       tone set FLAG after 24 us.
     - serious
     - Each deselected plate is tied to its own node by a switch in the
       20 MHz range and to VSS in the 2 MHz range. The bleeds are gone.
     - project rows threshold_rate_low and threshold_rate_high (benches
       threshold_rate_low and threshold_rate_high at tt), and ``make
       steady-tones``.
   * - P3
     - HOLD ended at 20.8 us at the ff crossings, after the benches' fixed
       kick and tone start of 20 us.
     - serious
     - Every kick and tone starts 4 us after HOLD falls, counted by the
       bench from HOLD itself.
     - project row startup_hold (7 to 22 us) at every corner, and
       ``runs/crossings.csv``.
   * - P4
     - The two ranges' thresholds split by 12.7 % at ss, 1.08 V, 125 C.
     - serious
     - As P1.
     - threshold_range_split at every corner and ``runs/crossings.csv``.
   * - P5
     - With IBIAS open FLAG goes high once the hold ends.
     - none
     - None needed.
     - the crossing run at tt with IBIAS at 0 (startup.quiet_us below the
       run length).
   * - P6
     - A triangle is judged by its in-band fundamental, 0.81 times its
       peak-to-peak.
     - minor
     - None in the circuit. The datasheet and the README state it.
     - the datasheet, section "Using the macro".

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - An rhigh and cap_cmim timer spreads about three times over corners, so
       a hold of 10 to 15 us cannot be held.
     - serious
     - A hold window of 7 to 22 us, and benches that start a set time after
       HOLD falls.
     - startup_hold at every corner and ``runs/crossings.csv``.
   * - L2
     - A tap corrected with rhigh brings in rhigh's process spread.
     - serious
     - Not followed. The tap is 85 % rhigh, because an rppd tap leaves the
       threshold without a temperature correction. The rhigh spread is
       carried by the corners and crossings with bcs and wcs passives, which
       hold the window (design notes, "Threshold window").
     - threshold_window_low and threshold_window_high at every corner, and
       the crossing rows.
   * - L3
     - A fast bleed on the deselected capacitors would load the 20 MHz path
       and cut Q below 1.5 at fast_hot.
     - serious
     - No bleed. The plates follow their nodes through switches.
     - q_high at every corner, and threshold_rate_high.
   * - L4
     - The false-flag prediction mixed mismatch with noise and left out the
       hysteresis.
     - serious
     - The model gives one part's probability that FLAG sets within a
       record, from the envelope noise and its rms bandwidth, the gap to the
       part's set level and the first upcrossing, which the hysteresis makes
       final. Mismatch is reported apart, as the share of parts whose set
       level lies below the tone.
     - ``tests/test_model.py`` (a synthetic envelope with a known gap, noise
       and hysteresis, counted against the prediction) and ``make
       false-flags`` (seeded transistor runs in the 20 MHz range at tt,
       recorded in ``runs/`` beside the prediction).
   * - L5
     - Extracted cells and new rows push CI past 30 minutes.
     - serious
     - Runs stop as soon as the tone window ends after HOLD falls, and
       ``.ci/run`` prints each configuration's time and each bench's CPU
       time. Coarse steps before the tone were tried and not kept. The
       transient benches use the default sparse solver, which took a fifth
       of KLU's Newton iterations during the hold; the start-up bench, whose
       RANGE edge stopped that solver at two crossings, keeps KLU. The
       threshold benches find the centre and ramp the tone on one
       power-up, and the ramp-rate bench is split by range so that its runs
       do not end the main configuration alone.
     - CI's own wall time, printed by ``.ci/run``: 2460 s on 8 cores for
       commit 84d4ab4 and 2899 s for commit 2f72c48 with the model bench,
       above the 30-minute aim. The threshold bench's 33 runs took 10432
       and 11607 CPU seconds. With the default solver, commit c28a7fb took
       1646 s and commit 703082d 1828 s. With one power-up a range, commit
       7af8b73 took 1324 s, its threshold bench 4450 s of runs added up,
       and commit cc7f1fd 1353 s.

Review of the landed macro
--------------------------

The landed macro was run again at cases that CI did not run: tt at -40 and
125 C, the crossings with IBIAS at 0.9 and 1.1 times, pairs of tones, and
tones on VDD with VMON quiet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At tt and -40 C the 20 MHz centre is 21.77 MHz, and the threshold
       bench, whose step limit was fixed from the nominal period, ended the
       run short and gave no reading.
     - serious
     - A range whose centre is too high for the step limit is run again from
       power-up with a step of a 32nd of the centre's period.
     - crossing_threshold_window_low and _high at tt_cold and
       ff_cold_high_bcs (ff, 1.32 V, -40 C, bcs passives) in
       ``signoff/hiprim_crossings.toml``, and ``make crossings``.
   * - V2
     - At ff, 1.08 V, 125 C with wcs passives and IBIAS at 1.1 times the
       threshold read 25.8 and 25.3 mV pp, past the window of 13 to 25.
     - serious
     - The chain's gain is flattened over temperature (V6), the gain ahead
       of the detector is lowered so that the second stage compresses less
       at the window's upper end, and the tap places the threshold between
       the crossings' two ends (design notes, "Less gain ahead of a smaller
       tap").
     - crossing_threshold_window_low and _high at ff_hot_low_ibias_1.1, and
       crossing_low_ibias_window_low and _high at ff, 1.32 V, -40 C, bcs
       passives with IBIAS at 0.9 times, in
       ``signoff/hiprim_crossings.toml``, and ``make crossings``.
   * - V3
     - The detector pair was drawn side by side (dummy, M1S, M1R, dummy and
       MB1, M2S, M2R, MB2), so a gradient offsets the two detectors.
     - serious
     - Each detector stack and each PMOS source is split in halves in an
       ABBA row with dummies at both ends, the mirror diodes are halved at
       the row's ends, and the two halves' STACK nodes are joined.
     - LVS and DRC of ``hiprim_detector_pair`` and its rest_mismatch row
       (``signoff/hiprim_detector_pair.toml``), and every macro bench, which
       runs the cell extracted. No bench applies a gradient.
   * - V4
     - The threshold at tt read 15.5 to 15.9 mV pp, not 18.
     - minor
     - The untrimmed threshold is placed by the tap where the window holds
       at the crossings' two ends, near 17 mV pp at tt. A trimmed threshold
       at 18 needs the tap DAC, which is not built yet.
     - threshold_window_low and _high at every corner and crossing. The trim
       bench that would cover the trimmed figure is not built yet
       (``signoff/pending``, trimmed_threshold).
   * - V5
     - A 60 mV pp interferer a decade below the 2 MHz centre lowered the
       threshold by 1 to 2 mV pp.
     - minor
     - None in the circuit, since the filter's order is specified. The
       datasheet gives the shift.
     - ``make two-tone`` (``runs/two_tone.csv``) and the datasheet.
   * - V6
     - The threshold rose 26 % from 27 to 125 C at tt, because the chain's
       gain fell 19 %, which a trim at one temperature cannot remove.
     - serious
     - Filter integrators apart from the damping OTAs, rhigh beside GIN's
       degeneration, and gain stages with an rhigh core in their
       degeneration (design notes, "Threshold over temperature").
     - ``make drift`` (``runs/drift.txt``). The trim bench is not built
       yet.
   * - V7
     - A tone on VDD at the centre set FLAG from 60 mV pp (2 MHz range) and
       80 mV pp (20 MHz range) with VMON quiet.
     - minor
     - The replica gate takes VBP through a low-pass. The datasheet gives
       the level.
     - ``make vdd-tone`` (``runs/vdd_tone.csv``) and the datasheet.

Review of the plan for the modes
--------------------------------

These findings concern the trimmed threshold, which is built, and the
readout, which is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A readout step moves INR by about 14 mV through the shared string and
       can set FLAG.
     - serious
     - A 3 pF capacitor on INR behind the flag mux, returned to the
       replica's top so that a RANGE edge stays common to both comparator
       inputs. With the mux and the string above the tap it gives a time
       constant of about 0.5 us, which settles within the hold. Whether it
       cuts the readout's kick enough, and each readout trial starting from
       the readout comparator's low state, come with the readout.
     - The mux cell's settling row (a full-scale code step settles within
       7 us, ``signoff/hiprim_tap_mux.toml``) and the startup bench's
       RANGE edges. The readout bench's flag_edges row is not built yet
       (readout).
   * - D2
     - A trim taken from the readout lies up to a step below 18 mV pp.
     - serious
     - The trim uses FLAG's own comparator, stepping the code down from 31
       under 18.18 mV pp (18 mV pp plus half a step) at the centre.
     - The trim bench at every corner: rows trim_code_low and _high, and
       trimmed_threshold_low and _high.
   * - D3
     - One trim code cannot serve both ranges.
     - serious
     - A trim code per range, TRIM_LOW and TRIM_HIGH, selected by RANGE in
       ``hiprim_trim_select``.
     - The trim bench's code rows. Each range is searched with the other
       range's code held at 31, so with the selection crossed the search
       would see code 31 throughout and end at code 0, which the rows
       refuse. No planted fault exercises this.
   * - D4
     - The DAC's scale and step were wrong, and the chain clips above about
       19 mV pp at slow_cold.
     - serious
     - The DAC spans 0.60 to 1.84 times the nominal offset in units of 0.040
       of it, a step of about 2 % of the threshold near 18 mV pp. The
       readout's range and clipping come with the readout.
     - ``make trim-record`` (the threshold at codes spread over the DAC at
       tt). The readout bench's code_slope_error is not built yet
       (readout).
   * - D5
     - Centring at 18 mV pp breaks the untrimmed window at the worst
       crossing.
     - serious
     - CODE_NOMINAL (code 10) taps the string at the untrimmed offset, which
       holds the window everywhere, and the trim brings a part to 18 mV pp.
     - threshold_window_low and _high at every corner and the crossing rows
       with IBIAS at 0.9 and 1.1 times, all with both codes at CODE_NOMINAL.
   * - D6
     - The logic is not reset if DVDD rises late.
     - minor
     - A supply detector on DVDD that resets the logic.
     - not built yet (readout).
   * - D7
     - A PMOS-only mux does not turn on at the lowest taps at slow_cold.
     - minor
     - The taps lie at 0.35 V or more at every corner (0.67 to 0.75 V at
       slow_cold), where a PMOS switch with its gate at VSS and its well on
       the string's top is on, so the tree is PMOS throughout and needs no
       transmission gates.
     - The mux cell's rows at slow_cold: tap_error and the settling of a
       code step from 0 to 31.
   * - D8
     - The muxes about double the device count and CI's time.
     - minor
     - One macro run was timed with the flag mux before the rest was built:
       the threshold bench at tt went from 113 s to 200 s on schematics.
     - CI's wall time, printed by ``.ci/run`` and recorded in the README.
