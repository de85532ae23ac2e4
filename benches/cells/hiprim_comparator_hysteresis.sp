* HIPRIM comparator hysteresis

.param cm=0.55 span=0.04

* Supply, hold and bias
VDD vdd 0 {vdd}
VHOLD hold 0 0
IB vdd ib_cmp 10u

* Ramp INS against INR about the common mode, through the string and filter of the tap
VD diff 0 PWL(0 {-span} 5u {-span} 105u {span} 110u {span} 210u {-span})
BS ins_source 0 V={cm + v(diff)/2}
BR inr_source 0 V={cm - v(diff)/2}
RS ins_source ins 250k
RR inr_source inr 250k
CS ins 0 1p
CR inr 0 1p

Xdut ins inr hold flag ib_cmp vdd 0 hiprim_comparator
CF flag 0 50f

.control
set num_threads=1
save ins inr flag vdd
tran 10n 212u 0 50n
echo "hysteresis ramp done"
let vsup = v(vdd)[0]
let half = vsup/2

* Read the difference at the pins where FLAG switches on each ramp
let pin_diff = v(ins) - v(inr)
meas tran flag_start find v(flag) at=4u
meas tran t_rise_ramp when v(flag)=half cross=1 from=5u to=110u
meas tran t_fall_ramp when v(flag)=half cross=1 from=110u to=210u
meas tran d_rise_ramp find pin_diff at=t_rise_ramp
meas tran d_fall_ramp find pin_diff at=t_fall_ramp

let trip_up_mv = 1000*d_rise_ramp
let trip_down_mv = 1000*d_fall_ramp
let hysteresis_mv = trip_up_mv - trip_down_mv
let offset_mv = (trip_up_mv + trip_down_mv)/2
print flag_start trip_up_mv trip_down_mv
print hysteresis_mv
print offset_mv
.endc
.end
