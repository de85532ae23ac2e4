* HIPRIM out-of-band rejection, 20 MHz range
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=1
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vdd) v(vmon) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.topr) v(xdut.hold) v(since) v(held)

* Stay low with 60 mV pp at a tenth of the nominal centre
.control
set num_threads=1
set start_lead = 4e-6
set tone_hz = 2e6
set tone_mvpp = 60
set window = 2.1e-6
set fail_value = 0
.endc
.include benches/tone.ctl

* Stay low with 60 mV pp at ten times the nominal centre
.control
echo "quiet_below_us = $result_us"
echo "pin_below_mvpp = $pin_mvpp"
set tone_hz = 200e6
set window = 2.1e-6
.endc
.include benches/tone.ctl

.control
echo "quiet_above_us = $result_us"
echo "pin_above_mvpp = $pin_mvpp"
.endc
.end
