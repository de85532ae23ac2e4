* HIPRIM band-pass filter
.subckt hiprim_bandpass IN V1 VCM SLO SHI IB_BPF VDD VSS

* tail reference, 10 uA
XMD IB_BPF IB_BPF VSS VSS sg13_lv_nmos w=96u l=6u ng=8

* input and damping OTAs
* Shunt the input OTA's degeneration with rhigh. Its resistance falls hot, so
* Gin falls as little as the damping at V1, which is about a third output
* conductance and does not fall, and the centre gain holds over temperature.
XGIN IN VCM V1 IB_BPF GIN_SP GIN_SN VDD VSS hiprim_ota fingers=16 deg=2.049
XRH GIN_SP GIN_SN VSS rhigh w=1u l=30u b=0 ; a quarter of the degeneration conductance
XGQ VCM V1 V1 IB_BPF GQ_SP GQ_SN VDD VSS hiprim_ota fingers=1 deg=0.5 ; light degeneration, steep enough to match Gin hot

* integrator OTAs, short top device and load for little lag at 20 MHz
XGM1 V1 VCM V2 IB_BPF GM1_SP GM1_SN VDD VSS hiprim_ota fingers=7 deg=0.8 top_l=0.2u load_l=0.35u
XGM2 VCM V2 V1 IB_BPF GM2_SP GM2_SN VDD VSS hiprim_ota fingers=7 deg=0.8 top_l=0.2u load_l=0.35u

* 20 MHz range capacitors
* Put Rz, an NMOS held on, in series with each fixed capacitor. Its lead
* cancels the integrators' phase lag at 20 MHz, and its resistance rises hot
* with that lag, so the 20 MHz gain follows the 2 MHz gain over temperature.
XC1 V1 Z1 cap_cmim w=13.15u l=13.15u
XC2 V2 Z2 cap_cmim w=20.26u l=20.26u
XRZ1 Z1 VDD VSS VSS sg13_lv_nmos w=1.5u l=0.2u
XRZ2 Z2 VDD VSS VSS sg13_lv_nmos w=1.5u l=0.2u

* 2 MHz range capacitors and bottom-plate switches
XC1S V1 P1 cap_cmim w=54.2u l=54.2u
XC2S V2 P2 cap_cmim w=67.5u l=67.5u
XS1 P1 SLO VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XS2 P2 SLO VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2

* tie the deselected plates to their own nodes
* A plate left on a bleed forms a slow doublet with its node. Tied to its
* node, the idle capacitor carries no charge and only its plate parasitic
* loads the node at 20 MHz.
XT1N P1 SHI V1 VSS sg13_lv_nmos w=1u l=0.13u
XT1P P1 SLO V1 VDD sg13_lv_pmos w=2u l=0.13u
XT2N P2 SHI V2 VSS sg13_lv_nmos w=1u l=0.13u
XT2P P2 SLO V2 VDD sg13_lv_pmos w=2u l=0.13u

* wire loads
XCW1 V1 VSS cparasitic c=15f
XCW2 V2 VSS cparasitic c=15f
XCW3 P1 VSS cparasitic c=10f
XCW4 P2 VSS cparasitic c=10f
XCW5 IB_BPF VSS cparasitic c=10f
XCW6 VCM VSS cparasitic c=10f
.ends hiprim_bandpass
