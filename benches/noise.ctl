* HIPRIM gate noise over the band, referred to the VMON pin
.control

* Gain from the pin to the signal detector's gate at the centre
unset input_uvrms
alterparam op_on=1
reset
ac lin 1 $centre $centre
let gate_gain = vm(xdut.xdet.gate_s)/vm(vmon)
set gate_gain = $&gate_gain
destroy all

* Output noise at the gate over the band
let f_start = $centre/10
let f_stop = $centre*10
set f_start = $&f_start
set f_stop = $&f_stop
noise v(xdut.xdet.gate_s) VREG dec 40 $f_start $f_stop
setplot noise2
let input_uvrms = onoise_total/$gate_gain*1e6
set input_uvrms = $&input_uvrms
destroy all
.endc
