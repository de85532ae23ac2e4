* HIPRIM amplitude ramp record for the threshold reading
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
.control

* Write the record and what the reading needs
* The run stops at the first step past the ramp, which is its end. A run
* that stopped short writes an end of 0, which the reading refuses.
let end_s = vecmax(time)
let since_end = vecmax(v(since))
if since_end lt $stop_us
  echo "ramp did not finish: run ended $&since_end us after the hold"
  let end_s = 0
end
let vdd_level = vecmax(v(vdd))
set wr_singlescale
set wr_vecnames
option numdgt=8
let gap = v(xdut.ins) - v(xdut.inr)
wrdata $record v(vmon) v(flag) gap
echo "tone_hz $centre" > $meta
echo "start_s $start_s" >> $meta
echo "end_s $&end_s" >> $meta
echo "vdd $&vdd_level" >> $meta
alterparam tone_mvpp = 0
alterparam tone_ramp_s = 1e-12
alterparam tone_floor = 0
destroy all
.endc
