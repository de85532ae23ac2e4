* HIPRIM comparator
.subckt hiprim_comparator INS INR HOLD FLAG IB_CMP VDD VSS

* Mirror the tail current
XMB IB_CMP IB_CMP VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMT TAIL IB_CMP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; wide so the tail stays in saturation at 0.55 V common mode, ss -40 C

* Compare on an NMOS pair
XM1 OUTA INS TAIL VSS sg13_lv_nmos w=5u l=4u ng=1 ; strong inversion keeps the hysteresis tempco low, Pelgrom sigma 1.2 mV for the pair
XM2 OUTB INR TAIL VSS sg13_lv_nmos w=5u l=4u ng=1

* Load with diodes and a cross-coupled pair
XMDA OUTA OUTA VDD VDD sg13_lv_pmos w=3u l=2u
XMDB OUTB OUTB VDD VDD sg13_lv_pmos w=3u l=2u
XMXA OUTA OUTB VDD VDD sg13_lv_pmos w=3.63u l=2u ; cross to diode ratio sets the hysteresis
XMXB OUTB OUTA VDD VDD sg13_lv_pmos w=3.63u l=2u

* Convert to single-ended
XM5 OUT2 OUTA VDD VDD sg13_lv_pmos w=1.5u l=2u
XM6 MIR OUTB VDD VDD sg13_lv_pmos w=1.5u l=2u
XM7 MIR MIR VSS VSS sg13_lv_nmos w=1u l=2u
XM8 OUT2 MIR VSS VSS sg13_lv_nmos w=1u l=2u

* Pull the output towards FLAG high when the bias is lost
XRL OUT2 VSS VSS rhigh w=0.5u l=680u b=0 ; about 2 Mohm, under 0.6 uA against 5 uA of stage current

* Gate with HOLD
XMGP1 GATEP HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMGP2 GATE OUT2 GATEP VDD sg13_lv_pmos w=1u l=0.13u
XMGN1 GATE OUT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGN2 GATE HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Drive the pin
XMI1P GATEB GATE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI1N GATEB GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI2P FLAG GATEB VDD VDD sg13_lv_pmos w=3u l=0.13u
XMI2N FLAG GATEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

.ends hiprim_comparator
