* HIPRIM detector attack and ripple bench
.include netlists/hiprim_gain_stage.spice
.include netlists/hiprim_detector_pair.spice
.include netlists/hiprim_replica_tap.spice
.include netlists/hiprim_tap_mux.spice

.option method=gear reltol=1e-4

* supplies and bias currents
VDDG1 vdd_g1 0 {vdd}
VDDG2 vdd_g2 0 {vdd}
VDDD vdd_det 0 {vdd}

* VBP as asked of the bias block, 0.25 V plus one pair-device VSG below VDD
VDDB vdd_bias 0 {vdd}
XRVBP vdd_bias vbp_top 0 rppd w=1u l=193.2u b=0
XMVBP vbp vbp vbp_top vbp_top sg13_lv_pmos w=2u l=0.2u
IVBP vbp 0 5u
XCVBP vbp 0 cap_cmim w=30u l=30u
IBG1 ib_g1 0 10u
IBG2 ib_g2 0 10u
IBDET ib_det 0 2u

* range and hold controls
VRANGE range 0 DC 0
BSLO slo 0 V = v(vdd_det)*(1-v(range))
BSHI shi 0 V = v(vdd_det)*v(range)
VHOLDCTL hold_control 0 PWL(0 1 10u 1 10.1u 0)
BHOLD hold 0 V = v(vdd_det)*v(hold_control)
BHOLDB holdb 0 V = v(vdd_det)*(1-v(hold_control))

* tone from 50 kohm, amplitude and frequency set from the control block
VAMP amplitude 0 PWL(0 0 1 0)
VFREQ frequency 0 DC 2e6
BTONE tone 0 V = v(amplitude)*sin(6.283185307*v(frequency)*(time-12e-6))
VDC source tone DC 0.6 AC 1
RSRC source v1 50k

* gain chain, detectors and strings
XG1 v1 out1 quiet1 vbp ib_g1 hold holdb vdd_g1 0 hiprim_gain_stage
XG2 out1 out2 quiet2 vbp ib_g2 hold holdb vdd_g2 0 hiprim_gain_stage
XDET out2 quiet2 d_s d_r ins top_r hold_plate_s hold_plate_r ib_det shi slo hold holdb vdd_det 0 hiprim_detector_pair
XTAP ins d_s top_r d_r tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ filter_plate_s filter_plate_r slo shi vdd_det 0 hiprim_replica_tap
* FLAG's tap at the 2 MHz range's code
VFS0 fs0 0 {vdd*(floor(trim_low/1) - 2*floor(trim_low/2))}
VFS1 fs1 0 {vdd*(floor(trim_low/2) - 2*floor(trim_low/4))}
VFS2 fs2 0 {vdd*(floor(trim_low/4) - 2*floor(trim_low/8))}
VFS3 fs3 0 {vdd*(floor(trim_low/8) - 2*floor(trim_low/16))}
VFS4 fs4 0 {vdd*(floor(trim_low/16) - 2*floor(trim_low/32))}
XFMUX tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ inr fs0 fs1 fs2 fs3 fs4 top_r vdd_det 0 hiprim_tap_mux
XCINR inr top_r cap_cmim w=44.7u l=44.7u

* top-level capacitors
XC4FS d_s 0 cap_cmim w=32.66u l=32.66u
XC4SS d_s hold_plate_s cap_cmim w=98u l=98u
XC4FR d_r 0 cap_cmim w=32.66u l=32.66u
XC4SR d_r hold_plate_r cap_cmim w=98u l=98u
XCFFS ins 0 cap_cmim w=13.42u l=13.42u
XCFSS ins filter_plate_s cap_cmim w=40.25u l=40.25u
XCFFR top_r 0 cap_cmim w=13.42u l=13.42u
XCFSR top_r filter_plate_r cap_cmim w=40.25u l=40.25u

.control
set num_threads=1
save v(v1) v(ins) v(inr) v(d_s)

* find the source attenuation at each tone with the hold released
alter @vholdctl[pwl] = [ 0 0 1 0 ]
alter vrange dc = 0
ac lin 1 1.4e+06 1.4e+06
let g = mag(v(v1))
set att0 = "$&g"
alter vrange dc = 0
ac lin 1 2e+06 2e+06
let g = mag(v(v1))
set att1 = "$&g"
alter vrange dc = 1
ac lin 1 1.4e+07 1.4e+07
let g = mag(v(v1))
set att2 = "$&g"
alter vrange dc = 1
ac lin 1 2e+07 2e+07
let g = mag(v(v1))
set att3 = "$&g"
alter @vholdctl[pwl] = [ 0 1 10e-6 1 10.1e-6 0 ]
echo "attenuation_1m4 = $att0"
echo "attenuation_2m = $att1"
echo "attenuation_14m = $att2"
echo "attenuation_20m = $att3"

* run each tone from rest after the hold
foreach index 0 1 2 3 4 5 6 7
  if $index = 0
    set case = attack_low
    set f0 = 2e+06
    set amp = 0.08
    set tone = 8e-06
    set att = $att1
    alter vrange dc = 0
  end
  if $index = 1
    set case = attack_high
    set f0 = 2e+07
    set amp = 0.08
    set tone = 3e-06
    set att = $att3
    alter vrange dc = 1
  end
  if $index = 2
    set case = margin_low
    set f0 = 2e+06
    set amp = 0.016
    set tone = 2.5e-05
    set att = $att1
    alter vrange dc = 0
  end
  if $index = 3
    set case = margin_high
    set f0 = 2e+07
    set amp = 0.016
    set tone = 6e-06
    set att = $att3
    alter vrange dc = 1
  end
  if $index = 4
    set case = ripple_low_1m4
    set f0 = 1.4e+06
    set amp = 0.036
    set tone = 4e-05
    set att = $att0
    alter vrange dc = 0
  end
  if $index = 5
    set case = ripple_low_2m
    set f0 = 2e+06
    set amp = 0.036
    set tone = 4e-05
    set att = $att1
    alter vrange dc = 0
  end
  if $index = 6
    set case = ripple_high_14m
    set f0 = 1.4e+07
    set amp = 0.036
    set tone = 8e-06
    set att = $att2
    alter vrange dc = 1
  end
  if $index = 7
    set case = ripple_high_20m
    set f0 = 2e+07
    set amp = 0.036
    set tone = 8e-06
    set att = $att3
    alter vrange dc = 1
  end
  echo "backend_tran: $case"
  let asrc = $amp/$att
  let tend = 12e-6 + $tone
  let tstep = 1/($f0*40)
  alter @vfreq[dc] = $f0
  alter @vamp[pwl] = [ 0 0 12e-6 0 12.001e-6 $&asrc 1 $&asrc ]
  tran $&tstep $&tend 0 $&tstep
  let tend = 12e-6 + $tone
  let dv = v(ins) - v(inr)
  let tw0 = tend - 3/$f0
  meas tran dv_rest find dv at=11.9e-6
  meas tran v1_pp pp v(v1) from=$&tw0 to=$&tend
  meas tran dv_min min dv from=12e-6 to=$&tend
  meas tran dv_end avg dv from=$&tw0 to=$&tend
  meas tran ins_pp pp v(ins) from=$&tw0 to=$&tend
  meas tran inr_pp pp v(inr) from=$&tw0 to=$&tend
  meas tran d_pp pp v(d_s) from=$&tw0 to=$&tend
  let tc = -1
  meas tran tc when dv=0 fall=1 from=12e-6
  let r1 = dv_rest*1e3
  let r2 = v1_pp/2*1e3
  let r3 = dv_min*1e3
  let r4 = dv_end*1e3
  let r5 = ins_pp*1e3
  let r6 = inr_pp*1e3
  let r7 = d_pp*1e3
  echo "dvth_rest_mv_$case = $&r1"
  echo "v1_mvpk_$case = $&r2"
  echo "dv_min_mv_$case = $&r3"
  echo "dv_end_mv_$case = $&r4"
  echo "ins_ripple_mvpp_$case = $&r5"
  echo "inr_ripple_mvpp_$case = $&r6"
  echo "d_ripple_mvpp_$case = $&r7"
  if tc > 0
    let r8 = (tc - 12e-6)*1e6
  else
    let r8 = 1000
  end
  echo "trip_us_$case = $&r8"
  destroy all
end
.endc
.end
