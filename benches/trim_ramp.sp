* HIPRIM quick threshold ramps for the trim bench's steady reading
.include benches/ramp_deck.inc

* Ramp each range at twice the threshold bench's rate, with no release phase
* The reading only places the first steady tone, so its larger lag is allowed for there.
.control
set num_threads=1
set nominal = 2e6
set start_lead = 4e-6
set record = ramp_low.txt
set meta = ramp_low.meta
set ramp_len = 45e-6
set pin_mvpp = 28
set ramp_floor = 0.357
.endc
.include benches/ring_ramp.ctl

.control
alterparam range_v=1
set nominal = 20e6
set record = ramp_high.txt
set meta = ramp_high.meta
set ramp_len = 10e-6
set pin_mvpp = 28
set ramp_floor = 0.357
.endc
.include benches/ring_ramp.ctl
.end
