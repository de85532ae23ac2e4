* HIPRIM trim code selection: RANGE picks the flag mux's code

* The two ranges' thresholds differ by up to about 6 % at a corner, more
* than a step, so each range keeps its own code (TRIM_LOW in the 2 MHz
* range, TRIM_HIGH in the 20 MHz range). The pins are static levels in the
* VDD domain from the chip's trim register. Each bit is a pair of
* transmission gates switched by the bias block's range lines (SLO high in
* the 2 MHz range), and drives only the tap mux's select inverter.
.subckt hiprim_trim_select TRIM_LOW0 TRIM_LOW1 TRIM_LOW2 TRIM_LOW3 TRIM_LOW4
+ TRIM_HIGH0 TRIM_HIGH1 TRIM_HIGH2 TRIM_HIGH3 TRIM_HIGH4 SLO SHI S0 S1 S2 S3 S4 VDD VSS

* bit 0
XL0N TRIM_LOW0 SLO S0 VSS sg13_lv_nmos w=0.5u l=0.13u
XL0P TRIM_LOW0 SHI S0 VDD sg13_lv_pmos w=0.5u l=0.13u
XH0N TRIM_HIGH0 SHI S0 VSS sg13_lv_nmos w=0.5u l=0.13u
XH0P TRIM_HIGH0 SLO S0 VDD sg13_lv_pmos w=0.5u l=0.13u

* bit 1
XL1N TRIM_LOW1 SLO S1 VSS sg13_lv_nmos w=0.5u l=0.13u
XL1P TRIM_LOW1 SHI S1 VDD sg13_lv_pmos w=0.5u l=0.13u
XH1N TRIM_HIGH1 SHI S1 VSS sg13_lv_nmos w=0.5u l=0.13u
XH1P TRIM_HIGH1 SLO S1 VDD sg13_lv_pmos w=0.5u l=0.13u

* bit 2
XL2N TRIM_LOW2 SLO S2 VSS sg13_lv_nmos w=0.5u l=0.13u
XL2P TRIM_LOW2 SHI S2 VDD sg13_lv_pmos w=0.5u l=0.13u
XH2N TRIM_HIGH2 SHI S2 VSS sg13_lv_nmos w=0.5u l=0.13u
XH2P TRIM_HIGH2 SLO S2 VDD sg13_lv_pmos w=0.5u l=0.13u

* bit 3
XL3N TRIM_LOW3 SLO S3 VSS sg13_lv_nmos w=0.5u l=0.13u
XL3P TRIM_LOW3 SHI S3 VDD sg13_lv_pmos w=0.5u l=0.13u
XH3N TRIM_HIGH3 SHI S3 VSS sg13_lv_nmos w=0.5u l=0.13u
XH3P TRIM_HIGH3 SLO S3 VDD sg13_lv_pmos w=0.5u l=0.13u

* bit 4
XL4N TRIM_LOW4 SLO S4 VSS sg13_lv_nmos w=0.5u l=0.13u
XL4P TRIM_LOW4 SHI S4 VDD sg13_lv_pmos w=0.5u l=0.13u
XH4N TRIM_HIGH4 SHI S4 VSS sg13_lv_nmos w=0.5u l=0.13u
XH4P TRIM_HIGH4 SLO S4 VDD sg13_lv_pmos w=0.5u l=0.13u

.ends hiprim_trim_select
