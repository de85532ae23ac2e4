* HIPRIM filter OTA
.subckt hiprim_ota INP INN OUT NB SP SN VDD VSS fingers=4 deg=1 top_l=0.35u load_l=0.7u
.param scale={fingers/4}

* input pair, self-cascoded
* The wide top device holds the lower one's drain near 0.1 V, which lifts the
* output resistance about three times over a plain pair at the same current.
* A short top device and load (top_l, load_l) trade some of that for less lag.
XM1 D INP CP VSS sg13_lv_nmos w={6u*fingers} l={top_l} ng={fingers}
XM1B CP INP SP VSS sg13_lv_nmos w={1.5u*fingers} l=0.35u ng={fingers} ; wide enough to leave the tails 40 mV at slow_cold
XM2 OUT INN CN VSS sg13_lv_nmos w={6u*fingers} l={top_l} ng={fingers}
XM2B CN INN SN VSS sg13_lv_nmos w={1.5u*fingers} l=0.35u ng={fingers}

* mirror load
XM3 D D VDD VDD sg13_lv_pmos w={1u*fingers} l={load_l} ng={fingers}
XM4 OUT D VDD VDD sg13_lv_pmos w={1u*fingers} l={load_l} ng={fingers}

* split tails, 1.25 uA a finger
XM5 SP NB VSS VSS sg13_lv_nmos w={12u*fingers} l=6u ng={fingers} ; 72 um2 fingers, equal to the reference diode's
XM6 SN NB VSS VSS sg13_lv_nmos w={12u*fingers} l=6u ng={fingers}

* degeneration, 32 kohm times deg at four fingers
XR1 SP SN VSS rppd w=1u l={123u*deg/scale} b=0

* wire loads
XCW1 D VSS cparasitic c=3f
XCW2 SP VSS cparasitic c=2f
XCW3 SN VSS cparasitic c=2f
.ends hiprim_ota
