* HIPRIM replica tap: two matched strings, the replica's tapped as a 5-bit DAC

* Each detector current lifts its detector output through a string of
* 268 kohm (tt). From the top: a fixed part, 31 equal units and the lower
* section. The replica string's taps TAP0 (fixed part only) to TAP31 (every
* unit) sit Ib (Rf + k Ru) below its top; the flag mux picks one for INR.
* At tt the fixed part is 28.51 kohm (0.601 of the untrimmed offset's
* resistance, 47.43 kohm) and a unit 1.892 kohm (0.0399 of it), so code 10
* (CODE_NOMINAL) gives the untrimmed offset and codes 0 to 31 span 0.60 to
* 1.84 times it. The detector's conversion takes about half of the offset's
* change, so a unit moves the threshold by about 2 % (0.35 mV pp at tt).
* Every unit and the fixed part are 83.5 % rhigh and 16.5 % rppd by
* resistance, the mix that flattened the untrimmed threshold over
* temperature, so every code has the same temperature coefficient. The
* lower section is shorter by the 21 units below CODE_NOMINAL, so each
* string keeps its resistance and both tops their level. The signal string
* has the same segments in the same order.
.subckt hiprim_replica_tap INS SIGNAL_D REPLICA_TOP REPLICA_D TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ SIGNAL_FILTER_PLATE REPLICA_FILTER_PLATE SLO SHI VDD VSS

* signal string: fixed part, 31 idle units, lower section
XRSFH INS FIXED_S VSS rhigh w=1u l=16.00u b=0 ; 23.82 kohm
XRSFP FIXED_S S00 VSS rppd w=1u l=18.01u b=0 ; 4.70 kohm
XRSH01 S00 SH01 VSS rhigh w=1u l=0.96u b=0
XRSP01 SH01 S01 VSS rppd w=1u l=0.94u b=0
XRSH02 S01 SH02 VSS rhigh w=1u l=0.96u b=0
XRSP02 SH02 S02 VSS rppd w=1u l=0.94u b=0
XRSH03 S02 SH03 VSS rhigh w=1u l=0.96u b=0
XRSP03 SH03 S03 VSS rppd w=1u l=0.94u b=0
XRSH04 S03 SH04 VSS rhigh w=1u l=0.96u b=0
XRSP04 SH04 S04 VSS rppd w=1u l=0.94u b=0
XRSH05 S04 SH05 VSS rhigh w=1u l=0.96u b=0
XRSP05 SH05 S05 VSS rppd w=1u l=0.94u b=0
XRSH06 S05 SH06 VSS rhigh w=1u l=0.96u b=0
XRSP06 SH06 S06 VSS rppd w=1u l=0.94u b=0
XRSH07 S06 SH07 VSS rhigh w=1u l=0.96u b=0
XRSP07 SH07 S07 VSS rppd w=1u l=0.94u b=0
XRSH08 S07 SH08 VSS rhigh w=1u l=0.96u b=0
XRSP08 SH08 S08 VSS rppd w=1u l=0.94u b=0
XRSH09 S08 SH09 VSS rhigh w=1u l=0.96u b=0
XRSP09 SH09 S09 VSS rppd w=1u l=0.94u b=0
XRSH10 S09 SH10 VSS rhigh w=1u l=0.96u b=0
XRSP10 SH10 S10 VSS rppd w=1u l=0.94u b=0
XRSH11 S10 SH11 VSS rhigh w=1u l=0.96u b=0
XRSP11 SH11 S11 VSS rppd w=1u l=0.94u b=0
XRSH12 S11 SH12 VSS rhigh w=1u l=0.96u b=0
XRSP12 SH12 S12 VSS rppd w=1u l=0.94u b=0
XRSH13 S12 SH13 VSS rhigh w=1u l=0.96u b=0
XRSP13 SH13 S13 VSS rppd w=1u l=0.94u b=0
XRSH14 S13 SH14 VSS rhigh w=1u l=0.96u b=0
XRSP14 SH14 S14 VSS rppd w=1u l=0.94u b=0
XRSH15 S14 SH15 VSS rhigh w=1u l=0.96u b=0
XRSP15 SH15 S15 VSS rppd w=1u l=0.94u b=0
XRSH16 S15 SH16 VSS rhigh w=1u l=0.96u b=0
XRSP16 SH16 S16 VSS rppd w=1u l=0.94u b=0
XRSH17 S16 SH17 VSS rhigh w=1u l=0.96u b=0
XRSP17 SH17 S17 VSS rppd w=1u l=0.94u b=0
XRSH18 S17 SH18 VSS rhigh w=1u l=0.96u b=0
XRSP18 SH18 S18 VSS rppd w=1u l=0.94u b=0
XRSH19 S18 SH19 VSS rhigh w=1u l=0.96u b=0
XRSP19 SH19 S19 VSS rppd w=1u l=0.94u b=0
XRSH20 S19 SH20 VSS rhigh w=1u l=0.96u b=0
XRSP20 SH20 S20 VSS rppd w=1u l=0.94u b=0
XRSH21 S20 SH21 VSS rhigh w=1u l=0.96u b=0
XRSP21 SH21 S21 VSS rppd w=1u l=0.94u b=0
XRSH22 S21 SH22 VSS rhigh w=1u l=0.96u b=0
XRSP22 SH22 S22 VSS rppd w=1u l=0.94u b=0
XRSH23 S22 SH23 VSS rhigh w=1u l=0.96u b=0
XRSP23 SH23 S23 VSS rppd w=1u l=0.94u b=0
XRSH24 S23 SH24 VSS rhigh w=1u l=0.96u b=0
XRSP24 SH24 S24 VSS rppd w=1u l=0.94u b=0
XRSH25 S24 SH25 VSS rhigh w=1u l=0.96u b=0
XRSP25 SH25 S25 VSS rppd w=1u l=0.94u b=0
XRSH26 S25 SH26 VSS rhigh w=1u l=0.96u b=0
XRSP26 SH26 S26 VSS rppd w=1u l=0.94u b=0
XRSH27 S26 SH27 VSS rhigh w=1u l=0.96u b=0
XRSP27 SH27 S27 VSS rppd w=1u l=0.94u b=0
XRSH28 S27 SH28 VSS rhigh w=1u l=0.96u b=0
XRSP28 SH28 S28 VSS rppd w=1u l=0.94u b=0
XRSH29 S28 SH29 VSS rhigh w=1u l=0.96u b=0
XRSP29 SH29 S29 VSS rppd w=1u l=0.94u b=0
XRSH30 S29 SH30 VSS rhigh w=1u l=0.96u b=0
XRSP30 SH30 S30 VSS rppd w=1u l=0.94u b=0
XRSH31 S30 SH31 VSS rhigh w=1u l=0.96u b=0
XRSP31 SH31 S31 VSS rppd w=1u l=0.94u b=0
XRSL S31 SIGNAL_D VSS rppd w=1u l=702.7u b=0

* replica string: fixed part, 31 units with a tap after each, lower section
* Each unit is a minimum-length rhigh (1.580 kohm with its heads) and an
* rppd of 0.312 kohm, the tap section's mix.
XRRFH REPLICA_TOP FIXED_R VSS rhigh w=1u l=16.00u b=0 ; same as the signal's fixed part
XRRFP FIXED_R TAP0 VSS rppd w=1u l=18.01u b=0
XRRH01 TAP0 RH01 VSS rhigh w=1u l=0.96u b=0
XRRP01 RH01 TAP1 VSS rppd w=1u l=0.94u b=0
XRRH02 TAP1 RH02 VSS rhigh w=1u l=0.96u b=0
XRRP02 RH02 TAP2 VSS rppd w=1u l=0.94u b=0
XRRH03 TAP2 RH03 VSS rhigh w=1u l=0.96u b=0
XRRP03 RH03 TAP3 VSS rppd w=1u l=0.94u b=0
XRRH04 TAP3 RH04 VSS rhigh w=1u l=0.96u b=0
XRRP04 RH04 TAP4 VSS rppd w=1u l=0.94u b=0
XRRH05 TAP4 RH05 VSS rhigh w=1u l=0.96u b=0
XRRP05 RH05 TAP5 VSS rppd w=1u l=0.94u b=0
XRRH06 TAP5 RH06 VSS rhigh w=1u l=0.96u b=0
XRRP06 RH06 TAP6 VSS rppd w=1u l=0.94u b=0
XRRH07 TAP6 RH07 VSS rhigh w=1u l=0.96u b=0
XRRP07 RH07 TAP7 VSS rppd w=1u l=0.94u b=0
XRRH08 TAP7 RH08 VSS rhigh w=1u l=0.96u b=0
XRRP08 RH08 TAP8 VSS rppd w=1u l=0.94u b=0
XRRH09 TAP8 RH09 VSS rhigh w=1u l=0.96u b=0
XRRP09 RH09 TAP9 VSS rppd w=1u l=0.94u b=0
XRRH10 TAP9 RH10 VSS rhigh w=1u l=0.96u b=0
XRRP10 RH10 TAP10 VSS rppd w=1u l=0.94u b=0
XRRH11 TAP10 RH11 VSS rhigh w=1u l=0.96u b=0
XRRP11 RH11 TAP11 VSS rppd w=1u l=0.94u b=0
XRRH12 TAP11 RH12 VSS rhigh w=1u l=0.96u b=0
XRRP12 RH12 TAP12 VSS rppd w=1u l=0.94u b=0
XRRH13 TAP12 RH13 VSS rhigh w=1u l=0.96u b=0
XRRP13 RH13 TAP13 VSS rppd w=1u l=0.94u b=0
XRRH14 TAP13 RH14 VSS rhigh w=1u l=0.96u b=0
XRRP14 RH14 TAP14 VSS rppd w=1u l=0.94u b=0
XRRH15 TAP14 RH15 VSS rhigh w=1u l=0.96u b=0
XRRP15 RH15 TAP15 VSS rppd w=1u l=0.94u b=0
XRRH16 TAP15 RH16 VSS rhigh w=1u l=0.96u b=0
XRRP16 RH16 TAP16 VSS rppd w=1u l=0.94u b=0
XRRH17 TAP16 RH17 VSS rhigh w=1u l=0.96u b=0
XRRP17 RH17 TAP17 VSS rppd w=1u l=0.94u b=0
XRRH18 TAP17 RH18 VSS rhigh w=1u l=0.96u b=0
XRRP18 RH18 TAP18 VSS rppd w=1u l=0.94u b=0
XRRH19 TAP18 RH19 VSS rhigh w=1u l=0.96u b=0
XRRP19 RH19 TAP19 VSS rppd w=1u l=0.94u b=0
XRRH20 TAP19 RH20 VSS rhigh w=1u l=0.96u b=0
XRRP20 RH20 TAP20 VSS rppd w=1u l=0.94u b=0
XRRH21 TAP20 RH21 VSS rhigh w=1u l=0.96u b=0
XRRP21 RH21 TAP21 VSS rppd w=1u l=0.94u b=0
XRRH22 TAP21 RH22 VSS rhigh w=1u l=0.96u b=0
XRRP22 RH22 TAP22 VSS rppd w=1u l=0.94u b=0
XRRH23 TAP22 RH23 VSS rhigh w=1u l=0.96u b=0
XRRP23 RH23 TAP23 VSS rppd w=1u l=0.94u b=0
XRRH24 TAP23 RH24 VSS rhigh w=1u l=0.96u b=0
XRRP24 RH24 TAP24 VSS rppd w=1u l=0.94u b=0
XRRH25 TAP24 RH25 VSS rhigh w=1u l=0.96u b=0
XRRP25 RH25 TAP25 VSS rppd w=1u l=0.94u b=0
XRRH26 TAP25 RH26 VSS rhigh w=1u l=0.96u b=0
XRRP26 RH26 TAP26 VSS rppd w=1u l=0.94u b=0
XRRH27 TAP26 RH27 VSS rhigh w=1u l=0.96u b=0
XRRP27 RH27 TAP27 VSS rppd w=1u l=0.94u b=0
XRRH28 TAP27 RH28 VSS rhigh w=1u l=0.96u b=0
XRRP28 RH28 TAP28 VSS rppd w=1u l=0.94u b=0
XRRH29 TAP28 RH29 VSS rhigh w=1u l=0.96u b=0
XRRP29 RH29 TAP29 VSS rppd w=1u l=0.94u b=0
XRRH30 TAP29 RH30 VSS rhigh w=1u l=0.96u b=0
XRRP30 RH30 TAP30 VSS rppd w=1u l=0.94u b=0
XRRH31 TAP30 RH31 VSS rhigh w=1u l=0.96u b=0
XRRP31 RH31 TAP31 VSS rppd w=1u l=0.94u b=0
XRRL TAP31 REPLICA_D VSS rppd w=1u l=702.7u b=0

* switch the filter bottom plates
XSFS SIGNAL_FILTER_PLATE SLO VSS VSS sg13_lv_nmos w=1u l=0.13u
XSFR REPLICA_FILTER_PLATE SLO VSS VSS sg13_lv_nmos w=1u l=0.13u
XTFSN SIGNAL_FILTER_PLATE SHI INS VSS sg13_lv_nmos w=1u l=0.13u ; ties the idle plate to its string top in the 20 MHz range
XTFSP SIGNAL_FILTER_PLATE SLO INS VDD sg13_lv_pmos w=1u l=0.13u
XTFRN REPLICA_FILTER_PLATE SHI REPLICA_TOP VSS sg13_lv_nmos w=1u l=0.13u
XTFRP REPLICA_FILTER_PLATE SLO REPLICA_TOP VDD sg13_lv_pmos w=1u l=0.13u

.ends hiprim_replica_tap
