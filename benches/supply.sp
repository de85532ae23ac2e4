* HIPRIM supply current
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* The default sparse solver: the run starts from 0 V, and KLU took about five
* times the Newton iterations per step while the hold ran
.options method=gear reltol=1e-4
.save v(vdd) i(VDD) v(xdut.hold) v(since) v(held)

* Average the supply current from 2 to 6 us after the hold, no tone
.control
set num_threads=1
set start_lead = 2e-6
stop when v(since) > 6
tran 20n 60e-6 0 20n
delete all
.endc
.include benches/start_time.ctl
.control
let settled = (time ge $start_s) and (time le ($start_s + 4e-6))
let idd = -mean(i(VDD)*settled)/mean(settled)
let hold_left = vecmax(v(xdut.hold)*settled)
let points = mean(settled)*length(settled)
let unsettled = (hold_left gt 0.5*vecmax(v(vdd))) or (points lt 10)
if unsettled
  echo "no settled window after the hold"
  let idd = 1
end
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
