* HIPRIM band-pass centre and Q
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
* Loosen reltol for the full-supply operating point
* It fails to converge at slow_cold with 1e-4 and 1e-3, and gives the same
* centre and Q to five digits with 1e-2 at tt and fast_hot.
.options klu reltol=1e-2

* Start the operating point from the settled state, hold over and FLAG low
* The hold timer and the comparator's latch are bistable at full supply, and
* at slow_cold the supply detector sits close to its release level.
.nodeset v(xdut.xhold.timer)={vdd*op_on} v(xdut.xcmp.outb)={vdd*op_on} v(flag)=0
.nodeset v(xdut.xhold.low)=0 v(xdut.xhold.lowb)={vdd*op_on} v(xdut.xhold.reset)=0 v(xdut.xhold.edge)=0
.nodeset v(xdut.xhold.doneb)=0 v(xdut.xhold.done)={vdd*op_on} v(xdut.hold)=0 v(xdut.holdb)={vdd*op_on}
.save v(vmon) v(xdut.v1)

* Sweep the 2 MHz range
.control
set num_threads=1
set band_lo = 0.2e6
set band_hi = 20e6
.endc
.include benches/centre.ctl

* Report the 2 MHz range and record its response
.control
echo "centre_low_mhz = $centre_mhz"
echo "q_low = $q_found"
echo "gain_low = $gain_peak"
set response_file = ac_low.txt
.endc
.include benches/response.ctl

* Sweep the 20 MHz range
.control
alterparam range_v=1
set band_lo = 2e6
set band_hi = 200e6
.endc
.include benches/centre.ctl

* Report the 20 MHz range and record its response
.control
echo "centre_high_mhz = $centre_mhz"
echo "q_high = $q_found"
echo "gain_high = $gain_peak"
set response_file = ac_high.txt
.endc
.include benches/response.ctl
.end
