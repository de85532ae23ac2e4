* HIPRIM detector pair at rest

.param string_l=960u

VDD VDD 0 {vdd}
VSS VSS 0 0

* Both inputs on one quiet source, coupled through the cell's own C3
VIN IN 0 DC 0.6

* Bias sink: the macro mirrors 2 uA out of IB_DET
IBDET IB_DET 0 2u

* 2 MHz range, hold released
VSLO SLO 0 {vdd}
VSHI SHI 0 0
VHOLD HOLD 0 0
VHOLDB HOLDB 0 {vdd}

* The replica tap strings run from each string top down to its detector drain
XRS SIGNAL_TOP SIGNAL_D VSS rppd w=1u l={string_l} b=0
XRR REPLICA_TOP REPLICA_D VSS rppd w=1u l={string_l} b=0

XDUT IN IN SIGNAL_D REPLICA_D SIGNAL_TOP REPLICA_TOP VSS VSS IB_DET SHI SLO HOLD HOLDB VDD VSS hiprim_detector_pair

.control
set num_threads=1
op
echo "detector pair operating point done"
let rest_mismatch = 1000 * (v(SIGNAL_D) - v(REPLICA_D))
let d_rest = 1000 * v(REPLICA_D)
let top_rest = 1000 * v(REPLICA_TOP)
echo "rest_mismatch_mv = $&rest_mismatch"
echo "d_rest_mv = $&d_rest"
echo "top_rest_mv = $&top_rest"
.endc

.end
