* HIPRIM tap mux: 32-to-1 tree from the replica string's taps to a comparator gate

* OUT drives only a comparator gate and the INR capacitor, so the switches'
* resistance sets only a settling time. The taps sit in the upper half of
* the supply at every corner (about 0.67 to 0.75 V at ss, 1.08 V, -40 C,
* 0.35 to 0.46 V at ff, 125 C), where a PMOS switch with its gate at VSS is
* on with 0.35 V or more of VSG, so the tree is PMOS throughout.
* The tree's well (WELL) sits at the replica string's top, 30 to 90 mV
* above every tap, and the select inverters have a well of their own on
* VDD. With the well on VDD, the switches' junctions leaked about 12 nA into
* the string at ff, 125 C and lifted every tap by 2.4 mV, a step.
* The least significant bit switches next to the taps, so an off switch at
* the leaves sees one step across it.
* S[4:0] come from the code selection. Two inverters on VDD give each bit's
* true (SS) and inverted (SB) gate lines: SS low turns on the even input, SB
* low the odd one.
.subckt hiprim_tap_mux TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ OUT S0 S1 S2 S3 S4 WELL VDD VSS

* select inverters, SB = not S, SS = S
XIB0P SB0 S0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB0N SB0 S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIS0P SS0 SB0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIS0N SS0 SB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB1P SB1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB1N SB1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIS1P SS1 SB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIS1N SS1 SB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB2P SB2 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB2N SB2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIS2P SS2 SB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIS2N SS2 SB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB3P SB3 S3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB3N SB3 S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIS3P SS3 SB3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIS3N SS3 SB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB4P SB4 S4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB4N SB4 S4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIS4P SS4 SB4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIS4N SS4 SB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* level 0: SS0 low passes the even input, SB0 low the odd one
XP0_00 TAP0 SS0 N1_00 WELL sg13_lv_pmos w=1u l=0.13u
XP0_01 TAP1 SB0 N1_00 WELL sg13_lv_pmos w=1u l=0.13u
XP0_02 TAP2 SS0 N1_01 WELL sg13_lv_pmos w=1u l=0.13u
XP0_03 TAP3 SB0 N1_01 WELL sg13_lv_pmos w=1u l=0.13u
XP0_04 TAP4 SS0 N1_02 WELL sg13_lv_pmos w=1u l=0.13u
XP0_05 TAP5 SB0 N1_02 WELL sg13_lv_pmos w=1u l=0.13u
XP0_06 TAP6 SS0 N1_03 WELL sg13_lv_pmos w=1u l=0.13u
XP0_07 TAP7 SB0 N1_03 WELL sg13_lv_pmos w=1u l=0.13u
XP0_08 TAP8 SS0 N1_04 WELL sg13_lv_pmos w=1u l=0.13u
XP0_09 TAP9 SB0 N1_04 WELL sg13_lv_pmos w=1u l=0.13u
XP0_10 TAP10 SS0 N1_05 WELL sg13_lv_pmos w=1u l=0.13u
XP0_11 TAP11 SB0 N1_05 WELL sg13_lv_pmos w=1u l=0.13u
XP0_12 TAP12 SS0 N1_06 WELL sg13_lv_pmos w=1u l=0.13u
XP0_13 TAP13 SB0 N1_06 WELL sg13_lv_pmos w=1u l=0.13u
XP0_14 TAP14 SS0 N1_07 WELL sg13_lv_pmos w=1u l=0.13u
XP0_15 TAP15 SB0 N1_07 WELL sg13_lv_pmos w=1u l=0.13u
XP0_16 TAP16 SS0 N1_08 WELL sg13_lv_pmos w=1u l=0.13u
XP0_17 TAP17 SB0 N1_08 WELL sg13_lv_pmos w=1u l=0.13u
XP0_18 TAP18 SS0 N1_09 WELL sg13_lv_pmos w=1u l=0.13u
XP0_19 TAP19 SB0 N1_09 WELL sg13_lv_pmos w=1u l=0.13u
XP0_20 TAP20 SS0 N1_10 WELL sg13_lv_pmos w=1u l=0.13u
XP0_21 TAP21 SB0 N1_10 WELL sg13_lv_pmos w=1u l=0.13u
XP0_22 TAP22 SS0 N1_11 WELL sg13_lv_pmos w=1u l=0.13u
XP0_23 TAP23 SB0 N1_11 WELL sg13_lv_pmos w=1u l=0.13u
XP0_24 TAP24 SS0 N1_12 WELL sg13_lv_pmos w=1u l=0.13u
XP0_25 TAP25 SB0 N1_12 WELL sg13_lv_pmos w=1u l=0.13u
XP0_26 TAP26 SS0 N1_13 WELL sg13_lv_pmos w=1u l=0.13u
XP0_27 TAP27 SB0 N1_13 WELL sg13_lv_pmos w=1u l=0.13u
XP0_28 TAP28 SS0 N1_14 WELL sg13_lv_pmos w=1u l=0.13u
XP0_29 TAP29 SB0 N1_14 WELL sg13_lv_pmos w=1u l=0.13u
XP0_30 TAP30 SS0 N1_15 WELL sg13_lv_pmos w=1u l=0.13u
XP0_31 TAP31 SB0 N1_15 WELL sg13_lv_pmos w=1u l=0.13u

* level 1: SS1 low passes the even input, SB1 low the odd one
XP1_00 N1_00 SS1 N2_00 WELL sg13_lv_pmos w=1u l=0.13u
XP1_01 N1_01 SB1 N2_00 WELL sg13_lv_pmos w=1u l=0.13u
XP1_02 N1_02 SS1 N2_01 WELL sg13_lv_pmos w=1u l=0.13u
XP1_03 N1_03 SB1 N2_01 WELL sg13_lv_pmos w=1u l=0.13u
XP1_04 N1_04 SS1 N2_02 WELL sg13_lv_pmos w=1u l=0.13u
XP1_05 N1_05 SB1 N2_02 WELL sg13_lv_pmos w=1u l=0.13u
XP1_06 N1_06 SS1 N2_03 WELL sg13_lv_pmos w=1u l=0.13u
XP1_07 N1_07 SB1 N2_03 WELL sg13_lv_pmos w=1u l=0.13u
XP1_08 N1_08 SS1 N2_04 WELL sg13_lv_pmos w=1u l=0.13u
XP1_09 N1_09 SB1 N2_04 WELL sg13_lv_pmos w=1u l=0.13u
XP1_10 N1_10 SS1 N2_05 WELL sg13_lv_pmos w=1u l=0.13u
XP1_11 N1_11 SB1 N2_05 WELL sg13_lv_pmos w=1u l=0.13u
XP1_12 N1_12 SS1 N2_06 WELL sg13_lv_pmos w=1u l=0.13u
XP1_13 N1_13 SB1 N2_06 WELL sg13_lv_pmos w=1u l=0.13u
XP1_14 N1_14 SS1 N2_07 WELL sg13_lv_pmos w=1u l=0.13u
XP1_15 N1_15 SB1 N2_07 WELL sg13_lv_pmos w=1u l=0.13u

* level 2: SS2 low passes the even input, SB2 low the odd one
XP2_00 N2_00 SS2 N3_00 WELL sg13_lv_pmos w=1u l=0.13u
XP2_01 N2_01 SB2 N3_00 WELL sg13_lv_pmos w=1u l=0.13u
XP2_02 N2_02 SS2 N3_01 WELL sg13_lv_pmos w=1u l=0.13u
XP2_03 N2_03 SB2 N3_01 WELL sg13_lv_pmos w=1u l=0.13u
XP2_04 N2_04 SS2 N3_02 WELL sg13_lv_pmos w=1u l=0.13u
XP2_05 N2_05 SB2 N3_02 WELL sg13_lv_pmos w=1u l=0.13u
XP2_06 N2_06 SS2 N3_03 WELL sg13_lv_pmos w=1u l=0.13u
XP2_07 N2_07 SB2 N3_03 WELL sg13_lv_pmos w=1u l=0.13u

* level 3: SS3 low passes the even input, SB3 low the odd one
XP3_00 N3_00 SS3 N4_00 WELL sg13_lv_pmos w=1u l=0.13u
XP3_01 N3_01 SB3 N4_00 WELL sg13_lv_pmos w=1u l=0.13u
XP3_02 N3_02 SS3 N4_01 WELL sg13_lv_pmos w=1u l=0.13u
XP3_03 N3_03 SB3 N4_01 WELL sg13_lv_pmos w=1u l=0.13u

* level 4: SS4 low passes the even input, SB4 low the odd one
XP4_00 N4_00 SS4 OUT WELL sg13_lv_pmos w=1u l=0.13u
XP4_01 N4_01 SB4 OUT WELL sg13_lv_pmos w=1u l=0.13u

.ends hiprim_tap_mux
