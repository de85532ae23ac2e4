* HIPRIM replica tap

.subckt hiprim_replica_tap INS SIGNAL_D REPLICA_TOP REPLICA_D INR SIGNAL_FILTER_PLATE REPLICA_FILTER_PLATE SLO SHI VDD VSS

* lift the signal detector output
XRSU INS UPPER_S VSS rhigh w=1u l=26.69u b=0 ; same as the replica's upper section
XRSV UPPER_S MIDDLE_S VSS rppd w=1u l=30.13u b=0
XRSL MIDDLE_S SIGNAL_D VSS rppd w=1u l=857.3u b=0

* lift the replica and tap it dV_th below its top
* Most of the tap section is rhigh, whose fall with temperature offsets the
* detector's conversion, which grows with n UT hot.
XRRU REPLICA_TOP UPPER_R VSS rhigh w=1u l=26.69u b=0
XRRV UPPER_R INR VSS rppd w=1u l=30.13u b=0 ; places the untrimmed window between the crossings' two ends
XRRL INR REPLICA_D VSS rppd w=1u l=857.3u b=0

* switch the filter bottom plates
XSFS SIGNAL_FILTER_PLATE SLO VSS VSS sg13_lv_nmos w=1u l=0.13u
XSFR REPLICA_FILTER_PLATE SLO VSS VSS sg13_lv_nmos w=1u l=0.13u
XTFSN SIGNAL_FILTER_PLATE SHI INS VSS sg13_lv_nmos w=1u l=0.13u ; ties the idle plate to its string top in the 20 MHz range
XTFSP SIGNAL_FILTER_PLATE SLO INS VDD sg13_lv_pmos w=1u l=0.13u
XTFRN REPLICA_FILTER_PLATE SHI REPLICA_TOP VSS sg13_lv_nmos w=1u l=0.13u
XTFRP REPLICA_FILTER_PLATE SLO REPLICA_TOP VDD sg13_lv_pmos w=1u l=0.13u

.ends hiprim_replica_tap
