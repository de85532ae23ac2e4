* HIPRIM trim search in one range: steady tone at the centre, code stepped down
.control

* Hold the other range's code at the top, where a crossed selection shows
if $search_range = 0
  set code_low = $code_start
  set code_high = 31
else
  set code_low = 31
  set code_high = $code_start
end
.endc
.include benches/tone_ring.ctl
.control
let code = $code_start
let found = -1
if flag_start > flag_high
  echo "FLAG already set at code $code_start: the search must start higher"
  let found = $code_start + 1
end

* Step the code down, one dwell each, until FLAG sets
let step_end_us = settled_us
while found < 0
  if code le 0
    echo "FLAG stayed low down to code 0"
    let found = 0
    break
  end
  let code = code - 1
  let bit0 = floor(code/1) - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  if $search_range = 0
    alter vtlb0 dc = bit0
    alter vtlb1 dc = bit1
    alter vtlb2 dc = bit2
    alter vtlb3 dc = bit3
    alter vtlb4 dc = bit4
  else
    alter vthb0 dc = bit0
    alter vthb1 dc = bit1
    alter vthb2 dc = bit2
    alter vthb3 dc = bit3
    alter vthb4 dc = bit4
  end
  let step_end_us = step_end_us + $dwell_s*1e6
  stop when v(since) > $&step_end_us
  resume
  delete all
  let flag_now = v(flag)[length(v(flag)) - 1]
  if flag_now > flag_high
    let found = code
  end
end

* Report the code, the pin amplitude and the centre
let settled = v(since) ge settled_us
let window_end = vecmin(time + 1*(1 - settled))
let window_start = window_end - 10/$centre
meas tran tone_pin_pp pp v(vmon) from=$&window_start to=$&window_end
let tone_pin_mvpp = tone_pin_pp*1e3
echo "trim_code = $&found"
echo "trim_tone_mvpp = $&tone_pin_mvpp"
echo "trim_centre_mhz = $centre_mhz"
echo "trim_flag_start = $&flag_start"
.endc
