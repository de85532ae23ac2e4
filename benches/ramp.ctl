* HIPRIM amplitude ramp on a power-up of its own
.control

* Ramp a set time after the hold
alterparam op_on=0
alterparam tone_hz = $centre
alterparam tone_mvpp = $source_mvpp
alterparam tone_lead = $start_lead
alterparam tone_ramp_s = $ramp_len
alterparam tone_floor = $ramp_floor
reset
let stop_us = ($start_lead + $ramp_len)*1e6
let step_max = 1/(30*$centre)
set stop_us = $&stop_us
set step_max = $&step_max
stop when v(since) > $stop_us
tran $step_max 300e-6 0 $step_max
delete all
.endc
.include benches/start_time.ctl
.include benches/ramp_record.ctl
