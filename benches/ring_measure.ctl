* HIPRIM centre and Q from a recorded ring after a half-sine kick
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
.endc
