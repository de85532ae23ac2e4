* HIPRIM band-pass centre and Q
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})

* Start the operating point from the settled power-up state
* scripts/settled_op.py writes settled.inc from benches/powerup.sp. From
* zero, Newton's method finds no operating point at slow_cold.
.include settled.inc
.save v(vmon) v(xdut.v1)

* Sweep the 2 MHz range
.control
set num_threads=1
set band_lo = 0.2e6
set band_hi = 20e6
.endc
.include benches/centre.ctl

* Report the 2 MHz range and record its response
.control
echo "centre_low_mhz = $centre_mhz"
echo "q_low = $q_found"
echo "gain_low = $gain_peak"
set response_file = ac_low.txt
.endc
.include benches/response.ctl

* Sweep the 20 MHz range
.control
alterparam range_v=1
set band_lo = 2e6
set band_hi = 200e6
.endc
.include benches/centre.ctl

* Report the 20 MHz range and record its response
.control
echo "centre_high_mhz = $centre_mhz"
echo "q_high = $q_found"
echo "gain_high = $gain_peak"
set response_file = ac_high.txt
.endc
.include benches/response.ctl
.end
