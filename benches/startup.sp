* HIPRIM start-up in the 20 MHz range with RANGE edges
.include benches/fixture.inc
.include netlists/hiprim.spice

VRNG rsrc 0 PWL(0 0 {ramp_s} {vdd} 25u {vdd} 25.2u 0 40u 0 40.2u {vdd})
* The default sparse solver: with the tap mux in the macro, KLU stopped the
* run with a time step too small at the hold within the first microsecond
.options method=gear reltol=1e-4
.save v(vdd) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.hold)

.control
set num_threads=1
tran 10n 61e-6 0 10n
let vdd_level = vecmax(v(vdd))

* First rise of FLAG from the start of the ramp, or the run length
let rising = v(flag) gt 0.5*vdd_level
let first_rise = vecmin(time + 1*(1 - rising))
if first_rise gt 61e-6
  let first_rise = 61e-6
end
let quiet_us = first_rise*1e6
echo "quiet_us = $&quiet_us"

* End of the power-up hold, before the first RANGE edge
let first_part = time le 24.5e-6
let holding = (v(xdut.hold) gt 0.5*vdd_level) and first_part
let hold_end = vecmax(time*holding)

* Last excursion of the comparator gap beyond 10 % of its settled value
let gap = v(xdut.ins) - v(xdut.inr)
let settled_window = (time ge 24e-6) and first_part
let settled = mean(gap*settled_window)/mean(settled_window)
let outside = (abs(gap - settled) gt 0.1*abs(settled)) and first_part
let last_out = vecmax(time*outside)
let ready = hold_end
if last_out gt ready
  let ready = last_out
end
if hold_end ge 24e-6
  echo "hold had not ended before the first RANGE edge"
  let ready = 1e-3
end
let ready_us = ready*1e6
echo "ready_us = $&ready_us"
let hold_us = hold_end*1e6
echo "hold_us = $&hold_us"
.endc
.end
