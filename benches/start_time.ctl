* HIPRIM start of this run's kick or tone
.control

* Take the first time point a set lead after HOLD fell
* A hold that never ended leaves start_s past the run, where every guard fails.
unset start_s
let lead_us = $start_lead*1e6
let started = v(since) ge lead_us
let start_s = vecmin(time + 1*(1 - started))
let hold_high = vecmax(v(held))
if hold_high lt 1
  echo "HOLD was never asserted during power-up"
  let start_s = 1
end
set start_s = $&start_s
.endc
