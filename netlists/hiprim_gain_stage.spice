* HIPRIM gain stage

.subckt hiprim_gain_stage IN OUT QUIET VBP IB_G HOLD HOLDB VDD VSS

* couple the input to VBP
XCIN GATE IN cap_cmim w=25.8u l=25.8u
XRIN GATE VBP VSS rhigh w=0.5u l=676u b=0 ; 2 Mohm, corner 110 kHz at ff 125 C bcs
XSIN GATE HOLD VBP VSS sg13_lv_nmos w=0.5u l=0.13u
XSIP GATE HOLDB VBP VDD sg13_lv_pmos w=0.5u l=0.13u

* mirror the bias sink into two tails
XMB1 IB_G IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMB2 IB_G IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTS1 SOURCE_S IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTS2 SOURCE_S IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTS3 SOURCE_S IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTS4 SOURCE_S IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTS5 SOURCE_S IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTS6 SOURCE_S IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTS7 SOURCE_S IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTR1 SOURCE_R IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTR2 SOURCE_R IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTR3 SOURCE_R IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTR4 SOURCE_R IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTR5 SOURCE_R IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTR6 SOURCE_R IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u
XMTR7 SOURCE_R IB_G VDD VDD sg13_lv_pmos w=8u l=0.5u

* filter VBP for the replica gate
* Both stages' gate resistors put signal on VBP below a few MHz. It reached the
* replica gate and cut the 2 MHz gain, more at bcs and hot, so the replica takes
* VBP through a low-pass. The time constant stays short enough for VBP_R to
* follow VBP within the shortest hold.
XRVF VBP VBP_R VSS rhigh w=0.5u l=169u b=0 ; 0.55 Mohm
XCVF VBP_R VSS cap_cmim w=20u l=20u ; 0.6 pF
XSVN VBP_R HOLD VBP VSS sg13_lv_nmos w=0.5u l=0.13u ; settles VBP_R with the gate during the hold
XSVP VBP_R HOLDB VBP VDD sg13_lv_pmos w=0.5u l=0.13u

* degenerated PMOS pair
* The signal device drains into the mirror diode. With the shunt across the two drains, that node then carries no signal and serves as QUIET.
XMPS QUIET GATE SOURCE_S SOURCE_S sg13_lv_pmos w=16u l=0.2u ng=4 ; own well, no body effect at 1.08 V
XMPR OUT VBP_R SOURCE_R SOURCE_R sg13_lv_pmos w=16u l=0.2u ng=4

* split degeneration, rppd halves around an rhigh core
* The pair's 1/gm makes about half of the source-to-source resistance and
* rises 17 % from 27 to 125 C. The rhigh core falls by about as much in ohms,
* so the sum and the gain hold over temperature. The gain moves -0.2 % per %
* of rhigh against rppd.
XRDS SOURCE_S DEG_S VSS rppd w=1u l=5.825u b=0 ; 1.57 kohm
XRDH DEG_S DEG_R VSS rhigh w=2u l=3.2u b=0 ; 2.35 kohm
XRDR DEG_R SOURCE_R VSS rppd w=1u l=5.825u b=0

* mirror load and gain-setting shunt
XMND QUIET QUIET VSS VSS sg13_lv_nmos w=8u l=2u
XMNO OUT QUIET VSS VSS sg13_lv_nmos w=8u l=2u
XRSH OUT QUIET VSS rppd w=1u l=100.5u b=0 ; 26 kohm, gain 2.09 at tt

* estimate wire loads
XCW1 IN VSS cparasitic c=8f ; bottom plate of the input capacitor
XCW2 GATE VSS cparasitic c=3f
XCW3 SOURCE_S VSS cparasitic c=12f ; includes the pair well
XCW4 SOURCE_R VSS cparasitic c=12f
XCW5 QUIET VSS cparasitic c=4f
XCW6 OUT VSS cparasitic c=5f
XCW7 IB_G VSS cparasitic c=5f
XCW8 VBP_R VSS cparasitic c=3f

.ends hiprim_gain_stage
