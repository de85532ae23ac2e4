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

* Trim codes through 1 kohm, each bit at the supply's level
* trim_low and trim_high come from the configuration (benches/trim_nominal.inc
* sets CODE_NOMINAL, a record's corner may set its own) or from a deck's
* alterparam. A trim search alters the bit sources VTLB0 to VTHB4 while a
* run is stopped.
VTLB0 tlb0 0 {floor(trim_low/1) - 2*floor(trim_low/2)}
VTLB1 tlb1 0 {floor(trim_low/2) - 2*floor(trim_low/4)}
VTLB2 tlb2 0 {floor(trim_low/4) - 2*floor(trim_low/8)}
VTLB3 tlb3 0 {floor(trim_low/8) - 2*floor(trim_low/16)}
VTLB4 tlb4 0 {floor(trim_low/16) - 2*floor(trim_low/32)}
VTHB0 thb0 0 {floor(trim_high/1) - 2*floor(trim_high/2)}
VTHB1 thb1 0 {floor(trim_high/2) - 2*floor(trim_high/4)}
VTHB2 thb2 0 {floor(trim_high/4) - 2*floor(trim_high/8)}
VTHB3 thb3 0 {floor(trim_high/8) - 2*floor(trim_high/16)}
VTHB4 thb4 0 {floor(trim_high/16) - 2*floor(trim_high/32)}
BTL0 tlsrc0 0 V = v(vdd_ramp)*v(tlb0)
RTL0 tlsrc0 trim_low0 1k
BTL1 tlsrc1 0 V = v(vdd_ramp)*v(tlb1)
RTL1 tlsrc1 trim_low1 1k
BTL2 tlsrc2 0 V = v(vdd_ramp)*v(tlb2)
RTL2 tlsrc2 trim_low2 1k
BTL3 tlsrc3 0 V = v(vdd_ramp)*v(tlb3)
RTL3 tlsrc3 trim_low3 1k
BTL4 tlsrc4 0 V = v(vdd_ramp)*v(tlb4)
RTL4 tlsrc4 trim_low4 1k
BTH0 thsrc0 0 V = v(vdd_ramp)*v(thb0)
RTH0 thsrc0 trim_high0 1k
BTH1 thsrc1 0 V = v(vdd_ramp)*v(thb1)
RTH1 thsrc1 trim_high1 1k
BTH2 thsrc2 0 V = v(vdd_ramp)*v(thb2)
RTH2 thsrc2 trim_high2 1k
BTH3 thsrc3 0 V = v(vdd_ramp)*v(thb3)
RTH3 thsrc3 trim_high3 1k
BTH4 thsrc4 0 V = v(vdd_ramp)*v(thb4)
RTH4 thsrc4 trim_high4 1k

XDUT vdd 0 vmon ibias range flag trim_low0 trim_low1 trim_low2 trim_low3 trim_low4
+ trim_high0 trim_high1 trim_high2 trim_high3 trim_high4 hiprim

