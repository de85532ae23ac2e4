* HIPRIM band-pass ac testbench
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
VRAIL rail 0 dc {vmon} ac 1
RREG rail reg 0.5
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
save v(vcm) v(vbp) v(v1) v(in) v(vmon) v(vddf) i(vddb) i(vddf) i(vlbpf) i(vlcmp)

* measure levels and currents in the low range
tran 10n 3u
let ibpf = i(vlbpf)*1e6
let idd_filter = -i(vddf)*1e6 + ibpf
let idd_bias = -i(vddb)*1e6 - ibpf - i(vlcmp)*1e6
meas tran vcm avg v(vcm) from=2u to=3u
meas tran vbp avg v(vbp) from=2u to=3u
meas tran v1_dc avg v(v1) from=2u to=3u
meas tran ib_bpf_ua avg ibpf from=2u to=3u
meas tran idd_bandpass_ua avg idd_filter from=2u to=3u
meas tran idd_bias_ua avg idd_bias from=2u to=3u
let vsup = v(vddf)[0]
set supply = "$&vsup"

* sweep the 2 MHz range
ac dec 200 2e5 2e8
let gain = vm(v1)/vm(vmon)
let gain_in = vm(v1)/vm(in)
meas ac peak_low max gain
let edge = peak_low/sqrt(2)
meas ac flo_low when gain=$&edge rise=1
meas ac fhi_low when gain=$&edge fall=1
let centre_low_mhz = sqrt(flo_low*fhi_low)/1e6
let q_low = sqrt(flo_low*fhi_low)/(fhi_low-flo_low)
let fc = sqrt(flo_low*fhi_low)
meas ac gain_low find gain at=$&fc
meas ac gain_in_low find gain_in at=$&fc
print centre_low_mhz q_low

* sweep the 20 MHz range
alter vrange dc = $supply
ac dec 200 2e5 2e8
let gain = vm(v1)/vm(vmon)
let gain_in = vm(v1)/vm(in)
meas ac peak_high max gain
let edge = peak_high/sqrt(2)
meas ac flo_high when gain=$&edge rise=1
meas ac fhi_high when gain=$&edge fall=1
let centre_high_mhz = sqrt(flo_high*fhi_high)/1e6
let q_high = sqrt(flo_high*fhi_high)/(fhi_high-flo_high)
let fc = sqrt(flo_high*fhi_high)
meas ac gain_high find gain at=$&fc
meas ac gain_in_high find gain_in at=$&fc
print centre_high_mhz q_high
.endc
.end
