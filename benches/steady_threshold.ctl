* HIPRIM steady threshold: the tone steps up from below until FLAG sets
.control
set pin_mvpp = $first_mvpp
.endc
.include benches/tone_ring.ctl
.control
let amplitude = $first_mvpp
let found = -1
if flag_start > flag_high
  echo "FLAG already set at the first amplitude: the staircase must start lower"
  let found = 0
end

* Raise the tone one step a dwell, approaching the comparator from its low state
let step_end_us = settled_us
let steps = 0
while found < 0
  if steps ge $last_step
    echo "FLAG stayed low up to the last step"
    let found = 0
    break
  end
  let steps = steps + 1
  let amplitude = amplitude + $amplitude_step
  let source = amplitude*source_per_pin
  alter vtonea dc = $&source
  let step_end_us = step_end_us + $dwell_s*1e6
  stop when v(since) > $&step_end_us
  resume
  delete all
  let flag_now = v(flag)[length(v(flag)) - 1]
  if flag_now > flag_high
    let found = steps
  end
end

* Measure the pin amplitude of the step that set FLAG
let step_start_us = step_end_us - $dwell_s*1e6
let in_step = v(since) ge step_start_us
let window_start = vecmin(time + 1*(1 - in_step))
let window_end = window_start + 10/$centre
meas tran steady_pin_pp pp v(vmon) from=$&window_start to=$&window_end
let steady_mvpp = steady_pin_pp*1e3
echo "steady_steps = $&found"
echo "steady_mvpp = $&steady_mvpp"
echo "steady_centre_mhz = $centre_mhz"
.endc
