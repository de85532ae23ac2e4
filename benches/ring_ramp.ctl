* HIPRIM centre from the ring, then the amplitude ramp at it, on one power-up
.control

* Clear the results of any earlier pass
unset centre centre_mhz q_found source_mvpp ring_lead ramp_lead

* The kick comes start_lead after the hold falls, and the ramp start_lead
* after the seven periods that the ring finder reads. The tone starts with
* no amplitude and is set once the centre is known.
let period = 1/$nominal
let kick_w = period/2
let ring_us = ($start_lead + 7*period)*1e6
let ramp_lead = $start_lead + 7*period + $start_lead
let stop_us = (ramp_lead + $ramp_len)*1e6
* One step limit for both parts, fixed before the centre is known: a 32nd
* of the nominal period is at most a 30th of the centre's period for a centre
* up to 6.7 % above nominal (the readings moved by 0.4 % from a 30th of the
* nominal period to a 30th of the centre's at slow_cold)
let step_max = period/32
set kick_w = $&kick_w
set ring_us = $&ring_us
set ramp_lead = $&ramp_lead
set stop_us = $&stop_us
set step_max = $&step_max
alterparam op_on=0
alterparam kick_mv = 20
alterparam kick_lead = $start_lead
alterparam kick_w = $kick_w
alterparam tone_hz = $nominal
alterparam tone_mvpp = 0
alterparam tone_lead = $ramp_lead
alterparam tone_ramp_s = $ramp_len
alterparam tone_floor = $ramp_floor

* Fall after the ramp at twice its rate, where the deck asks for the release
alterparam tone_fall = 0
let fall_stop_us = stop_us
if $?release_floor
  let fall_s = $ramp_len*(1 - $release_floor)/(1 - $ramp_floor)/2
  let fall_stop_us = stop_us + fall_s*1e6
  alterparam tone_fall = 1
  alterparam tone_fall_s = $&fall_s
  alterparam tone_fall_floor = $release_floor
end
set fall_stop_us = $&fall_stop_us
reset
stop when v(since) > $ring_us
tran $step_max 300e-6 0 $step_max
delete all
.endc
.include benches/start_time.ctl
.include benches/ring_measure.ctl
.control
set pin_hz = $centre
.endc
.include benches/pin_source.ctl
.control

* Set the tone to the centre and the pin amplitude, and run the ramp
alter vtonef dc = $centre_mhz
alter vtonea dc = $source_mvpp
stop when v(since) > $stop_us
let step_ok = step_max le 1/(30*$centre)
if step_ok
  resume
else

  * Run again from power-up with a step limit of a 32nd of the centre's period
  * A centre more than 6.7 % above nominal would be ramped on too coarse a
  * step. The second pass repeats the kick, so the ring and ramp keep their times.
  echo "centre $centre_mhz MHz: the step limit is coarser than a 30th of its period, ramping again on a finer step"
  let step_max = 1/(32*$centre)
  set step_max = $&step_max
  alterparam tone_hz = $centre
  alterparam tone_mvpp = $source_mvpp
  reset
  delete all
  stop when v(since) > $stop_us
  tran $step_max 300e-6 0 $step_max
end
delete all

* Run on until FLAG falls, or the fall ends
if $?release_floor
  let flag_low = 0.3*vecmax(v(vdd))
  set flag_low = $&flag_low
  stop when v(flag) < $flag_low
  stop when v(since) > $fall_stop_us
  resume
  delete all
end
set ring_lead = $start_lead
set start_lead = $ramp_lead
.endc
.include benches/start_time.ctl
.include benches/ramp_record.ctl
.control
set start_lead = $ring_lead
alterparam kick_mv = 0
.endc
