* HIPRIM centre and Q from the ring after a half-sine kick
.control

* Clear the results of any earlier pass
unset centre centre_mhz q_found

* Kick for half a nominal period a set time after the hold, with no operating point at full supply
let period = 1/$nominal
let kick_w = period/2
let stop_us = ($start_lead + 7*period)*1e6
let step_max = period/30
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
.include benches/ring_measure.ctl
.control
alterparam kick_mv = 0
destroy all
.endc
