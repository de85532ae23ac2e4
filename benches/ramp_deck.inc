* HIPRIM head of the amplitude-ramp decks: fixture, macro, RANGE, solver, saved nodes
* RANGE starts low; a deck sets range_v=1 with alterparam for the 20 MHz range.
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vdd) v(vmon) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.hold) v(xdut.v1) v(since) v(held)
