* HIPRIM band-pass ring-down
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vmon) v(xdut.v1) v(since) v(held)

* Kick the 2 MHz range at its centre
.control
set num_threads=1
set start_lead = 4e-6
set nominal = 2e6
.endc
.include benches/ring_centre.ctl
.include benches/ring.ctl

* Kick the 20 MHz range at its centre
.control
echo "decay_low = $decay"
alterparam range_v=1
set nominal = 20e6
.endc
.include benches/ring_centre.ctl
.include benches/ring.ctl

.control
echo "decay_high = $decay"
.endc
.end
