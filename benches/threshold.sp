* HIPRIM threshold from slow amplitude ramps
.include benches/ramp_deck.inc

* Find the 2 MHz centre, then ramp from 10 to 28 mV pp over 90 us at it
* After the ramp the tone falls at twice its rate until FLAG releases.
.control
set num_threads=1
set nominal = 2e6
set start_lead = 4e-6
set record = ramp_low.txt
set meta = ramp_low.meta
set ramp_len = 90e-6
set pin_mvpp = 28
set ramp_floor = 0.357
set release_floor = 0.2
.endc
.include benches/ring_ramp.ctl

* The same in the 20 MHz range, with the ramp over 20 us
.control
alterparam range_v=1
set nominal = 20e6
set record = ramp_high.txt
set meta = ramp_high.meta
set ramp_len = 20e-6
set pin_mvpp = 28
set ramp_floor = 0.357
.endc
.include benches/ring_ramp.ctl
.end
