* HIPRIM input-referred noise at the detector gate
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})

* Start the operating point from the settled state, hold over and FLAG low
* The loose reltol is the ac bench's, for the same slow_cold operating point.
.options reltol=1e-2
.nodeset v(xdut.xhold.timer)={vdd*op_on} v(xdut.xcmp.outb)={vdd*op_on} v(flag)=0
.nodeset v(xdut.xhold.low)=0 v(xdut.xhold.lowb)={vdd*op_on} v(xdut.xhold.reset)=0 v(xdut.xhold.edge)=0
.nodeset v(xdut.xhold.doneb)=0 v(xdut.xhold.done)={vdd*op_on} v(xdut.hold)=0 v(xdut.holdb)={vdd*op_on}

* Integrate each range from a tenth to ten times its centre
.control
set num_threads=1
set band_lo = 0.2e6
set band_hi = 20e6
.endc
.include benches/centre.ctl
.include benches/noise.ctl

.control
echo "low_uvrms = $input_uvrms"
alterparam range_v=1
set band_lo = 2e6
set band_hi = 200e6
.endc
.include benches/centre.ctl
.include benches/noise.ctl

.control
echo "high_uvrms = $input_uvrms"
.endc
.end
