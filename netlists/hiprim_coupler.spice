* HIPRIM rail coupler
.subckt hiprim_coupler VMON IN VCM HOLD HOLDB VDD VSS

* coupling capacitor, 2 pF
XCC IN VMON cap_cmim w=36.5u l=36.5u ; bottom plate on the driven rail side

* bias to VCM, 1.0 Mohm at tt and 0.58 Mohm at fast_hot
XRB IN VCM VSS rhigh w=0.5u l=340u b=0

* settle switch across the bias resistor
XMN IN HOLD VCM VSS sg13_lv_nmos w=1u l=0.13u
XMP IN HOLDB VCM VDD sg13_lv_pmos w=2u l=0.13u

* wire loads
XCW1 VMON VSS cparasitic c=60f ; bottom plate of the coupling capacitor
XCW2 IN VSS cparasitic c=10f
.ends hiprim_coupler
