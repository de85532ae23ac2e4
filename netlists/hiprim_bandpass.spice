* HIPRIM band-pass filter
.subckt hiprim_bandpass IN V1 VCM SLO IB_BPF VDD VSS

* tail reference, 10 uA
XMD IB_BPF IB_BPF VSS VSS sg13_lv_nmos w=48u l=12u ng=8

* input, damping and integrator OTAs
XGIN IN VCM V1 IB_BPF GIN_SP GIN_SN VDD VSS hiprim_ota fingers=14 deg=1.64 pair_l=1u load_l=1u ; heavy degeneration holds the gain hot
XCGIN GIN_SP GIN_SN cap_cmim w=12.11u l=12.11u ; 220 fF lead across the degeneration lifts the gain at 20 MHz
XGQ VCM V1 V1 IB_BPF GQ_SP GQ_SN VDD VSS hiprim_ota fingers=1 deg=1.6
XGM1 V1 VCM V2 IB_BPF GM1_SP GM1_SN VDD VSS hiprim_ota fingers=6
XGM2 VCM V2 V1 IB_BPF GM2_SP GM2_SN VDD VSS hiprim_ota fingers=6

* 20 MHz range capacitors
* Put Rz in series with each fixed capacitor. Its lead cancels the integrators' phase lag at 20 MHz.
XC1 V1 Z1 cap_cmim w=12.33u l=12.33u
XC2 V2 Z2 cap_cmim w=13.5u l=13.5u
XRZ1 Z1 VSS VSS rppd w=2u l=4.2u b=0
XRZ2 Z2 VSS VSS rppd w=2u l=4.2u b=0

* 2 MHz range capacitors and bottom-plate switches
XC1S V1 P1 cap_cmim w=48.9u l=48.9u
XC2S V2 P2 cap_cmim w=48.9u l=48.9u
XS1 P1 SLO VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XS2 P2 SLO VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2

* bleed the open plates to VSS
XRB1 P1 VSS VSS rhigh w=0.5u l=680u b=0
XRB2 P2 VSS VSS rhigh w=0.5u l=680u b=0

* wire loads
XCW1 V1 VSS cparasitic c=15f
XCW2 V2 VSS cparasitic c=15f
XCW3 P1 VSS cparasitic c=10f
XCW4 P2 VSS cparasitic c=10f
XCW5 IB_BPF VSS cparasitic c=10f
XCW6 VCM VSS cparasitic c=10f
.ends hiprim_bandpass
