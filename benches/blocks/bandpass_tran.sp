* HIPRIM band-pass transient testbench
.include netlists/hiprim_ota.spice
.include netlists/hiprim_bandpass.spice
.include netlists/hiprim_coupler.spice
.include netlists/hiprim_bias.spice

* supplies, bias and range
VDDB vddb 0 {vdd}
VDDF vddf 0 {vdd}
IREF ibias 0 10u
RREF ibias 0 10meg
VRANGE range 0 0

* rail through the regulator model
VRAIL rail 0 {vmon}
VTONE tone rail dc 0 ac 1 sin(0 0 1e6)
VKICK kick tone pulse(0 0 0 1n 1n 1n 1)
RREG kick reg 0.5
LREG reg vmon 1n
CPIN vmon 0 100p

* hold released
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}

* branch loads at their typical levels
VLBPF ib_bpf ib_bpf_f 0
VLCMP ib_cmp 0 0.45
VLG1 ib_g1 0 {vdd-0.65}
VLG2 ib_g2 0 {vdd-0.65}
VLDET ib_det 0 {vdd-0.6}

* blocks under test
XBIAS ibias range vcm vbp shi slo ib_bpf ib_g1 ib_g2 ib_det ib_cmp vddb 0 hiprim_bias
XCPL vmon in vcm hold holdb vddf 0 hiprim_coupler
XBPF in v1 vcm slo shi ib_bpf_f vddf 0 hiprim_bandpass

* first gain stage input as the load on V1
XCG v1 g1in cap_cmim w=25.8u l=25.8u
CG g1in 0 60f
XRG g1in vbpl 0 rhigh w=0.5u l=338u b=0
VBPL vbpl 0 0.35

.control
set num_threads=1
save v(v1) v(vmon) v(vddf)
op
let vsup = v(vddf)
set supply = "$&vsup"

* find the centre of the 2 MHz range
ac dec 100 2e5 2e8
let gain = vm(v1)/vm(vmon)
meas ac peak_low max gain
let edge = peak_low/sqrt(2)
meas ac flo_low when gain=$&edge rise=1
meas ac fhi_low when gain=$&edge fall=1
let fc = sqrt(flo_low*fhi_low)
meas ac gain_ac_low find gain at=$&fc
let period = 1/fc
let tstep = period/200
let tstop = 30*period
let tstart = 25*period
set period = "$&period"
set fcentre = "$&fc"
set gainac = "$&gain_ac_low"

* apply 40 mV pp at the centre and read the last five periods
alter @vtone[sin] = [ 0 0.02 $&fc ]
tran $&tstep $&tstop $&tstart $&tstep
meas tran v1max_low max v(v1)
meas tran v1min_low min v(v1)
meas tran vmmax_low max v(vmon)
meas tran vmmin_low min v(vmon)
let v1_pp_mv_low = (v1max_low-v1min_low)*1e3
let vmon_pp_mv_low = (vmmax_low-vmmin_low)*1e3
let ratio_to_4x_low = v1_pp_mv_low/(4*vmon_pp_mv_low)
let compression_low = v1_pp_mv_low/($gainac*vmon_pp_mv_low)
print v1_pp_mv_low vmon_pp_mv_low ratio_to_4x_low compression_low

* take the harmonics of V1 over the same five periods
linearize v(v1)
let w = 2*pi*$fcentre
let x = v(v1) - mean(v(v1))
let h1 = sqrt(mean(x*cos(w*time))^2 + mean(x*sin(w*time))^2)
let h2 = sqrt(mean(x*cos(2*w*time))^2 + mean(x*sin(2*w*time))^2)
let h3 = sqrt(mean(x*cos(3*w*time))^2 + mean(x*sin(3*w*time))^2)
let hd2_pct_low = 100*h2/h1
let hd3_pct_low = 100*h3/h1
print hd2_pct_low hd3_pct_low

* kick the rail with a quarter-period pulse and compare the ring ten periods later
alter @vtone[sin] = [ 0 0 $fcentre ]
let kick_width = $period/4
alter @vkick[pulse] = [ 0 0.02 $period 1n 1n $&kick_width 1 ]
let tstop = 13*$period
let tstep = $period/200
tran $&tstep $&tstop 0 $&tstep
let t1 = $period
let t2 = 2.5*$period
let t3 = 11*$period
let t4 = 12.5*$period
meas tran ring1max_low max v(v1) from=$&t1 to=$&t2
meas tran ring1min_low min v(v1) from=$&t1 to=$&t2
meas tran ring2max_low max v(v1) from=$&t3 to=$&t4
meas tran ring2min_low min v(v1) from=$&t3 to=$&t4
let decay_low = (ring2max_low-ring2min_low)/(ring1max_low-ring1min_low)
print decay_low
alter @vkick[pulse] = [ 0 0 0 1n 1n 1n 1 ]

* switch to the 20 MHz range
alter vrange dc = $supply

* find the centre of the 20 MHz range
ac dec 100 2e5 2e8
let gain = vm(v1)/vm(vmon)
meas ac peak_high max gain
let edge = peak_high/sqrt(2)
meas ac flo_high when gain=$&edge rise=1
meas ac fhi_high when gain=$&edge fall=1
let fc = sqrt(flo_high*fhi_high)
meas ac gain_ac_high find gain at=$&fc
let period = 1/fc
let tstep = period/200
let tstop = 30*period
let tstart = 25*period
set period = "$&period"
set fcentre = "$&fc"
set gainac = "$&gain_ac_high"

* apply 40 mV pp at the centre and read the last five periods
alter @vtone[sin] = [ 0 0.02 $&fc ]
tran $&tstep $&tstop $&tstart $&tstep
meas tran v1max_high max v(v1)
meas tran v1min_high min v(v1)
meas tran vmmax_high max v(vmon)
meas tran vmmin_high min v(vmon)
let v1_pp_mv_high = (v1max_high-v1min_high)*1e3
let vmon_pp_mv_high = (vmmax_high-vmmin_high)*1e3
let ratio_to_4x_high = v1_pp_mv_high/(4*vmon_pp_mv_high)
let compression_high = v1_pp_mv_high/($gainac*vmon_pp_mv_high)
print v1_pp_mv_high vmon_pp_mv_high ratio_to_4x_high compression_high

* take the harmonics of V1 over the same five periods
linearize v(v1)
let w = 2*pi*$fcentre
let x = v(v1) - mean(v(v1))
let h1 = sqrt(mean(x*cos(w*time))^2 + mean(x*sin(w*time))^2)
let h2 = sqrt(mean(x*cos(2*w*time))^2 + mean(x*sin(2*w*time))^2)
let h3 = sqrt(mean(x*cos(3*w*time))^2 + mean(x*sin(3*w*time))^2)
let hd2_pct_high = 100*h2/h1
let hd3_pct_high = 100*h3/h1
print hd2_pct_high hd3_pct_high

* kick the rail with a quarter-period pulse and compare the ring ten periods later
alter @vtone[sin] = [ 0 0 $fcentre ]
let kick_width = $period/4
alter @vkick[pulse] = [ 0 0.02 $period 1n 1n $&kick_width 1 ]
let tstop = 13*$period
let tstep = $period/200
tran $&tstep $&tstop 0 $&tstep
let t1 = $period
let t2 = 2.5*$period
let t3 = 11*$period
let t4 = 12.5*$period
meas tran ring1max_high max v(v1) from=$&t1 to=$&t2
meas tran ring1min_high min v(v1) from=$&t1 to=$&t2
meas tran ring2max_high max v(v1) from=$&t3 to=$&t4
meas tran ring2min_high min v(v1) from=$&t3 to=$&t4
let decay_high = (ring2max_high-ring2min_high)/(ring1max_high-ring1min_high)
print decay_high
alter @vkick[pulse] = [ 0 0 0 1n 1n 1n 1 ]
.endc
.end
