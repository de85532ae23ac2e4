* HIPRIM amplitude ramp record for the threshold reading
.control

* Write the record and what the reading needs
* The ramp ends at the first step past stop_us. A run that stopped short
* writes an end of 0, which the reading refuses. A fall for the release
* reading may follow the ramp's end.
let past_end = v(since) ge $stop_us
let end_s = vecmin(time + 1*(1 - past_end))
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
if $?release_floor
  echo "release 1" >> $meta
end
alterparam tone_mvpp = 0
alterparam tone_ramp_s = 1e-12
alterparam tone_floor = 0
alterparam tone_fall = 0
destroy all
.endc
