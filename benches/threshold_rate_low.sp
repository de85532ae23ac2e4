* HIPRIM threshold reading against the ramp rate, 2 MHz range
.include benches/ramp_deck.inc

* Ramp from 10 to 28 mV pp over 90 us and over 180 us, each on a power-up
* of its own after a ring that finds the centre
.control
set num_threads=1
set nominal = 2e6
set start_lead = 4e-6
set pin_mvpp = 28
set ramp_floor = 0.357
set record = ramp_low.txt
set meta = ramp_low.meta
set ramp_len = 90e-6
.endc
.include benches/ring_ramp.ctl
.control
set record = ramp_low_half.txt
set meta = ramp_low_half.meta
set ramp_len = 180e-6
.endc
.include benches/ring_ramp.ctl
.end
