* HIPRIM rail noise source alone
.model noise_file filesource (file="noise_samples.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
ANOISE [noise] noise_file
RLOAD noise 0 1k

* Source settings, replaced by scripts/false_flags.py
.control
set num_threads=1
set noise_seed = 1
set noise_na = 1.5e-3
set noise_step = 1e-9
set noise_len = 200e-6
.endc
.include benches/false_flags_samples.ctl

* Play the samples with the steady run's longest step
.control
tran $noise_step $noise_len 0 $noise_step
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata noise_source.txt v(noise)
.endc
.end
