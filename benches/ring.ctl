* HIPRIM ring-down after a half-sine kick at the centre
.control

* Clear the results of any earlier pass
unset decay kick_w stop_us step_max

* Kick for half a period a set time after the hold
let period = 1/$centre
let kick_w = period/2
let stop_us = ($start_lead + 12*period)*1e6
let step_max = period/50
set kick_w = $&kick_w
set stop_us = $&stop_us
set step_max = $&step_max
alterparam op_on=0
alterparam kick_mv = 20
alterparam kick_lead = $start_lead
alterparam kick_w = $kick_w
reset
stop when v(since) > $stop_us
tran $step_max 60e-6 0 $step_max
delete all
.endc
.include benches/start_time.ctl
.control

* Compare the swing ten periods on with the first
let rest_window = (time ge ($start_s - 1e-6)) and (time le $start_s)
let rest = mean(v(xdut.v1)*rest_window)/mean(rest_window)
let swing = abs(v(xdut.v1) - rest)
let first_window = (time ge $start_s) and (time le ($start_s + 1.5*period))
let tenth_window = (time ge ($start_s + 10*period)) and (time le ($start_s + 11*period))
let first = vecmax(swing*first_window)
let tenth = vecmax(swing*tenth_window)
let decay = tenth/first
set decay = $&decay
alterparam kick_mv = 0
destroy all
.endc
