* HIPRIM amplitude ramp record for the threshold reading
.control

* Ramp from 20 us, after the hold, keeping the record from 18 us
alterparam op_on=0
alterparam tone_hz = $centre
alterparam tone_mvpp = $source_mvpp
alterparam tone_s = 20e-6
alterparam tone_ramp_s = $ramp_len
reset
let stop = 20e-6 + $ramp_len
let step_max = 1/(30*$centre)
set stop = $&stop
set step_max = $&step_max
tran $step_max $stop 18e-6 $step_max

* Write the record and what the reading needs
set wr_singlescale
set wr_vecnames
option numdgt=8
let gap = v(xdut.ins) - v(xdut.inr)
wrdata $record v(vmon) v(flag) gap
let vdd_level = vecmax(v(vdd))
echo "tone_hz $centre" > $meta
echo "start_s 20e-6" >> $meta
echo "end_s $stop" >> $meta
echo "vdd $&vdd_level" >> $meta
alterparam tone_mvpp = 0
alterparam tone_ramp_s = 1e-12
destroy all
.endc
