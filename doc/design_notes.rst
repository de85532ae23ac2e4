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
   the noise bench (KLU breaks .noise; the transient benches later went back
   to the default solver, see Solver in the transient benches), and a nodeset of the settled state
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

Threshold window and hold
-------------------------

The figures in this section up to "Threshold window" come from amplitude
ramps of the threshold bench's kind (120 us in the 2 MHz range, 12 us in the
20 MHz range) run on schematics at tt, -40, 27 and 125 C, slow_cold,
fast_hot and the three crossings, with design variants held in uncommitted
copies of the netlists. They steered the design and are not sign-off
figures. The committed figures are those of ``signoff run`` and of
``make crossings``.

Slow poles of the deselected capacitors
   In the 20 MHz range each 3.6 pF, 14.4 pF and 2.43 pF capacitor hung from
   its node through a 2 Mohm bleed, which left doublets of several
   microseconds, and the threshold reading depended on the ramp rate. Each
   deselected plate is now tied to its own node through a switch driven by
   SHI (a transmission gate at V1, V2 and the string tops, an NMOS at the
   detector drains), and goes to VSS through the SLO switch in the 2 MHz
   range. The bleeds are gone. The bleed resistors' own capacitance had been
   loading the plates, so the 20 MHz centre rose from about 20.1 to 21.6 MHz
   at tt. C1 and C2 grew by about 10 % to bring it back to 20.3 MHz (ac at
   tt).

Kicks and tones inside the hold
   The benches started their kicks and tones at a fixed 20 us, which fell
   inside the hold at the ff crossings. Each bench now counts the time since
   HOLD fell with an integrator of its own (``since`` in the fixture), starts
   its kick or tone 4 us after the fall, and stops the run at the end of its
   window.

Coarse steps before the tone
   A run with a 200 ns step limit until the tone, and the limit of a 25th of
   the tone period after it, was slower than one with the fine limit from
   the start (84 s against 66 s for the 20 MHz flag bench at tt). The power-up
   needs many Newton iterations at large steps, and a kick shorter than the
   step was stepped over once. The benches keep the fine limit and save time
   by stopping at the end of each window instead.

Filter gain at 1.08 V
   With VCM fixed at about 0.6 V, the filter's gain at 1.08 V and 125 C was
   11 % below its gain at 1.32 V, because the OTAs' outputs, which rest near
   VCM, came close to VDD less a PMOS VSG and their output conductance rose.
   VCM as VDD less a fixed 0.45 V held the gain across supply, but its rppd
   drop shrank at bcs and lowered the 2 MHz gain at fast_hot. A divider at
   0.55 of VDD holds both. VCM at 0.5 V below VDD starved the tails at
   slow_cold (20 MHz filter gain 2.48 instead of 3.9) and was not kept.

Detector conversion over temperature
   The 1/1.5 um detector device runs in moderate inversion at 1 uA. Its drain
   fell by 81 mV at 27 C but only 62 mV at 125 C for the same 188 mV of gate
   amplitude, and the gate amplitude at the trip grew by 22 % at ff, 1.08 V,
   125 C. The larger gate swing then compressed the second gain stage, whose
   output range at 1.08 V is about 0.55 V. A stack of two 1.5/0.25 um
   devices keeps the high threshold voltage of a short channel, so it stays
   weakly inverted at 1 uA with a drain of 230 mV at ff and 125 C. Its drain
   falls by 104 mV at 27 C and 90 mV at 125 C for 190 mV of gate amplitude.
   A wider weak-inversion device (10/1 um) left only 60 mV on the drain at ff
   and 125 C, and a wider gain-stage mirror for more swing lowered the gain
   and was taken back.

Threshold window
   The first cut read 15.5 to 37.7 mV pp over temperature and the crossings.
   Three variants were simulated, each at all eight conditions in the 20 MHz
   range. VCM following VDD alone gave 15.9 to 31.8 mV pp. A tap wholly of
   rhigh in place of the half rhigh, half rppd tap gave 17.0 to 31.4 mV pp.
   The stacked short detector gave 13.4 to 21.8 mV pp (20 MHz) and 14.1 to
   23.8 mV pp (2 MHz), but the 2 MHz threshold ran 17 % above the 20 MHz one
   at fast_hot. The kept design combines the stacked detector, a tap of 85 %
   rhigh (59 kohm rhigh and 10 kohm rppd), a shorter rppd lift, no lead
   capacitor on the input OTA, an NMOS in place of the rppd lead resistor Rz
   (its resistance rises hot with the integrators' lag, so the 20 MHz gain
   follows the 2 MHz gain more closely), and VCM at 0.55 of VDD. It read 14.3
   to 23.8 mV pp in the 2 MHz range and 14.7 to 23.5 mV pp in the 20 MHz
   range, with the two ranges within 7.5 % of each other.

Two ranges at the slower ramp
   The threshold bench's first ramps (0 to 48 mV pp over 120 us and 12 us)
   moved by 2.2 % and 4.4 % when their rate was halved, so they now run from
   10 to 28 mV pp over 90 us and 20 us. The slower 20 MHz ramp read lower,
   and the two ranges split by 10.6 % at fast_hot (threshold bench,
   ``signoff sim signoff/hiprim.toml threshold --corner fast_hot --samples 0``,
   drawn cells extracted). The 2 MHz gain falls more from slow_cold to
   fast_hot than the 20 MHz gain, because the rhigh gate resistor's
   high-pass corner rises at bcs and 125 C. A 100 fF capacitor on the first
   gain stage's output trims the 20 MHz gain, and the split is 8.2 % at both
   slow_cold and fast_hot (same bench). A larger gate resistor would remove
   the cause, but it would lower the detector loop's damping at slow_cold,
   which a hand estimate already puts near 0.43. The tap's rhigh brings its
   process spread into the threshold, which the corners with bcs and wcs
   passives include. With IBIAS from a bandgap over rppd the rhigh share
   would not track the reference. An rppd-only tap, which would track it,
   was not simulated. From the sensitivities above it would read about
   33 mV pp at ff, 1.08 V, 125 C, because it gives the threshold no
   temperature correction.

Static offset on V2 (bounded)
   With VCM at 0.55 of VDD, the mean of V2 at the trip lies within 35 mV of
   VCM at the eight conditions (2 MHz ramps of the kept design), against
   67 mV at fast_hot in the first cut.

Operating point at slow_cold
   With the drawn cells extracted, the ac and noise benches' full-supply
   operating point failed at slow_cold with gmin and source stepping and the
   transient operating point alike, with the hold's supply detector close to
   its release level there. Nodesets of the settled hold did not help. A
   reltol of 1e-2 for these two benches converges at every corner, and the
   centre, Q and noise agree to five digits with the runs at 1e-4 at tt and
   fast_hot (``signoff sim signoff/hiprim.toml ac --corner CORNER``). The
   transient benches do not take this operating point.

CI time
   ``.ci/run`` on a clean clone of commit 84d4ab4 took 2460 s on 8 cores,
   against an aim of 30 minutes. With the model bench, the two extra set
   times of each flag bench and the second circuit fault, commit 2f72c48 took
   2899 s, with the benches listed longest first; its threshold bench took
   11607 CPU seconds, up to 428 s a run. The main configuration took 2153 s, and its
   threshold bench (three corners and 30 samples at slow_cold) took 10432 CPU
   seconds of it, up to 374 s a run. Each of its four transient runs spends
   its first 13 to 21 us powering up and waiting for the hold at the fine
   step of the following tone, and the ramps had to slow down to read the
   steady-state threshold. Shorter power-up at coarse steps was slower, as
   noted above. Most of that time was the solver's, as the next note shows.

   The ramp's step limit was tried at a 15th, a 45th and a 60th of the tone
   period against the 30th that the benches use (``signoff sim
   signoff/hiprim.toml threshold --corner tt --samples 0``, drawn core
   extracted, each in a copy of the tree). Every other limit took longer,
   5 min 23 s, 5 min 1 s and 5 min 36 s against 4 min 13 s, because the
   error control, not the limit, sets most steps and a looser limit costs
   rejected steps. The readings moved by up to 1 %, so the limit stays.

Solver in the transient benches
   The transient benches used KLU, which the full-supply operating points
   had needed (see Operating points at full supply). Timed by ngspice's
   ``rusage`` on copies of the threshold deck that the CI run of commit
   9b9e051 wrote for slow_cold, sample 21, each of its four runs spent about
   40 s powering up: KLU took about 27 Newton iterations per time step while
   the hold ran. A power-up to 10 us took 18705 iterations and 17 s with KLU
   and 3493 iterations and 3.3 s with the default sparse solver. The whole
   deck took 130 s against 256 s, and the tt deck 124 s against 190 s
   (``ngspice -b`` on the copies, one at a time a core, not committed). The
   readings moved by 0.01 mV pp at most: 15.885 and 15.931 against 15.877
   and 15.930 mV pp at tt, 17.668 and 18.950 against 17.664 and 18.951 at
   sample 21. The transient benches start from 0 V and take no operating
   point at full supply, so they now use the default solver; the ac bench
   keeps KLU for its operating point. ``signoff sim signoff/hiprim.toml
   threshold --corner slow_cold --samples 30`` then passed every sample in
   8 min 13 s wall and 3786 CPU s for 31 runs, with sigmas of 0.688 and
   0.733 mV pp (0.690 and 0.733 with KLU in CI).

   The first CI run with the default solver everywhere (commit 5eecd63)
   took 1265 s, but the start-up bench stopped at ss, 1.08 V, 125 C with bcs
   passives in ``signoff/hiprim_crossings.toml``: ``Timestep too small`` at
   25.15 us at the hold node, where the bench's 200 ns RANGE edge restarts
   the hold, so ``crossing_hold`` had no value there. The start-up bench is
   the only macro bench that switches RANGE during the run. It keeps KLU,
   and ``signoff sim signoff/hiprim_crossings.toml startup --corner
   ss_hot_low`` then gave a hold of 8.019 us, as before. ``.ci/run`` on a
   clean clone of commit c28a7fb then passed in 1646 s on 8 cores: hiprim
   1395 s (spec 1249 s, faults 146 s), hiprim_crossings 196 s; the threshold
   bench's 33 runs took 5984 CPU s, up to 203 s a run. Its figures were those
   of the KLU runs to the digits the README shows, except the 2 MHz threshold
   at fast_hot (20.17 against 20.13 mV pp), the split there (8.9 against
   8.7 %) and the 2 MHz ramp-rate shift (1.26 against 1.11 %). A second
   run, on commit 703082d, passed in 1828 s (hiprim 1534 s, crossings 237 s;
   threshold 6241 CPU s, start-up bench up to 306 s a run), above the aim, so
   the time stays open.

Start-up bench on the default solver (not kept)
   The fixture's HELD and SINCE counters are gated by steps, ``v(xdut.hold)
   > 0.5*v(vdd) ? 1 : 0``, which give the Newton loop no derivative, and the
   stop at 25.15 us came where the RANGE edge restarts the hold. The deck
   that ``signoff sim signoff/hiprim_crossings.toml startup --corner
   ss_hot_low`` wrote for commit 974f7b3, with KLU taken out, stopped there
   again; with each gate a linear slope over 50 mV it ran to 61 us
   (``ngspice -b`` on copies with the sign-off start-up file, not
   committed). A first cut centred each slope on half VDD, where the
   operating point at 0 V sits, and the counters' open capacitors took
   5e15 V there, so no kick or tone came; the slopes were then put each on
   its own side of half VDD. With the slopes and the default solver the
   start-up bench passed at tt, slow_cold, fast_hot and ss, 1.08 V, 125 C
   in 22 to 29 s a run (``signoff sim`` at each corner), against up to 306 s
   with KLU, but the CI run of commit 76d30b7 stopped it at ff, 1.32 V,
   -40 C in the same way, at 25.26 us. The slopes were not the cause, and
   the failure moves with the matrix order: the same deck with two more
   nodes in the fixture (the tone's frequency and amplitude, below) and the
   steps had passed at ss, 1.08 V, 125 C. The start-up bench keeps KLU and
   the counters keep their steps; why the default solver can't follow the
   hold's restart was not found.

Ring and ramp on one power-up
   The threshold bench found each range's centre from a ring after a kick,
   in one run, and ramped the tone at that centre in a second run, each
   from 0 V through the hold. In the 20 MHz range the power-up and the hold
   ran at the ramp's step limit of 1.6 ns. The bench now does both on one
   power-up, and its tt deck took 136 s against 157 s (``ngspice -b`` with
   ``rusage`` on copies of the decks, the two run side by side): the ring
   is read while the run is stopped seven periods after the kick, the tone's
   frequency and amplitude, which the fixture now takes from two node
   voltages, are altered to the centre's values, and the run resumes with
   the ramp starting 4 us after the ring, as the ring starts 4 us after the
   hold. The reading's own guards (FLAG low and the comparator inputs still
   within 1 mV in the last microsecond before the ramp) held in every run
   made this way: tt, fast_hot, and slow_cold with its 30 samples.
   At slow_cold a 12 us gap read the same as the 4 us gap (16.065 and
   17.515 against 16.065 and 17.515 mV pp), so the kick leaves nothing that
   the ramp sees.

   The step limit must be set before the centre is known. A 30th of the
   nominal period read 16.065 and 17.515 mV pp at slow_cold against 16.128
   and 17.540 with a 30th of the centre's period (1.805 and 18.62 MHz there),
   so the reading depends on the step by about 0.4 % in the 2 MHz range.
   The bench takes a 32nd of the nominal period, which is finer than a 30th
   of the centre's period for a centre up to 6.7 % above nominal (the
   highest centre at the corners and crossings is 5.6 % above), and it ends
   a run short, so that the reading refuses it, where the centre is higher
   (``ngspice -b`` on copies of the slow_cold deck, not committed). The
   ramp-rate benches run ring and ramp on one power-up for each of their
   four ramps.

Order of the sign-off runs
   The sign-off command starts the runs in the order of the rows that need
   them, the locked rows first, not in the order of the benches in the
   configuration, as the run folders of the CI run of commit 76d30b7 show.
   The ramp-rate bench, which only project rows need, started 1187 s into
   the main configuration's spec check and ran alone for its last 270 s
   (441 s in all). It is now two decks, one a range, which run side by
   side. That CI run also ran the five configurations at once, to let the
   crossings fill the idle cores at the end; the machine's cores were
   already full, each threshold run took 200 to 240 s against 120 to 150 s
   alone, and the whole run took 1881 s, so the configurations run one
   after another again.

   ``.ci/run`` on a clean clone of commit 7af8b73, with the ring and ramp on
   one power-up, the ramp-rate bench split, the start-up bench on KLU and
   the configurations one after another, passed in 1324 s on 8 cores:
   hiprim 1078 s (spec 936 s, faults 141 s), hiprim_crossings 204 s, every
   configuration SIGNOFF PASS. The threshold bench's 33 runs took 4450 s
   added up (6241 s in the CI run of commit 703082d), up to 154 s a run,
   and the two ramp-rate decks 229 and 75 s. Its readings at tt, slow_cold
   and fast_hot were 15.83 and 15.91, 16.04 and 17.50, and 20.11 and 18.45
   mV pp (15.88 and 15.93, 16.14 and 17.54, 20.17 and 18.46 before), the
   split at slow_cold 8.8 % (8.3 %), the sigmas 0.688 and 0.731 mV pp, and
   the ramp-rate shifts 1.14 and 1.46 %.
   A second clean-clone run, on commit cc7f1fd, which changed only the docs,
   the datasheet's plots, ``runs/model_corners.txt`` and ``signoff/pending``
   after 7af8b73, passed in 1353 s (hiprim 1108 s, hiprim_crossings 206 s),
   every configuration SIGNOFF PASS.

Threshold over temperature
--------------------------

The figures in this section come from the block benches at tt, -40, 27 and
125 C and at the corners that ``benches/blocks/run`` knows, run on copies of
the netlists outside the project, and from ``signoff sim`` with the drawn
cells extracted where a macro bench is named. The landed macro read 14.1,
15.5 and 19.6 mV pp at tt and -40, 27 and 125 C in the 2 MHz range, and its
model bench put the fall of the chain's gain hot, 19 % from 27 to 125 C, about
half in the filter and half in the two gain stages.

Filter damping from output conductance (attempt 1)
   The filter's centre gain fell from 4.12 to 3.68 (2 MHz range) and from
   3.92 to 3.62 (20 MHz range) between 27 and 125 C, and every OTA's Gm fell
   about 10 %, while the damping at V1 was mostly output conductance, which
   stays flat. In the five-transistor OTA that conductance is the NMOS
   pair's drain conductance (12.9 uS against 1.5 uS for the PMOS load in
   GIN), so Gm/go is the pair's own gm/gds, 15 to 17, whatever the
   degeneration. Longer devices (GIN 2/2 um, the others 1.5/1 um) raised
   the gain to 4.83, but the 125 C ratio stayed 0.886 and the 20 MHz centre
   moved out of place. A pair of 4 um reached only a Gm/go of 27. Range
   switches four times wider changed nothing.

Self-cascoded OTA pairs (attempt 2)
   A wide short device stacked on each pair device, both on the input,
   raised Gm/go to 55 to 58 with no bias of its own. The cascoded pair and a
   longer mirror added about 5 degrees of lag an OTA at 20 MHz, which raised
   the 20 MHz Q to 5.9 to 8.6 in the first variants. With the lag cancelled
   by a larger Rz, the best variant of this kind held the 2 MHz gain within
   0 and -3.5 % from -40 to 125 C, but its 20 MHz Q left 2.1 to 2.7 at
   slow_cold (2.08) and fast_hot (2.92 at 27 C), its gain fell to 3.4 to 3.6,
   and its tails kept only 10 mV above saturation at slow_cold.

Integrators apart from the damping (kept)
   The integrators GM1 and GM2 now use a faster finger (top device
   6/0.2 um, load 1/0.35 um, Gm/go about 24, lag about 1.5 degrees at
   20 MHz), while GIN and GQ keep the high Gm/go. Shorter, wider tails
   (12/6 um a finger, the same area) give back the headroom, 44 to 55 mV at
   slow_cold. What is left of the flat damping is taken up by an rhigh in
   parallel with GIN's degeneration, a quarter of its conductance, whose
   fall hot keeps Gin from falling faster than the damping. The centre gain
   is 4.34 and 4.31 at tt and moves by -2.3 and -2.0 % (2 MHz) and -3.6 and
   -1.2 % (20 MHz) at -40 and 125 C, against +6.2 and -10.5 % and +3.0 and
   -7.7 % before. Q stays within 2.14 to 2.69 at every corner of the block
   runner. The rhigh brings about plus or minus 4 % of its process spread
   into the filter's gain at the bcs and wcs passives, which the window rows
   at those corners carry. The filter draws 92.8 uA at tt (79.5 before).

Gain stage degeneration
   The stage's gain fell 5.7 % from 27 to 125 C, all of it in its
   transconductance, because the pair's 1/gm was about as large as the
   rppd degeneration. Making the gain a pure resistor ratio would have
   needed about four times the degeneration, which costs the 230 MHz of
   gain-bandwidth, or three to four times the pair current, which the
   180 uA share does not have. A wider pair, a longer mirror, more tail
   units and twice the degeneration each left the stage within +2.1 to
   -3.5 % at best. The kept stage splits the degeneration into two rppd
   halves around an rhigh core of 2.35 kohm, whose fall hot matches the rise
   of 1/gm, and holds each stage within -0.8 and +0.3 % of its 27 C gain
   from -40 to 125 C at tt. A 15 % shift of rhigh against rppd moves each
   stage's gain by about 3 %.

Signal on VBP at the replica gate
   Both stages' 2 Mohm gate resistors return to VBP, and about 7.5 % of the
   gate signal reached VBP at 2 MHz and, through it, the replica device's
   gate, so the response rose 4 % from 1 to 6 MHz and sagged at bcs and hot.
   The replica gate now takes VBP through 0.55 Mohm of rhigh and 0.6 pF
   (VBP_R), which the hold shorts to VBP, so that VBP_R starts each hold
   release at VBP. Without that short, VBP_R trailed VBP by 0.85 to 1.2 mV
   at the hold's end.

Comparator operating point in the model bench
   With the new chain, the model bench's comparator deck at tt found an
   operating point at full supply with the comparator's mirror off at an
   input level of 0.578 V, and FLAG never rose in its sweep, while levels of
   0.56 and 0.59 V worked. The deck now ramps its supply from 0.

Threshold drift with the flattened chain (attempt 3)
   With the filter and gain stages above, the model bench at tt and 1.2 V
   (``make drift``, drawn core extracted) puts the chain's gain within
   -2.7 and +1.0 % of its 27 C value, and the threshold bench reads 15.76
   and 15.18 mV pp at -40 and 125 C with 1.32 V against 15.32 at 27 C and
   1.2 V in the 2 MHz range. The tap's fall hot and the detector's rising n UT still nearly
   cancel (-10.2 and +10.9 log percent at 125 C, 20 MHz range). At 1.08 V the
   threshold reads 11 to 22 % above its process's 27 C, 1.2 V value at three
   of the twelve cases: 1.110 and 1.121 at tt and 125 C, 1.165 at ss and
   -40 C, and 1.188 and 1.218 at ff and 125 C (``runs/drift.txt``). At tt
   and 27 C the model bench gives the cause: from 1.2 to 1.08 V the filter's
   gain falls 2.3 %, each gain stage's 2.5 % and the tap offset 2.6 %, and
   the threshold rises 5.7 %.

Cascoded bias sinks (attempt 4, not kept)
   The NMOS sinks of IB_G1, IB_G2 and IB_DET moved by plus or minus 2.1 %
   from 1.08 to 1.32 V, which moves the tap offset with the detector
   current. Each sink and the diode got a wide 1 um device stacked on it,
   gate on the diode, and the sinks then moved by plus or minus 0.7 %. The
   tap moved by plus or minus 1.1 % instead of 2.4 %, but each gain stage
   still moved by plus or minus 2 %, so the threshold moved from 15.75 to
   14.25 mV pp between 1.08 and 1.32 V (model bench, tt, 27 C), no better
   than before, because the tap's fall at 1.08 V had been offsetting part of
   the gain's. The stages' remaining supply term is most likely the short
   PMOS pair's output conductance, whose drain-source voltage follows VDD
   (0.38 V at 1.08 V), and was not tried. The drift at 1.08 V stays open in
   ``signoff/pending`` with its best figure.

Centring with the tap
   The threshold at tt read 15.04 and 15.08 mV pp with the flattened chain,
   while its lowest case, ff at 27 C and 1.2 V with bcs passives, read
   12.84 mV pp in the 20 MHz range and its highest, ff, 1.08 V, 125 C with
   wcs passives and IBIAS at 1.1 times, 23.49. Those two leave a factor of
   1.83 against the window's 1.92, so the threshold can rise by no more
   than about 6 % before the high end leaves the window. The tap's rppd
   section grew from 40 to 49 um (the signal string's too, so both strings
   keep the same resistance), and tt reads 15.32 and 15.37 mV pp. A centre
   near 17 would put the high end near 26. With IBIAS at 0.9 times at ff,
   1.32 V, -40 C with bcs passives, the crossing nearest the lower bound,
   the threshold reads 12.54 and 12.02 mV pp, while ff, 1.08 V, 125 C with
   wcs passives and IBIAS at 1.1 times reads 23.20 and 24.14 (``make
   crossings``). That spread, a factor of 2.01, is wider than the window's
   1.92, so no tap holds both ends, and the lower one stays open in
   ``signoff/pending``. Most of it is rhigh's process spread, which now
   enters the tap, the filter's input OTA and the gain stages' cores: the
   same ff corner at -40 C and 1.32 V reads 13.12 mV pp with bcs passives
   and 20.21 with wcs. This was the first attempt at the window.

Tap of rhigh alone (second attempt, not kept)
   At the crossing nearest the lower bound the tap's rhigh and rppd both sit
   near 0.88 of their typical value (bcs and cold), while at the one nearest
   the upper bound rhigh sits near 0.99 and rppd near 1.12 (wcs and hot), so
   a tap of rhigh alone should lower only the upper end. With the tap and
   the signal string's upper section drawn as one 52.77 um rhigh of the same
   resistance, the two crossings read 12.18 and 11.52 mV pp and 22.20 and
   22.88 mV pp, against 12.10 and 11.44 and 22.30 and 22.98 mV pp with the
   mixed tap (``signoff sim signoff/records/crossings.toml threshold
   --schematic`` at ff_cold_high_bcs_ibias_0.9 and ff_hot_low_ibias_1.1).
   The 20 MHz spread fell from 2.009 to 1.986, too little for the window.

Compression in the second gain stage
   The model bench misses the transistor reading by 13 % at ff, 1.08 V,
   125 C with wcs passives and IBIAS at 1.1 times (20.23 and 21.33 against
   23.20 and 24.14 mV pp), against 2 to 6 % elsewhere, and the threshold
   bench's reading there moves by only 1.05 % when its ramp takes twice as
   long, so the gap is not ramp lag. At that crossing the detector needs
   about 245 mV peak at its input. The model bench's chain deck, run at that
   crossing with a steady tone at the 2 MHz centre in place of its ac source
   (drawn core extracted, a copy outside the project), showed the second
   stage's fundamental gain falling from 2.54 at 6 mV pp to 2.22 at 23 mV pp
   at the pin, with 5 % third harmonic. Its output swings
   from 0.21 to 0.67 V around 0.41 V, where the mirror's output device and
   the replica pair device both approach the edge of saturation. Mirror
   devices of 16/2 um and 32/1 um, ten and fourteen tail fingers a side,
   and a pair of 32 um (third attempt, not kept), each run in the same deck,
   left the compression at 12 to 20 % at 23 mV pp, and it stayed 13.6 % at
   1.32 V. The stage's
   topology gives about 0.56 V pp between its two saturation edges at
   1.08 V and 125 C, and the swing that the detector needs at the upper end
   of the window is close to that. Compression raises only the upper end of
   the window, so the model's 20 MHz spread between the two crossings is
   1.88 while the transistors' is 2.01.

Less gain ahead of a smaller tap (fourth attempt, kept)
   The swing at the detector input at the threshold falls with the chain's
   gain, while the tap sets the threshold at the pin, so each stage's shunt
   was shortened and the tap scaled down to keep the threshold near its
   place. On schematics at the two crossings above, the 20 MHz spread fell
   from 2.009 to 1.947 with each stage 5 % lower and the tap at 0.85, to
   1.897 at 10 % and 0.71, and to 1.870 at 17 % and 0.64. The drift at
   1.08 V moved from 1.109 and 1.122 to 1.116 and 1.138 at tt and 125 C, from
   1.159 and 1.162 to 1.123 and 1.125 at ss and -40 C, and from 1.184 and
   1.221 to 1.196 and 1.233 at ff and 125 C against each process's 27 C,
   1.2 V reading (``signoff sim signoff/records/drift.toml threshold
   --schematic``). The kept circuit has a 100.5 um shunt (gain 2.09 a stage
   at tt, 2.54 before) and the tap's sections at 0.615 of their length
   (26.69 um rhigh and 30.13 um rppd), the lower sections growing to
   857.3 um so that each string keeps its resistance. With the drawn core
   extracted it reads 16.95 and 16.73 mV pp at tt, 14.01 and 13.17 at ff,
   1.32 V, -40 C with bcs passives and IBIAS at 0.9 times, and 23.80 and
   24.41 at ff, 1.08 V, 125 C with wcs passives and IBIAS at 1.1 times
   (``signoff sim``, threshold bench). Each stage's gain in the block bench
   at tt is 2.09, and the chain's gain is 32 % lower, so noise and
   mismatch referred to the pin rise by about as much. ``make crossings``
   then holds the window at every crossing, from 13.17 to 24.41 mV pp. In
   ``make drift`` four of the twelve cases leave 0.88 to 1.12 against
   three before: tt, 1.08 V, 125 C at 1.119 and 1.135, ss, 1.08 V, -40 C at
   1.121 and 1.125 (1.165 before), ff, 1.08 V, 125 C at 1.195 and 1.230
   (1.188 and 1.218 before), and ff, 1.32 V, 125 C at 1.098 and 1.122.

Operating point at slow_cold with the flattened chain
   In CI the ac and noise benches' full-supply operating point at slow_cold
   diverged to NaN (``signoff run signoff/hiprim.toml``, drawn core
   extracted), so centre and Q at slow_cold went unmeasured. Run alone in a
   tree of the landed circuit, the new filter, the new gain stages and the
   new tap each converge, while any two of them together fail. Tried on the
   failing deck: the pseudo-transient operating point with the supplies
   ramped (10 and 20 us at 1 to 50 ns steps, 100 us and 1 ms at coarser
   steps), gmin and source stepping with 50 steps, gmin 1e-10, rshunt
   1e8, reltol 1e-3 in place of 1e-2, no KLU, and each subset of the hold's
   nodesets. Without nodesets and with reltol 1e-3 the 2 MHz range
   converged and the 20 MHz range did not, and with the nodesets the other
   way round. The same settings converged at tt and fast_hot. The model
   bench at slow_cold (``make model-corners``), which simulates the blocks
   apart, gives centres of 1.780 and 18.01 MHz and Q of 2.418 and 2.348,
   inside row 4 and the Q bound. The four rows stood in ``signoff/pending``.
   Cause: the op started from the power-up state converges at once, so the
   circuit has a solution and the solver does not reach it. Each node of the
   hold timer set from a settled power-up run was enough, while the deck's
   partial hold nodesets with a few of the others added failed again. The
   supply detector sits near its release level there (LOW at 32 mV), and no
   single node decides it. Fix: the ac and noise benches run through
   ``scripts/settled_op.py``, which powers the macro up in each range
   (``benches/powerup.sp``, 40 us), and gives every node's last value to
   the bench as a nodeset that follows RANGE. The bench's operating point
   then converges at the configuration's reltol of 1e-4, and the ac bench's
   reltol of 1e-2 is gone. ``signoff sim signoff/hiprim.toml ac --corner
   slow_cold``: centres 1.782 and 18.25 MHz, Q 2.481 and 2.387; tt and
   fast_hot give the same centre, Q and noise to the printed digits as
   before (2.011 and 20.10 MHz at tt).

Record verdict in make
   ``make crossings`` ended in an error after a run whose last line read
   SIGNOFF PASS, because the record target compared the whole line, which
   goes on with the run's name and counts, with the two words. Every
   earlier record run had failed rows, so it had not shown. The target now
   hands the line to ``scripts/record_figures.py``, which fails a record
   whose line does not begin with SIGNOFF PASS, after writing it.

Threshold bench at a high centre
   The 20 MHz centre at tt and -40 C is 21.77 MHz, above the 6.7 % that the
   step limit of a 32nd of the nominal period serves, and the bench ended
   the run short. It now runs that range again from power-up with a step of
   a 32nd of the centre's period. The first version of this second pass
   lost its stop condition at the reset and ran on to 300 us, which took
   18 minutes at tt and -40 C, and the stop is now set again after the
   reset (3.5 minutes).

Tone on VDD in the fixture
   A behavioural source in series with VDD, timed from SINCE, stopped the
   start-up bench's solver with a timestep too small at the hold's end at
   every crossing of ``make crossings`` (KLU, drawn core extracted), even
   at zero amplitude. One threshold run at ss, 1.32 V, 125 C also stopped
   with a timestep too small in its release phase while that source was in
   place; a rerun with it passed, so that failure is not shown to be the
   source's, and it did not recur in ``make drift`` after the change. The VDD tone is now a plain sine source
   timed from power-up, and the VDD-tone runs find its start time in a
   first pass up to the tone's start. The start-up bench at tt then passed
   (``signoff sim signoff/hiprim.toml startup --corner tt``).

CI with the flattened chain
   ``.ci/run`` on a clean clone of commit 8e72d69 took 2137 s on 8 cores,
   with ``make vdd-tone`` and ``make steady-tones`` running on two cores
   beside it (hiprim 1613 s, hiprim_crossings 441 s). The threshold bench
   now reads the release level after each ramp, and the crossings
   configuration runs five more threshold cases, two of them cold with a
   second pass in the 20 MHz range. The run of commit 79a4cdb, alone on
   the machine until its last minutes, took 2101 s. A clean clone of
   commit 9622036 on an idle machine took 1717 s, and one of commit
   bbbddf3, with the smaller tap and the ac and noise benches started from
   the power-up state, 1687 s with ``make two-tone`` on two cores beside it
   (hiprim 1326 s, hiprim_crossings 299 s), and one of commit a974392 on
   an idle machine 1319 s (hiprim 1008 s, hiprim_crossings 258 s).

Trim DAC and tap mux
--------------------

The figures in this section come from ``signoff sim signoff/hiprim.toml
BENCH --corner CORNER``, with ``--schematic`` where it says schematic, and
from ``signoff sim signoff/hiprim_tap_mux.toml select``.

Scale of the DAC
   The threshold follows the tap offset only about half way, because the
   detector's conversion and the comparator's set gap add to it. With the
   model's parameters at tt (``make drift``, tt_nominal), 0.65 and 1.6
   times the offset give 0.81 and 1.30 times the threshold, so a DAC over
   that span would step by 1.6 %. The DAC spans 0.60 to 1.84 times the
   offset in units of 0.040 of it, which steps the threshold by about 2 %
   near 18 mV pp, and code 10 (CODE_NOMINAL) is the untrimmed tap. A unit
   is a minimum-length rhigh (0.96 um, 1.58 kohm with its heads) and an
   rppd of 0.94 um, in the 83.5 to 16.5 mix of the untrimmed tap, so every
   code has the same temperature coefficient.

Run time with the DAC and the mux
   The threshold bench at tt on schematics took 113 s before the DAC, 155 s
   with the two 65-segment strings and the code selection but INR taken
   straight from tap 10, and 200 s with the mux (three runs side by side on
   an otherwise idle machine). The thresholds read 16.38 and 15.99 mV pp
   before and 16.38 and 15.99 with the strings alone.

Junction leakage of the tree
   With the tree's well on VDD, the 62 switches' source and drain junctions
   leaked about 12 nA into the replica string at fast_hot, which lifted
   every tap by 2.4 mV, more than a step (``signoff run
   signoff/hiprim_tap_mux.toml``, tap_error 2.414 mV, extracted). Narrower
   switches cut the leakage but not enough (0.37 mV at 0.15 um, with 13 us
   of settling). The tree now has its own well on the replica string's top,
   30 to 90 mV above every tap, so its junctions have almost no reverse
   bias, and the select inverters keep a well on VDD. tap_error is now
   0.010 mV at fast_hot and settling 3.9 to 4.7 us.

Shunt on every node
   The mux cell's operating point at slow_cold did not converge without a
   shunt (singular matrix, and a transient operating point that took the
   select sources' time-zero values), and with ``rshunt=1e10`` the shunts on
   the tree's nodes drew about 1.6 nA from the string, so OUT sat 0.26 to
   0.54 mV under its tap. In the macro the same shunts raised the threshold
   at tt from 16.38 and 15.96 mV pp (``rshunt=1e12``) to 16.48 and 16.06
   (schematic). Every configuration now uses ``rshunt=1e12``. The ac and
   noise benches at slow_cold and the model bench converge with it.

Ramp reading against the trim
   At tt the trim found codes 16 and 18 under 18.18 mV pp, so the steady
   threshold at those codes lies at or below 18.18 mV pp, while the
   threshold bench's ramp read 18.54 and 18.68 mV pp at them (schematic).
   The ramp's lag raises its reading by 2.5 to 3 %, which the trimmed window
   cannot spare. The trim bench therefore reads the trimmed threshold with
   steady tones, stepped up by 0.1 mV pp from 5 % under the ramp's reading
   and held 8 us (2 MHz range) or 2.5 us (20 MHz range) each, and reads
   18.11 and 18.15 mV pp at tt. It prints the ramp's reading beside it.

Tone switched on near the threshold
   The first steady staircase at slow_cold started at 0.95 of the ramp's
   reading (19.45 mV pp) and found FLAG already set, while a staircase from
   0.90 of it set FLAG only at 20.03 mV pp (``signoff sim
   signoff/hiprim_trim.toml trim --corner slow_cold``, extracted). A tone
   switched on at full amplitude overshoots in the detector and latches the
   comparator. The tone now rises from half to full amplitude over half the
   settling time, and the staircase starts at 0.90 of a quick ramp's
   reading, with a second try from 0.85.

Start of the 20 MHz search
   The 20 MHz search starts five codes above the 2 MHz code. At ff, 27 C and
   1.2 V the 20 MHz code lies five codes higher (22 and 27), so FLAG was
   already set at the first code. The bench then searches again from 31.

Trimmed threshold at slow_cold (open)
   In the CI run of commit b5e2702 a part trimmed at ss, 27 C and 1.2 V
   reads 20.59 and 20.35 mV pp at slow_cold (codes 11 and 10, drawn core
   extracted), over the trimmed window's 20.16 mV pp in both ranges, while
   fast_hot reads 19.48 and 19.87 (codes 20 and 24). An earlier run of the
   same tap, with INR's capacitor still on VSS, trimmed the 2 MHz range to
   code 10 and read 20.03 and 20.38 (``signoff sim signoff/hiprim_trim.toml
   trim --corner slow_cold``), so where the code lands inside its step
   decides the 2 MHz row. The model's parameters at each process's 27 C,
   1.2 V (``signoff sim signoff/records/trim.toml model``) and at the
   corner put the rise at slow_cold in the chain's gain (filter +5.5 and
   +7.6 log percent, each stage +3 to +4), partly offset by the detector
   (-6) and the comparator (-2), and the rise at fast_hot in the detector's
   conversion (+11 and +14), offset by the tap (-9). Where the found code
   lands inside its step adds up to 1 % either way. The attempts:

   * The first readings took the trimmed threshold from the threshold
     bench's ramp, 20.48 and 20.93 mV pp at slow_cold and 19.91 and 20.51 at
     fast_hot. Steady tones (see Ramp reading against the trim) read 2.2 to
     3.1 % lower, and are kept.
   * The model, with the tap's rhigh share moved from 0.65 to 0.90, flattens
     one end as much as it steepens the other: at 75 % rhigh it gives 1.106
     and 1.111 at slow_cold against 1.115 and 1.120, and 1.068 and 1.109 at
     fast_hot against 1.056 and 1.096, so no share meets both corners with
     margin.
   * A fixed part with less rhigh (69 %, 13.27 um rhigh and 33.76 um rppd)
     and units at 83.5 %, so that slow parts, which trim to low codes, get a
     flatter tap, and fast parts a steeper one (not kept). On schematics
     slow_cold moved from 20.29 and 20.41 to 20.10 and 20.16 mV pp and
     fast_hot from 19.65 and 19.89 to 19.64 and 20.15. Extracted, slow_cold
     trimmed to codes 11 and 10 and read 20.29 and 20.06 mV pp, and fast_hot
     read 19.77 and 20.23, so two rows failed in place of one.
   * Every unit and the fixed part at 75 % rhigh (units of a 0.96 um by
     1.11 um rhigh and a 1.568 um rppd, fixed part 14.36 um rhigh and
     27.48 um rppd, not kept). On schematics slow_cold read 19.98 and
     20.14 mV pp and fast_hot 19.72 and 20.30 (codes 12 and 12, 22 and 27),
     so the 20 MHz row moved from slow_cold to fast_hot, as the model said.
   The rows trimmed_threshold_low and trimmed_threshold_high stay in
   ``signoff/pending`` with their figures at slow_cold, and the runs of the
   three attempts are kept in ``runs/trim_attempts/``.

RANGE edge with INR's capacitor on VSS
   With INR's 3 pF returned to VSS, the start-up bench at slow_cold (drawn
   core extracted, default solver) saw FLAG rise 0.13 us after the first
   RANGE edge, before the restarted hold reached the output gate. The edge
   steps both string tops when the filter plates switch, and INS followed
   at once while INR, filtered, did not. The capacitor now returns to the
   replica's top, and the bench holds FLAG low for the whole run at tt and
   slow_cold. The mux cell's code step then settles within 1.9 to 2.7 us.

KLU in the start-up bench
   The start-up bench used KLU, because the default solver had stopped at
   the RANGE edge at ss, 1.08 V, 125 C, bcs in the first cut. With the tap
   mux in the macro, KLU stopped with a time step too small at the hold
   0.25 us into the run at tt (drawn core extracted), and at the crossings
   it ran on for over ten minutes without finishing. The bench now uses the
   default solver, which finishes at every corner and at the crossings of
   ``make crossings`` that were run with it.

Threshold reading at code 0
   In ``make trim-record`` the threshold bench at tt with both codes at 0
   stopped in the 20 MHz range with a time step too small at the bench's
   hold counter (node held, 40.7 us), after a clean 2 MHz reading. Every
   other code read. The cause was not looked into, and the record keeps the
   failure.

CI with the tap DAC
   ``.ci/run`` on a clean clone of commit b5e2702 took 4308 s on 8 cores on
   an otherwise idle machine, against an aim of 30 minutes, with the three
   macro configurations side by side (hiprim 4191 s, hiprim_trim 2242 s,
   hiprim_crossings 1559 s). The threshold runs took 529 s each on average
   against 131 s in the run of a974392. It failed in two configurations.
   The half-rate ramp of threshold_rate_low at tt stopped with a time step
   too small at the hold node when FLAG rose, 79 us after the hold, after
   the full-rate ramp of the same deck had read. hiprim_trim failed because
   its out-of-reach lists named text rather than record files and its 2 MHz
   row at slow_cold, which trimmed to code 11 in this run, was not listed;
   ``signoff run signoff/hiprim_trim.toml`` on a clean clone of fc70e95,
   which mends both, ended SIGNOFF OPEN with the same figures (1399 s).
   On a copy with ``rshunt=1e10`` in ``signoff/hiprim.toml`` the
   threshold_rate_low bench at tt read 1.18 % and finished (``signoff sim
   signoff/hiprim.toml threshold_rate_low --corner tt``), so the stronger
   shunt is what let the solver through. The row stands in
   ``signoff/pending`` until a shunt or solver setting is found that both
   finishes every bench and leaves the mux's nodes unloaded.

Model
-----

Range loop in the model's chain deck
   The first chain deck chose the range with a string comparison in an
   ngspice ``if``, which is always false, so both sweeps ran the 20 MHz
   range. The deck now loops over a number, as the other benches do.

Gain stage fit
   A plain Gauss-Newton fit of the gain stages' gain, high-pass corner and
   output pole diverged from a poor start, and the response rises by 4 %
   from 1 to 6 MHz, which a decade-wide window cannot follow with one pole.
   The fit is now damped (Levenberg-Marquardt) and uses the octaves about the
   centre.

Detector conversion
   The detector device is fitted to the EKV law from a sweep of its drain
   current with the gate tied to the drain through R3 (1.2 % rms error from
   0.08 to 100 uA, model bench at tt, drawn core extracted). The diode sweep alone cannot tell how much of the
   tone at the detector input reaches the gate, so the share is fitted from
   a conversion sweep in amplitude steps at the centre. With that share
   (0.80 in the 2 MHz range and 0.88 in the 20 MHz range at tt), the
   mean-current equation matches the measured drain shift within 1 mV from
   50 to 300 mV peak.

Missing block in the model bench
   The first model bench listed only the blocks of its own block decks, so
   its transistor threshold reading failed with an unknown hiprim_hold
   subcircuit (``signoff sim signoff/hiprim.toml model --corner tt``). The
   hold is now listed with the other blocks.

Noise referred to the pin
   Integrating the pin-referred density over a decade each side of the
   centre gave 757 and 2803 uV rms at tt against the noise bench's 104 and
   239, because the density far from the centre is divided by a small gain.
   The model now integrates the noise at the detector input and divides by
   the centre gain, as the noise bench does, and gives 106 and 237 uV rms.

Envelope pole of the false-flag prediction
   With the detector drain's step response (66 ns in the 20 MHz range at
   tt, schematic netlists) as the envelope pole, the predicted envelope
   noise was 145 uV rms. The comparator sees the string top, whose filter
   adds a pole, and its step response gives 180 ns and 101 uV rms. The
   prediction now takes the string top.

Ramp reading against the steady set level
   The seeded false-flag runs (``make false-flags``, 20 MHz range, tt,
   schematic netlists) set FLAG in 11 of 12 and 3 of 12 runs with the tone
   0.9 and 1.0 mV pp below the ramp reading, which a prediction at the
   reading puts near zero. A steady noiseless tone sets FLAG from about
   0.5 mV pp below the reading, because the ramp's lag raises the reading.
   ``runs/false_flags.csv`` keeps both predictions, at the reading and at
   the model's steady threshold. The threshold rows keep the ramp reading,
   and the datasheet states the difference.

