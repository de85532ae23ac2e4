* HIPRIM gain stage ac bench
.include netlists/hiprim_gain_stage.spice
.include netlists/hiprim_detector_pair.spice
.include netlists/hiprim_replica_tap.spice
.include netlists/hiprim_tap_mux.spice

.param hirange=0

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

* controls in the 2 MHz range, hold released
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}
VSLO slo 0 {vdd*(1-hirange)}
VSHI shi 0 {vdd*hirange}

* band-pass output model
VSRC source 0 DC 0.6 AC 1
RSRC source v1 50k
VSENSE v1 in1 0

* gain chain and its real load
XG1 in1 out1 quiet1 vbp ib_g1 hold holdb vdd_g1 0 hiprim_gain_stage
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
echo "gain_ac: ac sweep"
ac dec 40 10k 2G
let g1 = mag(v(out1)/v(v1))
let g2 = mag(v(out2)/v(out1))
let gboth = mag(v(out2)/v(v1))
let ggate = mag(v(xdet.gate_s)/v(v1))
let quiet = mag(v(quiet2)/v(out2))
let cin = imag(i(vsense)/v(v1))/(2*pi*frequency)
meas ac gain1_2mhz find g1 at=2e6
meas ac gain1_20mhz find g1 at=20e6
meas ac gain2_2mhz find g2 at=2e6
meas ac gain2_20mhz find g2 at=20e6
meas ac gain_both_2mhz find gboth at=2e6
meas ac gain_both_20mhz find gboth at=20e6
meas ac gain_gate_2mhz find ggate at=2e6
meas ac gain_gate_20mhz find ggate at=20e6
meas ac quiet_ratio_2mhz find quiet at=2e6
meas ac quiet_ratio_20mhz find quiet at=20e6
meas ac cin_2mhz find cin at=2e6
meas ac cin_20mhz find cin at=20e6
let cin_ff = cin_20mhz*1e15
print cin_ff
meas ac g1_peak max g1
let t1 = gain1_2mhz/sqrt(2)
let tb = gain_both_2mhz/sqrt(2)
meas ac bw1 when g1=t1 fall=last
meas ac hp1 when g1=t1 rise=1
meas ac bw_both when gboth=tb fall=last
let bw1_mhz = bw1/1e6
let gbw1_mhz = bw1_mhz*gain1_2mhz
let bw_both_mhz = bw_both/1e6
let hp1_khz = hp1/1e3
print bw1_mhz gbw1_mhz bw_both_mhz hp1_khz

echo "gain_ac: supply currents and levels"
tran 2n 2u
meas tran i_g1 avg i(vddg1) from=1u to=2u
meas tran i_g2 avg i(vddg2) from=1u to=2u
meas tran i_det avg i(vddd) from=1u to=2u
let idd_g1_ua = -i_g1*1e6
let idd_g2_ua = -i_g2*1e6
let idd_det_ua = -i_det*1e6
print idd_g1_ua idd_g2_ua idd_det_ua
meas tran out1_v find v(out1) at=2u
meas tran quiet1_v find v(quiet1) at=2u
meas tran out2_v find v(out2) at=2u
meas tran vbp_v find v(vbp) at=2u
meas tran source1_v find v(xg1.source_s) at=2u
meas tran d_s_v find v(d_s) at=2u
meas tran d_r_v find v(d_r) at=2u
meas tran ins_v find v(ins) at=2u
meas tran inr_v find v(inr) at=2u
meas tran top_r_v find v(top_r) at=2u
meas tran vdd_v find v(vdd_det) at=2u
let dvth_mv = (ins_v - inr_v)*1e3
let tail_vsd = vdd_v - source1_v
let m2_vsd = vdd_v - ins_v
print dvth_mv tail_vsd m2_vsd
.endc
.end
