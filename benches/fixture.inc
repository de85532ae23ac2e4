* HIPRIM bench fixture

* Supplies ramp from 0 in ramp_s; op_on holds them up for operating points
* The reference current ib comes from the configuration (benches/ibias.inc,
* or a crossing's own value), so that a crossing can scale it.
.param op_on=0 ramp_s=1u
.param tone_mvpp=0 tone_hz=2e6 tone_lead=1 tone_ramp_s=1p tone_floor=0
.param kick_mv=0 kick_lead=1 kick_w=1
.param tone_fall=0 tone_fall_s=1 tone_fall_floor=0
.param inter_mvpp=0 inter_hz=200e3 vdd_tone_mvpp=0 vdd_tone_hz=2e6 vdd_tone_start=1
VDD vdd_ramp 0 PWL(0 {vdd*op_on} {ramp_s} {vdd})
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
* With tone_fall set, it falls to tone_fall_floor over tone_fall_s after the
* ramp. An interferer, off unless inter_mvpp is set, starts with the tone at
* its full amplitude.
VTONEF tone_f 0 {tone_hz*1e-6}
VTONEA tone_a 0 {tone_mvpp}
BTONE src reg V = v(tone_a)*0.5e-3 * u(v(since)*1e-6-{tone_lead}) * ({tone_floor} + ({1-tone_floor})*min(max((v(since)*1e-6-{tone_lead})/{tone_ramp_s}, 0), 1) - {tone_fall*(1-tone_fall_floor)}*min(max((v(since)*1e-6-{tone_lead}-{tone_ramp_s})/{tone_fall_s}, 0), 1)) * sin(2e6*pi*v(tone_f)*(v(since)*1e-6-{tone_lead}))
+ + {kick_mv*1e-3} * sin(pi*min(max((v(since)*1e-6-{kick_lead})/{kick_w}, 0), 1))
+ + {inter_mvpp*0.5e-3} * u(v(since)*1e-6-{tone_lead}) * sin(2*pi*{inter_hz}*(v(since)*1e-6-{tone_lead}))

* Tone on VDD from vdd_tone_start, off unless vdd_tone_mvpp is set
* It is a plain source timed from power-up, because a behavioural source
* tied to SINCE stopped the start-up bench's solver at the hold's end.
VVDDTONE vdd vdd_ramp SIN(0 {vdd_tone_mvpp*0.5e-3} {vdd_tone_hz} {vdd_tone_start})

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

