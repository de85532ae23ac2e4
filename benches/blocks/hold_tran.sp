* HIPRIM hold testbench
.include netlists/hiprim_hold.spice
.option method=gear reltol=1e-4

* Ramp in 1 us and toggle SHI at 25 us and 40 us
VDDF vdd_fast 0 PWL(0 0 1u {vdd})
VSHIF shi_fast 0 PWL(0 0 1u {vdd} 25u {vdd} 25.0002u 0 40u 0 40.0002u {vdd})
XFAST shi_fast hold_fast holdb_fast vdd_fast 0 hiprim_hold
CHF hold_fast 0 50f
CHBF holdb_fast 0 50f

* Ramp in 100 us with SHI high
VDDS vdd_slow 0 PWL(0 0 100u {vdd})
VSHIS shi_slow 0 PWL(0 0 100u {vdd})
XSLOW shi_slow hold_slow holdb_slow vdd_slow 0 hiprim_hold
CHS hold_slow 0 50f
CHBS holdb_slow 0 50f

.control
set num_threads=1
save vdd_fast hold_fast holdb_fast vdd_slow hold_slow xslow.reset xslow.timer xfast.timer vddf#branch vdds#branch
tran 10n 130u 0 50n
echo "hold transient done"
let vsup = v(vdd_fast)[length(v(vdd_fast))-1]

* Time the power-up hold after the fast ramp
let fast_mid = v(hold_fast) - 0.5*v(vdd_fast)
let tf0 = 1
meas tran tf0 when fast_mid=0 fall=1 from=1.5u to=24u
let hold_us = 1e6*(tf0 - 1u)
print hold_us

* Time the holds after each SHI edge
let tr1 = 1
let tf1 = 1
let tr2 = 1
let tf2 = 1
meas tran tr1 when fast_mid=0 rise=1 from=25u to=39u
meas tran tf1 when fast_mid=0 fall=1 from=25u to=39.9u
meas tran tr2 when fast_mid=0 rise=1 from=40u to=60u
meas tran tf2 when fast_mid=0 fall=1 from=40u to=129u
let hold_start_fall_ns = 1e9*(tr1 - 25.0001u)
let hold_start_rise_ns = 1e9*(tr2 - 40.0001u)
let hold_edge_fall_us = 1e6*(tf1 - 25.0001u)
let hold_edge_rise_us = 1e6*(tf2 - 40.0001u)
print hold_start_fall_ns hold_start_rise_ns hold_edge_fall_us hold_edge_rise_us

* Show a hold after the falling edge that the rising edge restarts
meas tran hold_before_rise_edge_v find v(hold_fast) at=39.9u

* Check HOLDB against HOLD inside and after the hold
meas tran holdb_in_hold_v find v(holdb_fast) at=5u
meas tran holdb_after_hold_v find v(holdb_fast) at=24u

* Find the supply level that releases the timer on the slow ramp
let reset_mid = v(xslow.reset) - 0.5*v(vdd_slow)
let tlevel = 1
meas tran tlevel when reset_mid=0 fall=1 from=10u to=129u
meas tran level_v find v(vdd_slow) at=$&tlevel
let slow_mid = v(hold_slow) - 0.5*v(vdd_slow)
let ts0 = 1
meas tran ts0 when slow_mid=0 fall=1 from=10u to=129u
let hold_slow_us = 1e6*(ts0 - tlevel)
let hold_slow_from_0v9_us = 1e6*(ts0 - 0.9/vsup*100u)
print level_v hold_slow_us hold_slow_from_0v9_us

* Find the supply from which HOLD follows VDD up to the level
let slow_ratio = v(hold_slow)/(v(vdd_slow) + 1e-3)
let tvalid = 1
meas tran tvalid when slow_ratio=0.9 rise=last from=0 to=$&tlevel
meas tran hold_valid_vdd_v find v(vdd_slow) at=$&tvalid

* Measure the supply current during a hold and after it
meas tran ihold avg vddf#branch from=41u to=50u
meas tran istatic avg vddf#branch from=80u to=129u
let i_hold_ua = -1e6*ihold
let i_static_ua = -1e6*istatic
print i_hold_ua i_static_ua
.endc
.end
