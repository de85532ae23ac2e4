* HIPRIM model: comparator trip points
.option method=gear

* Supply, bias and controls with the hold released
* The supply ramps from 0, because an operating point at full supply found a
* state with the comparator's mirror off at one input level.
VDD vdd 0 PWL(0 0 1u {vdd})
IIB ibias 0 {ib}
RIB ibias 0 10meg
VRNG range 0 0
VHOLD hold 0 0
XBIAS ibias range vcm vbp shi slo ib_bpf ib_g1 ib_g2 ib_det ib_cmp vdd 0 hiprim_bias

* Sweep the input difference down and back up about the replica tap's rest level
VINR inr 0 {inr_level}
VGAP gap 0 PWL(0 40m 5u 40m 45u -40m 85u 40m)
BINS ins 0 V = {inr_level} + v(gap)
XCMP ins inr hold flag ib_cmp vdd 0 hiprim_comparator
CFLAG flag 0 50f
.csparam vdd_vec={vdd}

.control
set num_threads=1
tran 20n 85u 0 20n
let half = 0.5*vdd_vec
meas tran gap_set find v(gap) when v(flag)=half rise=1 td=5u
meas tran gap_reset find v(gap) when v(flag)=half fall=1 td=5u
let gap_set_mv = gap_set*1e3
let gap_reset_mv = gap_reset*1e3
print gap_set_mv gap_reset_mv
.endc
.end
