* HIPRIM bench fixture

* Supplies ramp from 0 in ramp_s; op_on holds them up for operating points
.param op_on=0 ramp_s=1u ib=10u
.param tone_mvpp=0 tone_hz=2e6 tone_lead=1 tone_ramp_s=1p tone_floor=0
.param kick_mv=0 kick_lead=1 kick_w=1
VDD vdd 0 PWL(0 {vdd*op_on} {ramp_s} {vdd})
VREG reg 0 PWL(0 {vmon*op_on} {ramp_s} {vmon}) AC 1

* Count microseconds since the power-up hold ended
* HELD counts the time HOLD has been asserted and SINCE the time after it
* fell, so every kick and tone starts a set time after the hold at any corner.
BHELD 0 held I = {1e6*(1-op_on)} * ((v(xdut.hold) > 0.5*v(vdd)) ? 1 : 0)
CHELD held 0 1
BSINCE 0 since I = {1e6*(1-op_on)} * (((v(held) > 1) && (v(xdut.hold) < 0.5*v(vdd))) ? 1 : 0)
CSINCE since 0 1

* Tone and half-sine kick in series with the regulator, set at the source
* A ramped tone starts at tone_floor of its full amplitude and rises linearly.
* Its frequency (MHz) and amplitude (mV pp) are node voltages, so that a
* bench can alter them while a run is stopped, once it has found the centre.
VTONEF tone_f 0 {tone_hz*1e-6}
VTONEA tone_a 0 {tone_mvpp}
BTONE src reg V = v(tone_a)*0.5e-3 * u(v(since)*1e-6-{tone_lead}) * ({tone_floor} + ({1-tone_floor})*min(max((v(since)*1e-6-{tone_lead})/{tone_ramp_s}, 0), 1)) * sin(2e6*pi*v(tone_f)*(v(since)*1e-6-{tone_lead}))
+ + {kick_mv*1e-3} * sin(pi*min(max((v(since)*1e-6-{kick_lead})/{kick_w}, 0), 1))

* Regulator output impedance and pin capacitance
RREG src regl 0.5
LREG regl vmon 1n
CPIN vmon 0 100p

* Reference current sunk from the IBIAS pin
IIB ibias 0 PWL(0 {ib*op_on} {ramp_s} {ib})
RIB ibias 0 10meg

* RANGE through 1 kohm, FLAG into 50 fF
RRNG rsrc range 1k
CFLAG flag 0 50f

XDUT vdd 0 vmon ibias range flag hiprim

