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
.control

* Period from the crossings of the resting level, decay from the swing a period apart
let rest_window = (time ge ($start_s - 1e-6)) and (time le $start_s)
let rest = mean(v(xdut.v1)*rest_window)/mean(rest_window)
let swing = v(xdut.v1) - rest
let after = $start_s + 1.5*period
meas tran cross_first when swing=0 td=$&after cross=1
meas tran cross_fifth when swing=0 td=$&after cross=5
let ring_period = (cross_fifth - cross_first)/2
let first_window = (time ge cross_first) and (time le (cross_first + ring_period))
let third_window = (time ge (cross_first + 2*ring_period)) and (time le (cross_first + 3*ring_period))
let first_peak = vecmax(abs(swing)*first_window)
let third_peak = vecmax(abs(swing)*third_window)
let sigma = ln(first_peak/third_peak)/(2*ring_period)

* A second-order band-pass peaks at the undamped frequency
let omega_d = 2*pi/ring_period
let omega_0 = sqrt(omega_d^2 + sigma^2)
let f_centre = omega_0/(2*pi)
let q_ring = omega_0/(2*sigma)
let f_centre_mhz = f_centre*1e-6
set centre = $&f_centre
set centre_mhz = $&f_centre_mhz
set q_found = $&q_ring
alterparam kick_mv = 0
destroy all
.endc
