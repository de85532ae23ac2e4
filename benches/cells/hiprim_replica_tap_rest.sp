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

* Reference upper and tap sections at the schematic sizes
IREFERENCE VDD REFERENCE_TOP 1u
XREFERENCE_UPPER REFERENCE_TOP REFERENCE_MIDDLE VSS rhigh w=1u l=26.69u b=0
XREFERENCE_TAP REFERENCE_MIDDLE 0 VSS rppd w=1u l=30.13u b=0

XDUT INS SIGNAL_D REPLICA_TOP REPLICA_D INR SIGNAL_FILTER_PLATE REPLICA_FILTER_PLATE SLO SHI VDD VSS hiprim_replica_tap

.control
set num_threads=1

* Measure the offset at rest
op
echo "replica tap rest point done"
let tap_offset = 1000 * (v(INS) - v(INR))
let lift = 1000 * (v(INS) - v(SIGNAL_D))
echo "tap_offset_mv = $&tap_offset"
echo "lift_mv = $&lift"

* Compare the replica's own tap with the reference
* The signal string is left idle here. Both strings otherwise sit at the same
* voltages, and a tap drawn on the signal string would read the same as the right one.
alter @isignal[dc] = 0
op
echo "replica tap idle signal point done"
let tap_ratio = (v(REPLICA_TOP) - v(INR)) / v(REFERENCE_TOP)
echo "tap_ratio = $&tap_ratio"
.endc

.end
