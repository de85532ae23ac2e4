HIPRIM design notes
===================

These notes record the design failures met while the first cut was built,
each with its cause and the fix. Block figures come from the block benches
under ``benches/blocks`` (``benches/blocks/run CORNER DECK``), and macro
figures from ``signoff sim signoff/hiprim.toml BENCH --corner CORNER``, all on
schematics with estimated wire loads.

Band-pass filter and bias
-------------------------

OTA output conductance
   A short input pair at a drain-source voltage of about 0.27 V gave 2.4 to
   3.4 uS of output conductance for 37 uS of Gm, so the damping OTA was only a
   minority of the whole damping. The integrator pairs became 3/0.75 um, and
   the input OTA a long 1 um pair.

Phase lag of long input devices
   Longer input devices lagged 5 to 6 degrees at 20 MHz, through Cgs and the
   degeneration, and the lag grew hot, so Q rose in the 20 MHz range. The
   integrator pairs stay short, and an rppd of about 0.55 kohm in series with
   the fixed C1 and C2 equalises Q between the ranges.

Range switch leakage
   Range switches of 24/0.13 um leaked 1.2 uS at fast_hot. Through the
   3.6 pF capacitor, which is nearly a short at 20 MHz, that conductance sits
   on V1, and Q fell by 20 % in the 20 MHz range. The switches are now 5 um
   wide (about 150 ohm at slow_cold).

Mirror ratio with unequal fingers
   Tails built from fingers of other widths than the reference diode's
   mirrored 23 % off, by an amount that moved with the corner. Every tail and
   the diode are now identical 6/12 um fingers, counted by ng.

Gain difference between the ranges
   The bleed resistors' loss gave the 20 MHz range 4 % less gain than the
   2 MHz range. A 220 fF capacitor across the input OTA's degeneration
   restores it.

NMOS sink mirror
   Sinks with 2/2 um fingers ran 17 % high through DIBL, because their drains
   sit 0.3 V above the diode. Fingers of 2/6 um raise the diode's VGS and cut
   the error to the 4 to 10 % left at the top of the drain window.

Static offset on V2 (open)
   The OTAs' natural output level, VDD less a PMOS VSG, lies far from V1, so
   the integrator OTA carries about 3 uA of output-conductance current and V2
   sits 67 mV off at fast_hot. The 40 mV pp tone is then compressed by 6 %
   with 1.4 % second harmonic. A wider integrator OTA lowered Q without easing
   the drift, and was taken back.

Gain stages and detectors
-------------------------

Gain stage output conductance
   The first stage gave 1.44 instead of 2.3, because the output conductances
   of a 0.13 um pair and a 0.5 um mirror sat across the shunt. The pair is now
   0.2 um long, the mirror 2 um, and the shunt was rescaled.

Fixed VBP
   A fixed VBP of 0.35 V left 0.13 V across the gain stages' tails at
   slow_cold, where the pair's VSG at 35 uA is 0.60 V. A fixed VBP of 0.25 to
   0.30 V instead clipped the second stage's output at fast_hot and raised the
   threshold there to 67 mV peak at V1. ``hiprim_bias`` now makes VBP one PMOS
   VSG and 0.25 V below VDD, from a 4 uA sink through a PMOS diode at the
   pair's current density and a 62 kohm rppd.

Long detector device
   The 0.5/4 um detector device converts like a strong-inversion device and
   needed about 300 mV at the gate for a 115 mV drop, which put the threshold
   at about 75 mV peak at V1. The device is 1/1.5 um, with dV_th of about
   72 mV. Its VGS at 1 uA at ff and 125 C is about 0.22 V, and the drain keeps
   at least 145 mV, 4.2 UT, at the trip point.

Range switch on the gate resistor
   The 1.8 Mohm section's own capacitance loads the gate in the 2 MHz range.
   The 200 kohm section sits on the gate side, and the two ranges' thresholds
   agree within 3 %.

Block bench with the hold asserted
   The first gain bench ran its ac analysis with HOLD high, so the settle gates
   loaded V1. The benches release the hold before the ac analysis.

Comparator and hold
-------------------

Edge pulse stuck high
   The delayed copy of SHI passed three inverters and came out inverted, so
   the edge detector's output stayed high and the timer was cleared for good.
   The delay path has two inverters.

Timer stuck at 0.72 V hot
   Single 4/0.5 um clear devices leaked about 167 nA each at ff and 125 C, and
   the drop across the timer resistor kept the timer below its trip. Each
   clear device is a stacked pair.

Supply level detector
   Weakly inverted sense devices made the release level follow the threshold
   voltage down to 0.37 V hot. Strongly inverted ones overcompensated, and the
   timer never released at three corners. Intermediate sizes (0.3/6 um NMOS,
   0.5/4 um PMOS) are used, and the level still spreads from 0.50 to 1.04 V
   over the corners and crossings.

Timer sense device
   A 4/0.5 um sense PMOS leaked enough hot to put the trip within 0.1 V of VDD
   and stretch the hold to 25 to 41 us. A 2/0.5 um PMOS against a 0.2/8 um
   NMOS keeps the trip in place and halves the hold's spread with
   temperature.

Comparator hysteresis with temperature
   A weakly inverted 10/2 um input pair gave a hysteresis proportional to
   absolute temperature, with about 1 mV of margin at the edges. A strongly
   inverted 5/4 um pair and a cross-to-diode ratio of 1.21 give 11.2 mV at
   slow_cold and 18.5 mV at fast_hot. The hysteresis is steep in that ratio.

Whole macro
-----------

Operating points at full supply
   At full supply the hold timer and the comparator's latch each have two
   stable states, and with both in the macro the default sparse solver failed
   the operating point for the ac and noise analyses in some runs (gmin and
   source stepping both failed), which voided the run. Removing either block
   let it converge. A shunt of 10 Gohm on every node (``rshunt=1e10`` in the
   configuration's spice options, 0.1 nA per volt), KLU in every bench but
   the noise bench (KLU breaks .noise), and a nodeset of the settled state
   (timer charged, FLAG low) in the ac bench make the nominal corners
   converge.

Operating points in mismatch samples
   With the shunt and KLU, 4 to 7 of 30 mismatch samples at slow_cold still
   failed the full-supply operating point, with NaN in every node. Which
   samples failed changed with the solver and the shunt, and without the
   nodeset the nominal slow_cold point failed too. The transient benches no
   longer need that operating point. They find the centre from the ring after
   a half-sine kick (the undamped frequency, from the ring's period and
   decay), and size their source from the regulator network's transfer,
   while the amplitude is measured at the pin. At tt the ring gives 1.978 and
   20.13 MHz against 2.008 and 20.43 MHz from the ac bench, and at slow_cold
   1.835 against 1.833 MHz. Only the ac bench, with the nodeset, and the
   noise bench, without it, still take operating points at full supply.

Zero-size capacitor under mismatch
   The OTA placed its lead capacitor under an ``.if`` on a parameter that was
   0 for three of the four OTAs. With the mismatch libraries the capacitor was
   built anyway, with zero size, and every mismatch sample failed. The lead
   capacitor is now an instance in the band-pass filter across the input
   OTA's source nodes, which the OTA brings out as ports.

Threshold and set time at fast_hot
   With all gain blocks at their fast_hot low, a 40 mV pp tone in the 20 MHz
   range set FLAG only after 1.26 us (``benches/demo.sp`` moved to the 20 MHz
   range, run with ``benches/blocks/run fast_hot``), against a limit of 1 us.
   The comparator's input gap settles only about 20 mV past the trip there.
   Half of the tap section is now rhigh, so dV_th falls hot and rises cold,
   and flag_high at fast_hot sets in 0.58 us. The threshold at fast_hot is
   still 30.8 and 32.1 mV pp, above the design budget of 13 to 25 mV pp, while
   slow_cold moved from 16.3 to 18.2 mV pp in the 2 MHz range (threshold
   bench). Raising the gain stages' gain hot is the fix still to be made.

Bench step size above 20 MHz
   The 200 MHz rejection tone at a 25th of its period took 6.5 minutes at tt.
   The tone benches cap the step at 2 ns and leave the rest to the error
   control, and the amplitude measured at the pin (61.4 mV pp for 60 asked)
   shows that the tone was kept.
