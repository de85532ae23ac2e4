* HIPRIM centre finder
.control

* Clear the results of any earlier pass
unset centre centre_mhz q_found gain_peak

* Sweep from the VMON pin to the band-pass output at operating bias
alterparam op_on=1
reset
ac dec 60 $band_lo $band_hi
let gain = vm(xdut.v1)/vm(vmon)
meas ac gain_peak max gain
let gain_edge = gain_peak*0.70710678
meas ac f_lower when gain=gain_edge rise=1
meas ac f_upper when gain=gain_edge fall=1

* Take the geometric centre of the -3 dB points
let f_centre = sqrt(f_lower*f_upper)
let q_found = f_centre/(f_upper - f_lower)
set centre = $&f_centre
let f_centre_mhz = f_centre*1e-6
set centre_mhz = $&f_centre_mhz
set q_found = $&q_found
set gain_peak = $&gain_peak
destroy all
.endc
