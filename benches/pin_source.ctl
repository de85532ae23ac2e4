* HIPRIM source amplitude for a tone amplitude at the VMON pin
.control

* The regulator's series R and L into the pin capacitance set the gain
* The benches print or read the amplitude measured at the pin itself.
unset source_mvpp
let omega = 2*pi*$pin_hz
let pin_gain = 1/sqrt((1 - omega^2*1e-9*100e-12)^2 + (omega*0.5*100e-12)^2)
let source_mvpp = $pin_mvpp/pin_gain
set source_mvpp = $&source_mvpp
unlet omega pin_gain source_mvpp
.endc
