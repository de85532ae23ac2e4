* HIPRIM start-up on a 100 us supply ramp
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vdd) v(flag) v(xdut.hold)

.control
set num_threads=1
alterparam ramp_s = 100e-6
reset
tran 20n 140.5e-6 0 20n
let vdd_level = vecmax(v(vdd))

* First rise of FLAG from the start of the ramp, or the run length
let rising = v(flag) gt 0.5*vdd_level
let first_rise = vecmin(time + 1*(1 - rising))
if first_rise gt 140.5e-6
  let first_rise = 140.5e-6
end
let quiet_us = first_rise*1e6
echo "quiet_us = $&quiet_us"

* Time at which the hold last ended
let holding = v(xdut.hold) gt 0.5*vdd_level
let hold_end_us = vecmax(time*holding)*1e6
echo "hold_end_us = $&hold_end_us"
.endc
.end
