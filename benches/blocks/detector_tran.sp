* HIPRIM detector threshold bench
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
save v(v1) v(ins) v(inr) v(d_s) v(d_r) v(out2) v(xdet.gate_s)

* find the source attenuation at both centres with the hold released
alter @vholdctl[pwl] = [ 0 0 1 0 ]
ac lin 1 2e6 2e6
let g0 = mag(v(v1))
set att_low = "$&g0"
ac lin 1 20e6 20e6
let g1 = mag(v(v1))
set att_high = "$&g1"
alter @vholdctl[pwl] = [ 0 1 10e-6 1 10.1e-6 0 ]
echo "attenuation_low = $att_low"
echo "attenuation_high = $att_high"

* ramp V1 from 15 to 115 mV peak in each range
foreach index 0 1
  if $index = 0
    set range = low
    set f0 = 2e6
    set ramp = 200e-6
    set att = $att_low
    alter vrange dc = 0
  else
    set range = high
    set f0 = 20e6
    set ramp = 40e-6
    set att = $att_high
    alter vrange dc = 1
  end
  echo "detector_tran: ramp in the $range range"
  let a0 = 0.015/$att
  let a1 = 0.115/$att
  let tend = 12e-6 + $ramp
  let tstep = 1/($f0*40)
  alter @vfreq[dc] = $f0
  alter @vamp[pwl] = [ 0 0 12e-6 0 12.001e-6 $&a0 $&tend $&a1 ]
  tran $&tstep $&tend 0 $&tstep
  let tend = 12e-6 + $ramp
  let dv = v(ins) - v(inr)
  meas tran dv_rest find dv at=11.9e-6
  meas tran d_rest find v(d_s) at=11.9e-6
  let tc = -1
  meas tran tc when dv=0 fall=1 from=12e-6
  if tc < 0
    echo "detector_tran: no trip in the $range range, threshold above 115 mV peak at V1"
    let tc = tend - 2/$f0
  end
  let tw0 = tc - 2/$f0
  let tw1 = tc + 2/$f0
  meas tran v1_pp pp v(v1) from=$&tw0 to=$&tw1
  meas tran d_trip avg v(d_s) from=$&tw0 to=$&tw1
  meas tran d_low min v(d_s) from=$&tw0 to=$&tw1
  meas tran out_high max v(out2) from=$&tw0 to=$&tw1
  meas tran out_low min v(out2) from=$&tw0 to=$&tw1
  meas tran gate_pp pp v(xdet.gate_s) from=$&tw0 to=$&tw1
  let oh = out_high*1e3
  let ol = out_low*1e3
  let gp = gate_pp/2*1e3
  let thr = v1_pp/2*1e3
  let thr_pp = thr/2
  let dvr = dv_rest*1e3
  let dr = d_rest*1e3
  let dt = d_trip*1e3
  let dm = d_low*1e3
  echo "dvth_rest_mv_$range = $&dvr"
  echo "d_rest_mv_$range = $&dr"
  echo "threshold_v1_mvpk_$range = $&thr"
  echo "threshold_vmon_mvpp_$range = $&thr_pp"
  echo "d_trip_mv_$range = $&dt"
  echo "d_min_mv_$range = $&dm"
  echo "out2_max_mv_$range = $&oh"
  echo "out2_min_mv_$range = $&ol"
  echo "gate_mvpk_$range = $&gp"
  set thr_$range = "$&thr"
  destroy all
end
let ratio = $thr_high/$thr_low
echo "threshold_ratio_high_low = $&ratio"
.endc
.end
