* HIPRIM steady tone at the centre found from the ring, settled
.control

* Find the centre from the ring after a kick, with the codes code_low and code_high
* The tone starts start_lead after the ring, with no amplitude until the
* centre is known, and rises from half to full amplitude over half the
* settling time, because a tone switched on near the threshold sets FLAG on
* the detector's overshoot. A 40th of the nominal period serves centres up
* to a third above nominal.
let period = 1/$nominal
let kick_w = period/2
let ring_us = ($start_lead + 7*period)*1e6
let tone_lead = $start_lead + 7*period + $start_lead
let step_max = period/40
let ramp_in = $settle_s/2
set ramp_in = $&ramp_in
set kick_w = $&kick_w
set ring_us = $&ring_us
set tone_lead = $&tone_lead
set step_max = $&step_max
alterparam op_on=0
alterparam kick_mv = 20
alterparam kick_lead = $start_lead
alterparam kick_w = $kick_w
alterparam tone_hz = $nominal
alterparam tone_mvpp = 0
alterparam tone_lead = $tone_lead
alterparam tone_ramp_s = $ramp_in
alterparam tone_floor = 0.5
alterparam trim_low = $code_low
alterparam trim_high = $code_high
reset
stop when v(since) > $ring_us
tran $step_max 2e-3 0 $step_max
delete all
.endc
.include benches/start_time.ctl
.include benches/ring_measure.ctl
.control
set pin_hz = $centre
.endc
.include benches/pin_source.ctl
.control

* Let the detector settle on the tone
let source_per_pin = $source_mvpp/$pin_mvpp
alter vtonef dc = $centre_mhz
alter vtonea dc = $source_mvpp
let settled_us = (tone_lead + $settle_s)*1e6
stop when v(since) > $&settled_us
resume
delete all
let flag_high = 0.5*vecmax(v(vdd))
let flag_start = v(flag)[length(v(flag)) - 1]
.endc
