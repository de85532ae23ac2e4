* HIPRIM input-referred noise density at the 20 MHz centre
.include benches/fixture.inc
.include netlists/hiprim.spice

* Leaf cells, which signoff supplies to its own benches
.include netlists/hiprim_coupler.spice
.include netlists/hiprim_ota.spice
.include netlists/hiprim_bandpass.spice
.include netlists/hiprim_gain_stage.spice
.include netlists/hiprim_detector_pair.spice
.include netlists/hiprim_replica_tap.spice
.include netlists/hiprim_tap_mux.spice
.include netlists/hiprim_trim_select.spice
.include netlists/hiprim_comparator.spice
.include netlists/hiprim_bias.spice
.include netlists/hiprim_hold.spice

.param range_v=1
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})

* Start the operating point from the settled state, as the noise bench does
.options rshunt=1e12 reltol=1e-2
.nodeset v(xdut.xhold.timer)={vdd*op_on} v(xdut.xcmp.outb)={vdd*op_on} v(flag)=0
.nodeset v(xdut.xhold.low)=0 v(xdut.xhold.lowb)={vdd*op_on} v(xdut.xhold.reset)=0 v(xdut.xhold.edge)=0
.nodeset v(xdut.xhold.doneb)=0 v(xdut.xhold.done)={vdd*op_on} v(xdut.hold)=0 v(xdut.holdb)={vdd*op_on}

* Find the centre and the band noise as the noise bench does
.control
set num_threads=1
set band_lo = 2e6
set band_hi = 200e6
.endc
.include benches/centre.ctl
.include benches/noise.ctl

* Refer the gate noise density at the centre to the pin
.control
echo "centre_mhz = $centre_mhz"
echo "high_uvrms = $input_uvrms"
alterparam op_on=1
reset
ac lin 1 $centre $centre
let gate_gain = vm(xdut.xdet.gate_s)/vm(vmon)
set gate_gain = $&gate_gain
destroy all
noise v(xdut.xdet.gate_s) VREG lin 1 $centre $centre
setplot noise1
let density_nv = onoise_spectrum/$gate_gain*1e9
echo "gate_gain = $gate_gain"
echo "density_nv = $&density_nv"
destroy all
.endc
.end
