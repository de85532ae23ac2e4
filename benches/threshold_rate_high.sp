* HIPRIM threshold reading against the ramp rate, 20 MHz range
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=1
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vdd) v(vmon) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.hold) v(xdut.v1) v(since) v(held)

* Ramp from 10 to 28 mV pp over 20 us and over 40 us, each on a power-up
* of its own after a ring that finds the centre
.control
set num_threads=1
set nominal = 20e6
set start_lead = 4e-6
set pin_mvpp = 28
set ramp_floor = 0.357
set record = ramp_high.txt
set meta = ramp_high.meta
set ramp_len = 20e-6
.endc
.include benches/ring_ramp.ctl
.control
set record = ramp_high_half.txt
set meta = ramp_high_half.meta
set ramp_len = 40e-6
.endc
.include benches/ring_ramp.ctl
.end
