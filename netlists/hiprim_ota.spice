* HIPRIM filter OTA
.subckt hiprim_ota INP INN OUT NB SP SN VDD VSS fingers=4 deg=1 pair_l=0.75u load_l=0.5u
.param scale={fingers/4}

* input pair
XM1 D INP SP VSS sg13_lv_nmos w={4*pair_l*scale} l={pair_l}
XM2 OUT INN SN VSS sg13_lv_nmos w={4*pair_l*scale} l={pair_l}

* mirror load
XM3 D D VDD VDD sg13_lv_pmos w={4*load_l*scale} l={load_l}
XM4 OUT D VDD VDD sg13_lv_pmos w={4*load_l*scale} l={load_l}

* split tails, 1.25 uA a finger
XM5 SP NB VSS VSS sg13_lv_nmos w={6u*fingers} l=12u ng={fingers} ; 72 um2 fingers, equal to the reference diode's
XM6 SN NB VSS VSS sg13_lv_nmos w={6u*fingers} l=12u ng={fingers}

* degeneration, 32 kohm times deg at four fingers
XR1 SP SN VSS rppd w=1u l={123u*deg/scale} b=0

* wire loads
XCW1 D VSS cparasitic c=3f
XCW2 SP VSS cparasitic c=2f
XCW3 SN VSS cparasitic c=2f
.ends hiprim_ota
