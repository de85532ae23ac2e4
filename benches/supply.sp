* HIPRIM supply current
.include benches/fixture.inc
.include netlists/hiprim.spice

.param range_v=0
VRNG rsrc 0 PWL(0 {range_v*vdd*op_on} {ramp_s} {range_v*vdd})
.options method=gear reltol=1e-4 klu
.save v(vdd) i(VDD) v(xdut.hold)

* Average the supply current after the hold, no tone
.control
set num_threads=1
tran 20n 24e-6 0 20n
let settled = time ge 20e-6
let idd = -mean(i(VDD)*settled)/mean(settled)
let hold_left = vecmax(v(xdut.hold)*settled)
if hold_left gt 0.5*vecmax(v(vdd))
  echo "hold still asserted at 20 us"
  let idd = 1
end
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
