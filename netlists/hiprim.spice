* HIPRIM supply ripple monitor
.subckt hiprim VDD VSS VMON IBIAS RANGE FLAG TRIM_LOW0 TRIM_LOW1 TRIM_LOW2 TRIM_LOW3 TRIM_LOW4
+ TRIM_HIGH0 TRIM_HIGH1 TRIM_HIGH2 TRIM_HIGH3 TRIM_HIGH4

* Bias, range logic and hold
XBIAS IBIAS RANGE vcm vbp shi slo ib_bpf ib_g1 ib_g2 ib_det ib_cmp VDD VSS hiprim_bias
XHOLD shi hold holdb VDD VSS hiprim_hold

* Couple the rail and select the band
XCPL VMON in vcm hold holdb VDD VSS hiprim_coupler
XBPF in v1 vcm slo shi ib_bpf VDD VSS hiprim_bandpass

* Amplify
XG1 v1 g1 q1 vbp ib_g1 hold holdb VDD VSS hiprim_gain_stage
XG2 g1 g2 q2 vbp ib_g2 hold holdb VDD VSS hiprim_gain_stage

* Trim the 20 MHz gain
* 100 fF on the first stage's output lowers its gain at 20 MHz by about 4 %
* and leaves 2 MHz alone, which centres the two ranges' thresholds.
XCTRIM g1 VSS cap_cmim w=8.1u l=8.1u

* Detect against the replica
XDET g2 q2 ds dr ins topr ps pr ib_det shi slo hold holdb VDD VSS hiprim_detector_pair
XTAP ins ds topr dr tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ pfs pfr slo shi VDD VSS hiprim_replica_tap

* Select FLAG's tap with the range's trim code
* INR's capacitor returns to the replica's top, so INR follows the step that
* a RANGE edge puts on both string tops. Returned to VSS, it held INR while
* INS stepped, and FLAG rose before the hold did at slow_cold. With the mux
* (about 100 kohm at tt) and the string above the tap it filters INR against
* the top with a time constant of about 0.5 us.
XTSEL TRIM_LOW0 TRIM_LOW1 TRIM_LOW2 TRIM_LOW3 TRIM_LOW4 TRIM_HIGH0 TRIM_HIGH1 TRIM_HIGH2 TRIM_HIGH3 TRIM_HIGH4
+ slo shi fs0 fs1 fs2 fs3 fs4 VDD VSS hiprim_trim_select
XFMUX tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ inr fs0 fs1 fs2 fs3 fs4 topr VDD VSS hiprim_tap_mux
XCINR inr topr cap_cmim w=44.7u l=44.7u ; 3 pF

* Hold capacitors C4, 1.6 pF fixed and 14.4 pF for the 2 MHz range
XC4S ds VSS cap_cmim w=32.7u l=32.7u
XC4R dr VSS cap_cmim w=32.7u l=32.7u
XC4SL ds ps cap_cmim w=98u l=98u
XC4RL dr pr cap_cmim w=98u l=98u

* String-top filters, 0.27 pF fixed and 2.43 pF for the 2 MHz range
XCFS ins VSS cap_cmim w=13.4u l=13.4u
XCFR topr VSS cap_cmim w=13.4u l=13.4u
XCFSL ins pfs cap_cmim w=40.2u l=40.2u
XCFRL topr pfr cap_cmim w=40.2u l=40.2u

* Compare and drive FLAG
XCMP ins inr hold FLAG ib_cmp VDD VSS hiprim_comparator
.ends hiprim
