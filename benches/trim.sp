* HIPRIM trim search
.include benches/ramp_deck.inc

* The search's range, tone, first code and timing come from the trim bench
.control
set num_threads=1
set nominal = $trim_nominal
set start_lead = 4e-6
set pin_mvpp = $trim_tone_mvpp
set code_start = $trim_code_start
set settle_s = $trim_settle_s
set dwell_s = $trim_dwell_s
set search_range = $trim_range
alterparam range_v = $trim_range
.endc
.include benches/trim_search.ctl
.end
