* HIPRIM power-up to the settled state, for the operating-point benches
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})

* Power up in each range and write every node at the end
* The hold ends by 22 us at every corner (row startup_hold), so 40 us leaves
* the macro settled with HOLD low. Only the last 0.1 us is kept.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20n 40u 39.9u 20n
wrdata settled_low.txt all
destroy all
alterparam range_v=1
reset
tran 20n 40u 39.9u 20n
wrdata settled_high.txt all
destroy all
.endc
.end
