* HIPRIM input-referred noise at the detector gate
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})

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
