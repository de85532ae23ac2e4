* HIPRIM steady threshold at one code
.include benches/ramp_deck.inc

* The range, codes, first amplitude and timing come from the trim bench
.control
set num_threads=1
set nominal = $steady_nominal
set start_lead = 4e-6
set code_low = $steady_code_low
set code_high = $steady_code_high
set first_mvpp = $steady_first_mvpp
set amplitude_step = $steady_step_mvpp
set last_step = $steady_last_step
set settle_s = $steady_settle_s
set dwell_s = $steady_dwell_s
alterparam range_v = $steady_range
.endc
.include benches/steady_threshold.ctl
.end
