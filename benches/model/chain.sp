* HIPRIM model: filter and gain chain
.option method=gear
.param range_v=0

* Supply, bias and controls with the hold released
VDD vdd 0 {vdd}
IIB ibias 0 {ib}
RIB ibias 0 10meg
VRNG range 0 {range_v*vdd}
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}

* Rail through the regulator model
VREG reg 0 DC {vmon} AC 1
RREG reg regl 0.5
LREG regl vmon 1n
CPIN vmon 0 100p

* Filter and gain chain with their real loads
XBIAS ibias range vcm vbp shi slo ib_bpf ib_g1 ib_g2 ib_det ib_cmp vdd 0 hiprim_bias
XCPL vmon in vcm hold holdb vdd 0 hiprim_coupler
XBPF in v1 vcm slo shi ib_bpf vdd 0 hiprim_bandpass
XG1 v1 g1 q1 vbp ib_g1 hold holdb vdd 0 hiprim_gain_stage
XG2 g1 g2 q2 vbp ib_g2 hold holdb vdd 0 hiprim_gain_stage
XCTRIM g1 0 cap_cmim w=8.1u l=8.1u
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

* Sweep each range and write the response at every stage
foreach index 0 1
  if $index = 0
    set band = low
    alterparam range_v=0
    reset
    set f_start = 0.1e6
    set f_stop = 40e6
  else
    set band = high
    alterparam range_v=1
    reset
    set f_start = 1e6
    set f_stop = 400e6
  end
  set ac_file = chain_ac_$band
  set noise_file = chain_noise_$band
  op
  print v(vcm) v(vbp) v(ds) v(dr) v(ins) v(inr)
  ac dec 100 $f_start $f_stop
  let filter_re = real(v(v1)/v(vmon))
  let filter_im = imag(v(v1)/v(vmon))
  let first_re = real(v(g1)/v(v1))
  let first_im = imag(v(g1)/v(v1))
  let second_re = real(v(g2)/v(g1))
  let second_im = imag(v(g2)/v(g1))
  let pin_mag = mag(v(vmon))
  wrdata $ac_file filter_re filter_im first_re first_im second_re second_im pin_mag
  destroy all

  * Output noise at the detector input
  noise v(g2) VREG dec 100 $f_start $f_stop
  print noise1.onoise_spectrum[0]
  wrdata $noise_file noise1.onoise_spectrum
  destroy all
end
.endc
.end
