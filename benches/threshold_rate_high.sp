* HIPRIM threshold reading against the ramp rate, 20 MHz range
.include benches/ramp_deck.inc

* Ramp from 10 to 28 mV pp over 20 us and over 40 us, each on a power-up
* of its own after a ring that finds the centre
.control
set num_threads=1
alterparam range_v=1
set nominal = 20e6
set start_lead = 4e-6
set pin_mvpp = 28
set ramp_floor = 0.357
set record = ramp_high.txt
set meta = ramp_high.meta
set ramp_len = 20e-6
.endc
.include benches/ring_ramp.ctl
.control
set record = ramp_high_half.txt
set meta = ramp_high_half.meta
set ramp_len = 40e-6
.endc
.include benches/ring_ramp.ctl
.end
