* HIPRIM detector pair

.subckt hiprim_detector_pair SIGNAL_IN REPLICA_IN SIGNAL_D REPLICA_D SIGNAL_TOP REPLICA_TOP
+ SIGNAL_HOLD_PLATE REPLICA_HOLD_PLATE IB_DET SHI SLO HOLD HOLDB VDD VSS

* mirror the detector bias to both current sources
XMB1 IB_DET IB_DET VDD VDD sg13_lv_pmos w=8u l=8u ; 64 um2 a device for 1 % current match
XMB2 IB_DET IB_DET VDD VDD sg13_lv_pmos w=8u l=8u
XM2S SIGNAL_TOP IB_DET VDD VDD sg13_lv_pmos w=8u l=8u
XM2R REPLICA_TOP IB_DET VDD VDD sg13_lv_pmos w=8u l=8u

* signal detector
XC3S GATE_S SIGNAL_IN cap_cmim w=11.5u l=11.5u
XM1S SIGNAL_D GATE_S STACK_S VSS sg13_lv_nmos w=1.5u l=0.25u ; short stacked pair: high VT keeps the drain 4 UT clear at ff 125 C while the device stays weakly inverted
XM1SL STACK_S GATE_S VSS VSS sg13_lv_nmos w=1.5u l=0.25u
XR3AS GATE_S MIDDLE_S VSS rhigh w=0.5u l=67.5u b=0
XR3BS MIDDLE_S SIGNAL_D VSS rhigh w=0.5u l=608u b=0
XSRS MIDDLE_S SHI SIGNAL_D VSS sg13_lv_nmos w=1u l=0.13u
XSHNS GATE_S HOLD SIGNAL_D VSS sg13_lv_nmos w=0.5u l=0.13u
XSHPS GATE_S HOLDB SIGNAL_D VDD sg13_lv_pmos w=0.5u l=0.13u
XSCS SIGNAL_HOLD_PLATE SLO VSS VSS sg13_lv_nmos w=4u l=0.13u
XSTS SIGNAL_HOLD_PLATE SHI SIGNAL_D VSS sg13_lv_nmos w=1u l=0.13u ; ties the idle plate to the drain in the 20 MHz range

* replica detector
XC3R GATE_R REPLICA_IN cap_cmim w=11.5u l=11.5u
XM1R REPLICA_D GATE_R STACK_R VSS sg13_lv_nmos w=1.5u l=0.25u
XM1RL STACK_R GATE_R VSS VSS sg13_lv_nmos w=1.5u l=0.25u
XR3AR GATE_R MIDDLE_R VSS rhigh w=0.5u l=67.5u b=0
XR3BR MIDDLE_R REPLICA_D VSS rhigh w=0.5u l=608u b=0
XSRR MIDDLE_R SHI REPLICA_D VSS sg13_lv_nmos w=1u l=0.13u
XSHNR GATE_R HOLD REPLICA_D VSS sg13_lv_nmos w=0.5u l=0.13u
XSHPR GATE_R HOLDB REPLICA_D VDD sg13_lv_pmos w=0.5u l=0.13u
XSCR REPLICA_HOLD_PLATE SLO VSS VSS sg13_lv_nmos w=4u l=0.13u
XSTR REPLICA_HOLD_PLATE SHI REPLICA_D VSS sg13_lv_nmos w=1u l=0.13u

.ends hiprim_detector_pair
