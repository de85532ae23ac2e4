* HIPRIM filter response record
.control

* Sweep the band again and write the gain from VMON to the band-pass output
* centre.ctl destroys its vectors, so the sweep is repeated here with the same
* points and bias, and the file matches the centre and Q printed before it.
alterparam op_on=1
reset
ac dec 60 $band_lo $band_hi
let gain = vm(xdut.v1)/vm(vmon)
set wr_singlescale
set wr_vecnames
wrdata $response_file gain
destroy all
.endc
