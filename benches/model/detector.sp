* HIPRIM model: detector pair and replica tap
.option method=gear
.csparam tone_vec={tone_hz} stop_vec={9*step_s}

* Supply, bias and controls with the hold released
VDD vdd 0 {vdd}
IIB ibias 0 {ib}
RIB ibias 0 10meg
VRNG range 0 {range_v*vdd}
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}
XBIAS ibias range vcm vbp shi slo ib_bpf ib_g1 ib_g2 ib_det_bias ib_cmp vdd 0 hiprim_bias
VDET ib_det ib_det_bias 0

* Tone at the signal input in amplitude steps, replica input quiet
VSTEP amplitude 0 PWL(0 0 {step_s} 0 {step_s+1n} 0.05 {2*step_s} 0.05 {2*step_s+1n} 0.1 {3*step_s} 0.1 {3*step_s+1n} 0.15 {4*step_s} 0.15
+ {4*step_s+1n} 0.175 {5*step_s} 0.175 {5*step_s+1n} 0.2 {6*step_s} 0.2 {6*step_s+1n} 0.225 {7*step_s} 0.225
+ {7*step_s+1n} 0.25 {8*step_s} 0.25 {8*step_s+1n} 0.3 {9*step_s} 0.3)
BTONE g2 0 V = 0.6 + v(amplitude)*sin(2*pi*{tone_hz}*time)
VQUIET q2 0 0.6

* Drain current forced on top of the detector bias
IX 0 ds 0

* Detectors, strings, hold and filter capacitors, comparator load
XDET g2 q2 ds dr ins topr ps pr ib_det shi slo hold holdb vdd 0 hiprim_detector_pair
XTAP ins ds topr dr tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ pfs pfr slo shi vdd 0 hiprim_replica_tap
* FLAG's tap from the range's code (CODE_NOMINAL from the configuration)
.param code={range_v > 0.5 ? trim_high : trim_low}
VFS0 fs0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VFS1 fs1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VFS2 fs2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VFS3 fs3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VFS4 fs4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
XFMUX tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ inr fs0 fs1 fs2 fs3 fs4 topr vdd 0 hiprim_tap_mux
XCINR inr topr cap_cmim w=44.7u l=44.7u
.csparam code_vec={code}
XC4S ds 0 cap_cmim w=32.7u l=32.7u
XC4R dr 0 cap_cmim w=32.7u l=32.7u
XC4SL ds ps cap_cmim w=98u l=98u
XC4RL dr pr cap_cmim w=98u l=98u
XCFS ins 0 cap_cmim w=13.4u l=13.4u
XCFR topr 0 cap_cmim w=13.4u l=13.4u
XCFSL ins pfs cap_cmim w=40.2u l=40.2u
XCFRL topr pfr cap_cmim w=40.2u l=40.2u
XCMP ins inr hold flag ib_cmp vdd 0 hiprim_comparator
CFLAG flag 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Rest levels and the tap offset
op
let ib_det_ua = i(vdet)*1e6/2
let gap_rest_mv = (v(ins) - v(inr))*1e3
let dac_fixed_mv = (v(ins) - v(tap0))*1e3
let dac_unit_mv = (v(tap0) - v(tap31))*1e3/31
print ib_det_ua gap_rest_mv v(ds) v(dr) v(ins) v(inr) dac_fixed_mv dac_unit_mv
echo "tone_hz = $&tone_vec"
echo "tap_code = $&code_vec"
wrdata detector_rest ib_det_ua gap_rest_mv v(ds) v(dr) v(ins) v(inr) dac_fixed_mv dac_unit_mv
destroy all

* Drain voltage against forced drain current, gate at the drain through R3
* The first column is the forced current, to which the bias adds.
dc ix -0.99u 4u 0.01u
let bias = i(vdet)/2
wrdata detector_iv_low bias v(ds)
destroy all
dc ix 4u 100u 0.5u
let bias = i(vdet)/2
wrdata detector_iv_high bias v(ds)
destroy all

* Conversion in amplitude steps at the tone
let step_max = 1/(40*tone_vec)
set step_max = $&step_max
set stop_s = $&stop_vec
tran $step_max $stop_s 0 $step_max
wrdata detector_conversion v(amplitude) v(ds) v(dr) v(ins) v(inr)
destroy all
.endc
.end
