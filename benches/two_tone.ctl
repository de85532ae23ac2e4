* HIPRIM steady tone beside an interferer or a VDD tone
.control

* Clear the results of any earlier pass
unset result_us pin_tone_mvpp pin_inter_mvpp vdd_tone_pp_mvpp source_mvpp stop_us step_max

* Size the sources for inter_mvpp and tone_mvpp at the pin
set pin_hz = $inter_hz
set pin_mvpp = $inter_mvpp
.endc
.include benches/pin_source.ctl
.control
set inter_source_mvpp = $source_mvpp
set pin_hz = $tone_hz
set pin_mvpp = $tone_mvpp
.endc
.include benches/pin_source.ctl
.control

* Steps of a 25th of the shortest period present, 0.2 to 20 ns
* The interferer ten times above the centre needs its own steps, since the
* error control alone would let it alias onto the centre.
let top_hz = $tone_hz
if ($inter_mvpp gt 0) and ($inter_hz gt top_hz)
  let top_hz = $inter_hz
end
if ($vdd_tone_mvpp gt 0) and ($vdd_tone_hz gt top_hz)
  let top_hz = $vdd_tone_hz
end
let step_max = 1/(25*top_hz)
if step_max lt 0.2e-9
  let step_max = 0.2e-9
end
if step_max gt 20e-9
  let step_max = 20e-9
end
set step_max = $&step_max

* Run from the supply ramp to just past the window
* The run ends well past the latest hold, and a window that it cuts short
* fails below.
alterparam op_on=0
alterparam tone_hz = $tone_hz
alterparam tone_mvpp = $source_mvpp
alterparam tone_lead = $start_lead
alterparam inter_hz = $inter_hz
alterparam inter_mvpp = $inter_source_mvpp
alterparam vdd_tone_hz = $vdd_tone_hz
alterparam vdd_tone_mvpp = 0
alterparam vdd_tone_start = 1
reset
let stop_us = ($start_lead + $window)*1e6 + 0.2
let end_s = 40e-6 + $start_lead + $window
set stop_us = $&stop_us
set end_s = $&end_s

* Find when the tones start, and time the VDD tone from there
* The circuit runs the same way up to that point, so a first pass up to the
* start gives the VDD source its delay.
if $vdd_tone_mvpp gt 0
  let lead_us = $start_lead*1e6
  set lead_us = $&lead_us
  stop when v(since) > $lead_us
  tran $step_max $end_s 0 $step_max
  let tone_start = time[length(time) - 1]
  delete all
  alterparam vdd_tone_mvpp = $vdd_tone_mvpp
  alterparam vdd_tone_start = $&tone_start
  reset
end
stop when v(since) > $stop_us
tran $step_max $end_s 0 $step_max
delete all
.endc
.include benches/start_time.ctl
.control

* Guard: hold over, FLAG low, both detectors at rest, the window run
let vdd_level = vecmax(v(vdd))
let before = (time ge ($start_s - 0.5e-6)) and (time le $start_s)
let hold_before = vecmax(v(xdut.hold)*before)
let flag_before = vecmax(v(flag)*before)
let rest_error = vecmax(abs(v(xdut.ins) - v(xdut.topr))*before)
let run_end = vecmax(time)
let guard_ok = (hold_before lt 0.5*vdd_level) and (flag_before lt 0.1*vdd_level) and (rest_error lt 5e-3) and (vecmax(before) gt 0)
let window_ok = run_end ge ($start_s + $window)

* First rise of FLAG after the tones start, or the window
let rising = (time ge $start_s) and (v(flag) gt 0.5*vdd_level)
let first_rise = vecmin(time + 1*(1 - rising)) - $start_s
if first_rise gt $window
  let first_rise = $window
end
let first_rise_us = first_rise*1e6

* Tone and interferer at the pin, and the VDD tone, from Fourier components
* Each is taken over whole periods of its own, from the start of the tones.
let inside = (time ge $start_s) and (time le ($start_s + $window))
let span = integ(inside)
let pin_sum = integ(v(vmon)*inside)
let vdd_sum = integ(v(vdd)*inside)
let last = length(span) - 1
let pin_mean = pin_sum[last]/span[last]
let vdd_mean = vdd_sum[last]/span[last]

let fourier_hz = $tone_hz
let whole = (time ge $start_s) and (time le ($start_s + floor($window*fourier_hz)/fourier_hz))
let phase = 2*pi*fourier_hz*(time - $start_s)
let in_phase = integ((v(vmon) - pin_mean)*cos(phase)*whole)
let quadrature = integ((v(vmon) - pin_mean)*sin(phase)*whole)
let whole_span = integ(whole)
let pin_tone_mvpp = 4*sqrt(in_phase[last]^2 + quadrature[last]^2)/whole_span[last]*1e3

let fourier_hz = $inter_hz
let whole = (time ge $start_s) and (time le ($start_s + floor($window*fourier_hz)/fourier_hz))
let phase = 2*pi*fourier_hz*(time - $start_s)
let in_phase = integ((v(vmon) - pin_mean)*cos(phase)*whole)
let quadrature = integ((v(vmon) - pin_mean)*sin(phase)*whole)
let whole_span = integ(whole)
let pin_inter_mvpp = 4*sqrt(in_phase[last]^2 + quadrature[last]^2)/whole_span[last]*1e3

let fourier_hz = $vdd_tone_hz
let whole = (time ge $start_s) and (time le ($start_s + floor($window*fourier_hz)/fourier_hz))
let phase = 2*pi*fourier_hz*(time - $start_s)
let in_phase = integ((v(vdd) - vdd_mean)*cos(phase)*whole)
let quadrature = integ((v(vdd) - vdd_mean)*sin(phase)*whole)
let whole_span = integ(whole)
let vdd_tone_pp_mvpp = 4*sqrt(in_phase[last]^2 + quadrature[last]^2)/whole_span[last]*1e3

set pin_tone_mvpp = $&pin_tone_mvpp
set pin_inter_mvpp = $&pin_inter_mvpp
set vdd_tone_pp_mvpp = $&vdd_tone_pp_mvpp

* Report a failing figure when the guard trips or the window was cut short
if guard_ok and window_ok
  set result_us = $&first_rise_us
else
  let rest_error_mv = rest_error*1e3
  let run_end_us = run_end*1e6
  echo "guard failed: hold $&hold_before V, flag $&flag_before V, detector rest error $&rest_error_mv mV, run ended at $&run_end_us us"
  set result_us = $fail_value
end
destroy all
.endc
