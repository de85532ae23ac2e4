* HIPRIM replica tap

.subckt hiprim_replica_tap INS SIGNAL_D REPLICA_TOP REPLICA_D INR SIGNAL_FILTER_PLATE REPLICA_FILTER_PLATE SLO VSS

* lift the signal detector output
XRSU INS UPPER_S VSS rhigh w=1u l=24.5u b=0 ; same as the replica's upper section
XRSV UPPER_S MIDDLE_S VSS rppd w=1u l=139.15u b=0
XRSL MIDDLE_S SIGNAL_D VSS rppd w=1u l=688.5u b=0

* lift the replica and tap it dV_th below its top
* Half of the tap section is rhigh, whose fall with temperature lowers dV_th
* hot, where the gain ahead of the detectors is lowest.
XRRU REPLICA_TOP UPPER_R VSS rhigh w=1u l=24.5u b=0
XRRV UPPER_R INR VSS rppd w=1u l=139.15u b=0
XRRL INR REPLICA_D VSS rppd w=1u l=688.5u b=0

* switch the filter bottom plates
XSFS SIGNAL_FILTER_PLATE SLO VSS VSS sg13_lv_nmos w=1u l=0.13u
XSFR REPLICA_FILTER_PLATE SLO VSS VSS sg13_lv_nmos w=1u l=0.13u
XRFS SIGNAL_FILTER_PLATE VSS VSS rhigh w=0.5u l=676u b=0
XRFR REPLICA_FILTER_PLATE VSS VSS rhigh w=0.5u l=676u b=0

* estimate wire loads
XCW1 INS VSS cparasitic c=10f ; runs to the comparator
XCW2 INR VSS cparasitic c=10f
XCW3 MIDDLE_S VSS cparasitic c=2f

.ends hiprim_replica_tap
