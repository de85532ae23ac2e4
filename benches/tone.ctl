* HIPRIM tone run with the start guard
.control

* Clear the results of any earlier pass
unset result_us pin_mvpp source_mvpp stop_us step_max

* Size the source for tone_mvpp at the pin
set pin_hz = $tone_hz
set pin_mvpp = $tone_mvpp
.endc
.include benches/pin_source.ctl
.control

* Run from the supply ramp to just past the window after the tone starts
alterparam op_on=0
alterparam tone_hz = $tone_hz
alterparam tone_mvpp = $source_mvpp
alterparam tone_lead = $start_lead
reset
let stop_us = ($start_lead + $window)*1e6
* Steps of a 25th of the period, at least 2 ns: above 20 MHz the error
* control keeps the tone, and the pin figure shows its amplitude
let step_max = 1/(25*$tone_hz)
if step_max lt 2e-9
  let step_max = 2e-9
end
if step_max gt 20e-9
  let step_max = 20e-9
end
set stop_us = $&stop_us
set step_max = $&step_max
stop when v(since) > $stop_us
tran $step_max 80e-6 0 $step_max
delete all
.endc
.include benches/start_time.ctl
.control

* Guard: hold over, FLAG low, both detectors at rest
let vdd_level = vecmax(v(vdd))
let before = (time ge ($start_s - 0.5e-6)) and (time le $start_s)
let hold_before = vecmax(v(xdut.hold)*before)
let flag_before = vecmax(v(flag)*before)
let rest_error = vecmax(abs(v(xdut.ins) - v(xdut.topr))*before)
let guard_ok = (hold_before lt 0.5*vdd_level) and (flag_before lt 0.1*vdd_level) and (rest_error lt 5e-3) and (vecmax(before) gt 0)

* First rise of FLAG after the tone starts, or the window
let rising = (time ge $start_s) and (v(flag) gt 0.5*vdd_level)
let first_rise = vecmin(time + 1*(1 - rising)) - $start_s
if first_rise gt $window
  let first_rise = $window
end
let first_rise_us = first_rise*1e6

* Ripple measured at the pin over the last tone period, at least 1 us
let pin_window = 1/$tone_hz
if pin_window lt 1e-6
  let pin_window = 1e-6
end
let end_s = vecmax(time)
let last = time ge (end_s - pin_window)
let pin_mean = mean(v(vmon)*last)/mean(last)
let pin_ripple = (v(vmon) - pin_mean)*last
let pin_mvpp = (vecmax(pin_ripple) - vecmin(pin_ripple))*1e3
set pin_mvpp = $&pin_mvpp

* Report a failing figure when the guard trips
if guard_ok
  set result_us = $&first_rise_us
else
  let rest_error_mv = rest_error*1e3
  echo "guard failed: hold $&hold_before V, flag $&flag_before V, detector rest error $&rest_error_mv mV"
  set result_us = $fail_value
end

* Keep the waveforms when a record is asked for
if $?record
  set wr_singlescale
  set wr_vecnames
  wrdata $record v(vmon) v(xdut.ins) v(xdut.inr) v(flag) v(xdut.hold)
end
destroy all
.endc
