* HIPRIM input-referred noise at the detector gate
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})

* Start the operating point from the settled power-up state
* scripts/settled_op.py writes settled.inc from benches/powerup.sp. From
* zero, Newton's method finds no operating point at slow_cold.
.include settled.inc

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
