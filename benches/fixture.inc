* HIPRIM bench fixture

* Supplies ramp from 0 in ramp_s; op_on holds them up for operating points
.param op_on=0 ramp_s=1u ib=10u
.param tone_mvpp=0 tone_hz=2e6 tone_s=1 tone_ramp_s=1p
.param kick_mv=0 kick_s=1 kick_w=1
VDD vdd 0 PWL(0 {vdd*op_on} {ramp_s} {vdd})
VREG reg 0 PWL(0 {vmon*op_on} {ramp_s} {vmon}) AC 1

* Tone and half-sine kick in series with the regulator, set at the source
BTONE src reg V = {tone_mvpp*0.5e-3} * min(max((time-{tone_s})/{tone_ramp_s}, 0), 1) * sin(2*pi*{tone_hz}*(time-{tone_s}))
+ + {kick_mv*1e-3} * sin(pi*min(max((time-{kick_s})/{kick_w}, 0), 1))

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
