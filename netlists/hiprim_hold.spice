* HIPRIM hold timer
.subckt hiprim_hold SHI HOLD HOLDB VDD VSS

* Detect a low supply
XMLD SENSE SENSE VDD VDD sg13_lv_pmos w=0.5u l=4u
XRLD SENSE VSS VSS rhigh w=0.5u l=680u b=0 ; about 2 Mohm, 0.3 uA at 1.2 V and tt
XMLP LOW SENSE VDD VDD sg13_lv_pmos w=0.5u l=4u
XMLN LOW SENSE VSS VSS sg13_lv_nmos w=0.3u l=6u ; releases near VSG + VGS, 0.81 V at tt
XMLI1P LOWB LOW VDD VDD sg13_lv_pmos w=0.3u l=1u
XMLI1N LOWB LOW VSS VSS sg13_lv_nmos w=0.3u l=1u
XMLI2P RESET LOWB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMLI2N RESET LOWB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Delay SHI
XMEI1P DELAY_IN SHI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMEI1N DELAY_IN SHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRED DELAY_IN DELAY_RC VSS rhigh w=0.5u l=68u b=0
XCED DELAY_RC VSS cap_cmim w=20u l=20u ; 120 ns with the rhigh above
XMEI2P SHI_LATE DELAY_RC VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMEI2N SHI_LATE DELAY_RC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMEI3P SHI_LATE_B SHI_LATE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMEI3N SHI_LATE_B SHI_LATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMEI4P SHIB SHI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMEI4N SHIB SHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Pulse on either edge with an XOR
XMXP1 PULLUP1 SHIB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMXP2 EDGE SHI_LATE PULLUP1 VDD sg13_lv_pmos w=1u l=0.13u
XMXP3 PULLUP2 SHI VDD VDD sg13_lv_pmos w=1u l=0.13u
XMXP4 EDGE SHI_LATE_B PULLUP2 VDD sg13_lv_pmos w=1u l=0.13u
XMXN1 PULLDOWN1 SHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMXN2 EDGE SHI_LATE PULLDOWN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMXN3 PULLDOWN2 SHIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMXN4 EDGE SHI_LATE_B PULLDOWN2 VSS sg13_lv_nmos w=0.5u l=0.13u

* Charge the timer
XRT1 VDD TIMER1 VSS rhigh w=0.5u l=315u b=0
XRT2 TIMER1 TIMER2 VSS rhigh w=0.5u l=315u b=0
XRT3 TIMER2 TIMER VSS rhigh w=0.5u l=315u b=0
XCT TIMER VSS cap_cmim w=50u l=50u ; 3.75 pF, runs without IBIAS

* Clear the timer on a low supply or an edge
XMCL1 TIMER RESET CLEAR1 VSS sg13_lv_nmos w=3u l=0.3u ; stacked pairs leak far less than one device at ff 125 C
XMCL2 CLEAR1 RESET VSS VSS sg13_lv_nmos w=3u l=0.3u
XMCE1 TIMER EDGE CLEAR2 VSS sg13_lv_nmos w=1u l=0.3u
XMCE2 CLEAR2 EDGE VSS VSS sg13_lv_nmos w=1u l=0.3u

* Sense the timer near VDD less a PMOS threshold
XMTP DONEB TIMER VDD VDD sg13_lv_pmos w=2u l=0.5u ; the PMOS threshold lengthens the hold at ff 125 C, against the short RC there
XMTN DONEB TIMER VSS VSS sg13_lv_nmos w=0.2u l=8u
XMFB TIMER DONEB VDD VDD sg13_lv_pmos w=0.15u l=2u ; snaps the timer to VDD once it trips

* Drive HOLD and HOLDB
XMHI1P DONE DONEB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMHI1N DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMHI2P HOLD DONE VDD VDD sg13_lv_pmos w=4u l=0.13u
XMHI2N HOLD DONE VSS VSS sg13_lv_nmos w=2u l=0.13u
XMHI3P HOLDB HOLD VDD VDD sg13_lv_pmos w=4u l=0.13u
XMHI3N HOLDB HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u

* Estimate wire loads
XCW1 SENSE VSS cparasitic c=2f
XCW2 LOW VSS cparasitic c=2f
XCW3 RESET VSS cparasitic c=3f
XCW4 EDGE VSS cparasitic c=3f
XCW5 TIMER VSS cparasitic c=5f
XCW6 DONEB VSS cparasitic c=2f
XCW7 DONE VSS cparasitic c=2f
XCW8 SHI_LATE VSS cparasitic c=2f
XCW9 SHI_LATE_B VSS cparasitic c=2f
XCW10 SHIB VSS cparasitic c=2f
.ends hiprim_hold
