* HIPRIM demonstration, 40 mV pp at the 2 MHz centre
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

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vdd) v(vmon) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.topr) v(xdut.hold) v(xdut.v1) v(since) v(held)

.control
set num_threads=1
set nominal = 2e6
set start_lead = 4e-6
.endc
.include benches/ring_centre.ctl

.control
echo "centre_mhz = $centre_mhz"
set tone_hz = $centre
set tone_mvpp = 40
set window = 8e-6
set fail_value = 1000
set record = demo.txt
.endc
.include benches/tone.ctl

.control
echo "set_us = $result_us"
echo "pin_mvpp = $pin_mvpp"
.endc
.end
