* HIPRIM false flags from rail noise below the threshold, 20 MHz range
.include benches/fixture.inc
.include netlists/hiprim.spice

* Leaf cells, which signoff supplies to its own benches
.include netlists/hiprim_coupler.spice
.include netlists/hiprim_ota.spice
.include netlists/hiprim_bandpass.spice
.include netlists/hiprim_gain_stage.spice
.include netlists/hiprim_detector_pair.spice
.include netlists/hiprim_replica_tap.spice
.include netlists/hiprim_tap_mux.spice
.include netlists/hiprim_trim_select.spice
.include netlists/hiprim_comparator.spice
.include netlists/hiprim_bias.spice
.include netlists/hiprim_hold.spice

.param range_v=1
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
.options method=gear reltol=1e-4 rshunt=1e12 klu
.save v(vdd) v(vmon) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.topr) v(xdut.hold) v(xdut.v1) v(since) v(held)

* White rail noise in series with the regulator
* The regulator chain in fixture.inc cannot be opened, so the series source is
* added as its Norton equivalent: a shorted copy of RREG and LREG whose
* current is copied into VMON. The samples are played by filesource, which
* sets no breakpoints. trnoise and trrandom set one at every sample, and
* ngspice cuts the step to a tenth after every breakpoint.
.model noise_file filesource (file="noise_samples.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
ANOISE [noise] noise_file
RNOISE noise noisel 0.5
LNOISE noisel noisem 1n
VNOISEI noisem 0 0
FNOISE 0 vmon VNOISEI 1

* Run settings, replaced by scripts/false_flags.py
.control
set num_threads=1
set noise_seed = 1
set gap_mvpp = 1.2
set density_nv = 67.5
set noise_step = 1e-9
set record_len = 20e-6
.endc

* Keep the usual time-step tolerance with the A device in the deck
* ngspice cuts trtol to 1 for the whole circuit when it holds an A device, so
* xtrtol restores the default 7 that the threshold bench runs with.
.control
set xtrtol = 7
.endc

* Silence the noise source for the centre and the ramp
.control
set noise_na = 0
set noise_len = 80e-6
.endc
.include benches/false_flags_samples.ctl

* Find the centre from the ring after a kick
.control
set nominal = 20e6
set start_lead = 4e-6
.endc
.include benches/ring_centre.ctl

* Ramp from 10 to 28 mV pp over 20 us without noise
.control
echo "centre_mhz = $centre_mhz"
set record = ramp_high.txt
set meta = ramp_high.meta
set ramp_len = 20e-6
set pin_hz = $centre
set pin_mvpp = 28
set ramp_floor = 0.357
.endc
.include benches/pin_source.ctl
.include benches/ramp.ctl

* Read the threshold from the ramp record
* scripts/false_flags.py reads the record with model/ramp_reading.py and leaves
* the figure in a one-point raw file. load brings it in as a plot, because
* source would replace the circuit. A failed reading reads 0.
.control
set reading_mvpp = 0
shell python3 benches/../scripts/false_flags.py --reading ramp_high
load ramp_reading.raw
let reading = reading_mvpp
set reading_mvpp = $&reading
destroy all
if $reading_mvpp gt 0
  echo "reading_mvpp = $reading_mvpp"
else
  echo "ramp reading failed, no steady run"
  quit 1
end

* Place the tone below the reading
let tone_mvpp = $reading_mvpp - $gap_mvpp
echo "tone_mvpp = $&tone_mvpp"
set tone_mvpp = $&tone_mvpp
set tone_hz = $centre
set window = $record_len
set fail_value = -1

* Switch the noise on, sized for density_nv at low frequency
* Linearly interpolated samples of sigma NA every NT have a one-sided
* density of NA*sqrt(2*NT) well below 1/NT.
let noise_na = $density_nv*1e-9/sqrt(2*$noise_step)
let noise_na_mv = noise_na*1e3
let noise_nt_ns = $noise_step*1e9
echo "noise_na_mv = $&noise_na_mv"
echo "noise_nt_ns = $&noise_nt_ns"
set noise_na = $&noise_na
.endc
.include benches/false_flags_samples.ctl
.include benches/false_flags_tone.ctl

.control
echo "pin_tone_mvpp = $pin_tone_mvpp"
echo "first_rise_us = $result_us"
.endc
.end
