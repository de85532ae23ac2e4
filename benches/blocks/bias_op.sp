* HIPRIM bias testbench
.include netlists/hiprim_bias.spice

* supply ramp, reference and range
VDDB vddb 0 pwl(0 0 1u {vdd})
IREF ibias 0 10u
RREF ibias 0 10meg
VRANGE range 0 0

* branch loads, moved across their windows below
VLBPF ib_bpf 0 0.45
VLCMP ib_cmp 0 0.45
VLG1 ib_g1 0 0.5
VLG2 ib_g2 0 0.5
VLDET ib_det 0 0.5

XBIAS ibias range vcm vbp shi slo ib_bpf ib_g1 ib_g2 ib_det ib_cmp vddb 0 hiprim_bias

.control
set num_threads=1
save v(vcm) v(vbp) v(shi) v(slo) v(ibias) v(vddb) i(vddb) i(vlbpf) i(vlcmp) i(vlg1) i(vlg2) i(vldet)
op
let vsup = v(vddb)
tran 10n 1.1u
let vsup = v(vddb)[length(v(vddb))-1]
let g_lo = vsup - 0.8
let g_hi = vsup - 0.5
let det_hi = vsup - 0.4
set glo = "$&g_lo"
set ghi = "$&g_hi"
set dethi = "$&det_hi"
set supply = "$&vsup"

* run each reference current with every load at the low (0) and then the high (1) end of its window
foreach iref 9 10 11 0
  alter iref dc = {$iref}u
  foreach side 0 1
    if $side = 0
      alter vlbpf dc = 0.3
      alter vlcmp dc = 0.3
      alter vlg1 dc = $glo
      alter vlg2 dc = $glo
      alter vldet dc = $glo
    else
      alter vlbpf dc = 0.6
      alter vlcmp dc = 0.6
      alter vlg1 dc = $ghi
      alter vlg2 dc = $ghi
      alter vldet dc = $dethi
    end
    echo "ramp with ibias $iref uA, loads at window end $side"
    tran 10n 3u
    let ibpf = i(vlbpf)*1e6
    let icmp = i(vlcmp)*1e6
    let ig1 = -i(vlg1)*1e6
    let ig2 = -i(vlg2)*1e6
    let idet = -i(vldet)*1e6
    let iown = -i(vddb)*1e6 - ibpf - icmp
    meas tran ib_bpf_ua_i{$iref}_{$side} avg ibpf from=2.5u to=3u
    meas tran ib_cmp_ua_i{$iref}_{$side} avg icmp from=2.5u to=3u
    meas tran ib_g1_ua_i{$iref}_{$side} avg ig1 from=2.5u to=3u
    meas tran ib_g2_ua_i{$iref}_{$side} avg ig2 from=2.5u to=3u
    meas tran ib_det_ua_i{$iref}_{$side} avg idet from=2.5u to=3u
    meas tran idd_bias_ua_i{$iref}_{$side} avg iown from=2.5u to=3u
    meas tran vcm_i{$iref}_{$side} avg v(vcm) from=2.5u to=3u
    meas tran vbp_i{$iref}_{$side} avg v(vbp) from=2.5u to=3u
    meas tran vibias_i{$iref}_{$side} avg v(ibias) from=2.5u to=3u
  end
end

* check the range outputs both ways
alter iref dc = 10u
tran 10n 3u
meas tran slo_range0 avg v(slo) from=2.5u to=3u
meas tran shi_range0 avg v(shi) from=2.5u to=3u
alter vrange dc = $supply
tran 10n 3u
meas tran slo_range1 avg v(slo) from=2.5u to=3u
meas tran shi_range1 avg v(shi) from=2.5u to=3u
.endc
.end
