* HIPRIM flag bench, 2 MHz range
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vdd) v(vmon) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.topr) v(xdut.hold) v(xdut.v1) v(since) v(held)

* Find the centre at this corner from the ring after a kick
.control
set num_threads=1
set nominal = 2e6
set start_lead = 4e-6
.endc
.include benches/ring_centre.ctl

* Set with 40 mV pp at the centre
.control
echo "centre_mhz = $centre_mhz"
set tone_hz = $centre
set tone_mvpp = 40
set window = 5.5e-6
set fail_value = 1000
.endc
.include benches/tone.ctl

* Stay low with 8 mV pp at the centre
.control
echo "set_us = $result_us"
echo "pin_set_mvpp = $pin_mvpp"
set tone_mvpp = 8
set window = 10.5e-6
set fail_value = 0
.endc
.include benches/tone.ctl

* Set with 20 mV pp at the centre
.control
echo "quiet_us = $result_us"
echo "pin_quiet_mvpp = $pin_mvpp"
set tone_mvpp = 20
set window = 8e-6
set fail_value = 1000
.endc
.include benches/tone.ctl

* Set with 26 mV pp at the centre
.control
echo "set_20_us = $result_us"
set tone_mvpp = 26
.endc
.include benches/tone.ctl

.control
echo "set_26_us = $result_us"
.endc
.end
