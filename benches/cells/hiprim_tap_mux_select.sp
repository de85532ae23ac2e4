* HIPRIM tap mux selection

.param code=0

* Supply and select bits
* Each source holds its bit of the code in op, and steps from 0 to VDD at 1 us in the transient.
VDD vdd 0 {vdd}
VS0 s0 0 dc {vdd*(floor(code/1)-2*floor(code/2))} pwl(0 0 1u 0 1.0002u {vdd})
VS1 s1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 1u 0 1.0002u {vdd})
VS2 s2 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 0 1u 0 1.0002u {vdd})
VS3 s3 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 0 1u 0 1.0002u {vdd})
VS4 s4 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 0 1u 0 1.0002u {vdd})

* Copy of the replica string, 1 uA from the top, taps t0 to t31
.subckt tap_string top bottom
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
XRFH top fixed 0 rhigh w=1u l=16.00u b=0
XRFP fixed t0 0 rppd w=1u l=18.01u b=0
XRH01 t0 h01 0 rhigh w=1u l=0.96u b=0
XRP01 h01 t1 0 rppd w=1u l=0.94u b=0
XRH02 t1 h02 0 rhigh w=1u l=0.96u b=0
XRP02 h02 t2 0 rppd w=1u l=0.94u b=0
XRH03 t2 h03 0 rhigh w=1u l=0.96u b=0
XRP03 h03 t3 0 rppd w=1u l=0.94u b=0
XRH04 t3 h04 0 rhigh w=1u l=0.96u b=0
XRP04 h04 t4 0 rppd w=1u l=0.94u b=0
XRH05 t4 h05 0 rhigh w=1u l=0.96u b=0
XRP05 h05 t5 0 rppd w=1u l=0.94u b=0
XRH06 t5 h06 0 rhigh w=1u l=0.96u b=0
XRP06 h06 t6 0 rppd w=1u l=0.94u b=0
XRH07 t6 h07 0 rhigh w=1u l=0.96u b=0
XRP07 h07 t7 0 rppd w=1u l=0.94u b=0
XRH08 t7 h08 0 rhigh w=1u l=0.96u b=0
XRP08 h08 t8 0 rppd w=1u l=0.94u b=0
XRH09 t8 h09 0 rhigh w=1u l=0.96u b=0
XRP09 h09 t9 0 rppd w=1u l=0.94u b=0
XRH10 t9 h10 0 rhigh w=1u l=0.96u b=0
XRP10 h10 t10 0 rppd w=1u l=0.94u b=0
XRH11 t10 h11 0 rhigh w=1u l=0.96u b=0
XRP11 h11 t11 0 rppd w=1u l=0.94u b=0
XRH12 t11 h12 0 rhigh w=1u l=0.96u b=0
XRP12 h12 t12 0 rppd w=1u l=0.94u b=0
XRH13 t12 h13 0 rhigh w=1u l=0.96u b=0
XRP13 h13 t13 0 rppd w=1u l=0.94u b=0
XRH14 t13 h14 0 rhigh w=1u l=0.96u b=0
XRP14 h14 t14 0 rppd w=1u l=0.94u b=0
XRH15 t14 h15 0 rhigh w=1u l=0.96u b=0
XRP15 h15 t15 0 rppd w=1u l=0.94u b=0
XRH16 t15 h16 0 rhigh w=1u l=0.96u b=0
XRP16 h16 t16 0 rppd w=1u l=0.94u b=0
XRH17 t16 h17 0 rhigh w=1u l=0.96u b=0
XRP17 h17 t17 0 rppd w=1u l=0.94u b=0
XRH18 t17 h18 0 rhigh w=1u l=0.96u b=0
XRP18 h18 t18 0 rppd w=1u l=0.94u b=0
XRH19 t18 h19 0 rhigh w=1u l=0.96u b=0
XRP19 h19 t19 0 rppd w=1u l=0.94u b=0
XRH20 t19 h20 0 rhigh w=1u l=0.96u b=0
XRP20 h20 t20 0 rppd w=1u l=0.94u b=0
XRH21 t20 h21 0 rhigh w=1u l=0.96u b=0
XRP21 h21 t21 0 rppd w=1u l=0.94u b=0
XRH22 t21 h22 0 rhigh w=1u l=0.96u b=0
XRP22 h22 t22 0 rppd w=1u l=0.94u b=0
XRH23 t22 h23 0 rhigh w=1u l=0.96u b=0
XRP23 h23 t23 0 rppd w=1u l=0.94u b=0
XRH24 t23 h24 0 rhigh w=1u l=0.96u b=0
XRP24 h24 t24 0 rppd w=1u l=0.94u b=0
XRH25 t24 h25 0 rhigh w=1u l=0.96u b=0
XRP25 h25 t25 0 rppd w=1u l=0.94u b=0
XRH26 t25 h26 0 rhigh w=1u l=0.96u b=0
XRP26 h26 t26 0 rppd w=1u l=0.94u b=0
XRH27 t26 h27 0 rhigh w=1u l=0.96u b=0
XRP27 h27 t27 0 rppd w=1u l=0.94u b=0
XRH28 t27 h28 0 rhigh w=1u l=0.96u b=0
XRP28 h28 t28 0 rppd w=1u l=0.94u b=0
XRH29 t28 h29 0 rhigh w=1u l=0.96u b=0
XRP29 h29 t29 0 rppd w=1u l=0.94u b=0
XRH30 t29 h30 0 rhigh w=1u l=0.96u b=0
XRP30 h30 t30 0 rppd w=1u l=0.94u b=0
XRH31 t30 h31 0 rhigh w=1u l=0.96u b=0
XRP31 h31 t31 0 rppd w=1u l=0.94u b=0
XRL t31 bottom 0 rppd w=1u l=702.7u b=0
.ends tap_string

* String under the mux, and its reference with no mux
ISTRING vdd string_top 1u
VSTRING string_bottom 0 {drain}
XSTRING string_top string_bottom
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap_string
IREFERENCE vdd reference_top 1u
VREFERENCE reference_bottom 0 {drain}
XREFERENCE reference_top reference_bottom
+ reference0 reference1 reference2 reference3 reference4 reference5 reference6 reference7 reference8 reference9 reference10 reference11 reference12 reference13 reference14 reference15 reference16 reference17 reference18 reference19 reference20 reference21 reference22 reference23 reference24 reference25 reference26 reference27 reference28 reference29 reference30 reference31
+ tap_string

* Mux with its well on the string's top and the comparator gate's capacitor on OUT
XDUT tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ out s0 s1 s2 s3 s4 string_top vdd 0 hiprim_tap_mux
COUT out string_top 3p

.control
set num_threads=1

* Read OUT against the reference tap at four codes
let worst = 0
foreach code 0 10 21 31
  alterparam code = $code
  reset
  op
  let tap_level = v(reference$code)
  let out_level = v(out)
  let error = 1000 * abs(out_level - tap_level)
  echo "code $code: OUT $&out_level V, reference tap $&tap_level V, error $&error mV"
  if error > worst
    let worst = error
  end
end
let tap_error_mv = worst
print tap_error_mv

* Step the code from 0 to 31 and time OUT into its band
alterparam code = 0
reset
save out reference31
tran 2n 15u 0 5n
echo "code step done"
let error = abs(v(out) - v(reference31))
let last = length(time) - 1
let final_mv = 1000 * error[last]
echo "OUT ends $&final_mv mV from the reference TAP31"

* Measure only when OUT ends inside the band, since a failed measure voids the run
if error[last] < 0.2m
  meas tran settled_at when error=0.2m fall=last
  let settle_us = 1e6 * (settled_at - 1u)
  print settle_us
else
  echo "OUT never stays within 0.2 mV of the reference TAP31"
end
.endc

.end
