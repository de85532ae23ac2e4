* HIPRIM steady tone in rail noise with the start guard
.control

* Clear the results of any earlier pass
unset result_us pin_tone_mvpp source_mvpp stop_us step_max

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

* Steps as in tone.ctl, and no longer than the noise step
* The noise source sets no breakpoints, so a longer step would cut the
* corners of its samples and lose the noise above a few hundred MHz.
let step_max = 1/(25*$tone_hz)
if step_max lt 2e-9
  let step_max = 2e-9
end
if step_max gt 20e-9
  let step_max = 20e-9
end
if step_max gt $noise_step
  let step_max = $noise_step
end
set stop_us = $&stop_us
set step_max = $&step_max

* Hold every step at the longest one
* The noise rings the pin's LC at 503 MHz, and the error control would follow
* it with steps near 0.1 ns, over ten times the run time. That ring is left
* unresolved, and the tone and in-band noise keep 50 steps a period.
set xtrtol = 1000
stop when v(since) > $stop_us
tran $step_max 80e-6 0 $step_max
set xtrtol = 7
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

* Tone at the pin from its Fourier component over whole periods
* The noise moves this figure by about 2 e_n/sqrt(T), some 0.03 mV pp over 20 us.
let dft_end = $start_s + floor($window*$tone_hz)/$tone_hz
let inside = (time ge $start_s) and (time le dft_end)
let span = integ(inside)
let pin_sum = integ(v(vmon)*inside)
let pin_mean = pin_sum[length(pin_sum) - 1]/span[length(span) - 1]
let phase = 2*pi*$tone_hz*(time - $start_s)
let in_phase = integ((v(vmon) - pin_mean)*cos(phase)*inside)
let quadrature = integ((v(vmon) - pin_mean)*sin(phase)*inside)
let last = length(in_phase) - 1
let pin_tone_mvpp = 4*sqrt(in_phase[last]^2 + quadrature[last]^2)/span[last]*1e3
set pin_tone_mvpp = $&pin_tone_mvpp

* Report a failing figure when the guard trips
if guard_ok
  set result_us = $&first_rise_us
else
  let rest_error_mv = rest_error*1e3
  echo "guard failed: hold $&hold_before V, flag $&flag_before V, detector rest error $&rest_error_mv mV"
  set result_us = $fail_value
end
destroy all
.endc
