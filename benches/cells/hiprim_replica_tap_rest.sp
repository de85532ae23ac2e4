* HIPRIM replica tap at rest

VDD VDD 0 {vdd}
VSS VSS 0 0

* String currents and detector outputs
* Each detector mirror gives its string 1 uA.
ISIGNAL VDD INS 1u
IREPLICA VDD REPLICA_TOP 1u
VSIGNAL_D SIGNAL_D 0 0.3
VREPLICA_D REPLICA_D 0 0.3

* 2 MHz range, plates to ground
VSLO SLO 0 {vdd}
VSHI SHI 0 0

* Reference fixed part and ten units at the schematic sizes
IREFERENCE VDD REFERENCE_TOP 1u
XREFERENCE_FIXED_RHIGH REFERENCE_TOP REFERENCE_FIXED_MIDDLE VSS rhigh w=1u l=16.00u b=0
XREFERENCE_FIXED_RPPD REFERENCE_FIXED_MIDDLE REFERENCE_FIXED_END VSS rppd w=1u l=18.01u b=0
XREFERENCE_RHIGH01 REFERENCE_FIXED_END REFERENCE_H01 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD01 REFERENCE_H01 REFERENCE_01 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH02 REFERENCE_01 REFERENCE_H02 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD02 REFERENCE_H02 REFERENCE_02 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH03 REFERENCE_02 REFERENCE_H03 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD03 REFERENCE_H03 REFERENCE_03 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH04 REFERENCE_03 REFERENCE_H04 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD04 REFERENCE_H04 REFERENCE_04 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH05 REFERENCE_04 REFERENCE_H05 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD05 REFERENCE_H05 REFERENCE_05 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH06 REFERENCE_05 REFERENCE_H06 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD06 REFERENCE_H06 REFERENCE_06 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH07 REFERENCE_06 REFERENCE_H07 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD07 REFERENCE_H07 REFERENCE_07 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH08 REFERENCE_07 REFERENCE_H08 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD08 REFERENCE_H08 REFERENCE_08 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH09 REFERENCE_08 REFERENCE_H09 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD09 REFERENCE_H09 REFERENCE_09 VSS rppd w=1u l=0.94u b=0
XREFERENCE_RHIGH10 REFERENCE_09 REFERENCE_H10 VSS rhigh w=1u l=0.96u b=0
XREFERENCE_RPPD10 REFERENCE_H10 0 VSS rppd w=1u l=0.94u b=0

* Reference unit
IUNIT VDD UNIT_TOP 1u
XUNIT_RHIGH UNIT_TOP UNIT_MIDDLE VSS rhigh w=1u l=0.96u b=0
XUNIT_RPPD UNIT_MIDDLE 0 VSS rppd w=1u l=0.94u b=0

XDUT INS SIGNAL_D REPLICA_TOP REPLICA_D TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ SIGNAL_FILTER_PLATE REPLICA_FILTER_PLATE SLO SHI VDD VSS hiprim_replica_tap

.control
set num_threads=1

* Measure the nominal offset at rest
op
echo "replica tap rest point done"
let tap_offset = 1000 * (v(INS) - v(TAP10))
let lift = 1000 * (v(INS) - v(SIGNAL_D))
echo "tap_offset_mv = $&tap_offset"
echo "lift_mv = $&lift"

* Compare the replica's own taps with the reference
* The signal string is left idle here. Both strings otherwise sit at the same
* voltages, and a tap drawn on the signal string would read the same as the right one.
alter @isignal[dc] = 0
op
echo "replica tap idle signal point done"
let tap_ratio = (v(REPLICA_TOP) - v(TAP10)) / v(REFERENCE_TOP)
echo "tap_ratio = $&tap_ratio"

* Find the smallest and largest unit step
let unit = v(UNIT_TOP)
let previous = v(TAP0)
let min_step_ratio = 1e3
let max_step_ratio = -1e3
let index = 1
while index <= 31
  let present = v(TAP{$&index})
  let step = (previous - present) / unit
  if step < min_step_ratio
    let min_step_ratio = step
  end
  if step > max_step_ratio
    let max_step_ratio = step
  end
  let previous = present
  let index = index + 1
end
echo "replica tap steps read"
echo "min_step_ratio = $&min_step_ratio"
echo "max_step_ratio = $&max_step_ratio"
.endc

.end
