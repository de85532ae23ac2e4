* HIPRIM bias
.subckt hiprim_bias IBIAS RANGE VCM VBP SHI SLO IB_BPF IB_G1 IB_G2 IB_DET IB_CMP VDD VSS

* reference diode, 10 uA sunk at the pin
XP0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2

* sourced branches, 10 uA each
XP1 IB_BPF IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XP2 IB_CMP IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2

* sunk branches through an NMOS diode, 10 uA each and 2 uA
XP3 NS IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XN0 NS NS VSS VSS sg13_lv_nmos w=10u l=6u ng=5 ; narrow long fingers lift the diode towards the sinks' drain level
XN1 IB_G1 NS VSS VSS sg13_lv_nmos w=10u l=6u ng=5
XN2 IB_G2 NS VSS VSS sg13_lv_nmos w=10u l=6u ng=5
XN3 IB_DET NS VSS VSS sg13_lv_nmos w=2u l=6u ; one finger of the diode's five

* VCM, 0.55 of VDD
* A divider follows the supply part of the way. The OTAs' outputs rest near
* VCM, so their drop to VDD and the filter's gain hold from 1.08 V to 1.32 V,
* while the tails keep their headroom at 1.08 V, -40 C.
XRCMT VDD VCM VSS rppd w=1u l=467.3u b=0 ; 121.5 kohm
XRCMB VCM VSS VSS rppd w=1u l=571.2u b=0 ; 148.5 kohm
XCCM VCM VSS cap_cmim w=32u l=32u

* VBP, one PMOS VSG and 0.25 V below VDD
* VBP tracks VDD so that the gain stages' tails keep 0.25 V at every corner.
XN4 VBP NS VSS VSS sg13_lv_nmos w=4u l=6u ng=2 ; two fingers of the diode's five, 4 uA
XMBP VBP VBP VBP_TOP VBP_TOP sg13_lv_pmos w=1.6u l=0.2u ; current density of the gain stages' pair
XRBP VDD VBP_TOP VSS rppd w=1u l=241.5u b=0 ; 62 kohm, 0.25 V at 4 uA
XCBP VBP VSS cap_cmim w=30u l=30u

* range inverters
XI1P SLO RANGE VDD VDD sg13_lv_pmos w=4u l=0.13u
XI1N SLO RANGE VSS VSS sg13_lv_nmos w=2u l=0.13u
XI2P SHI SLO VDD VDD sg13_lv_pmos w=2u l=0.13u
XI2N SHI SLO VSS VSS sg13_lv_nmos w=1u l=0.13u

* wire loads
XCW1 IBIAS VSS cparasitic c=10f
XCW2 NS VSS cparasitic c=10f
XCW3 SLO VSS cparasitic c=20f ; runs to the filter and detector switches
XCW4 SHI VSS cparasitic c=10f
.ends hiprim_bias
