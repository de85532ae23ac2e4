* HIPRIM rail noise samples for the noise file source
.control

* Draw Gaussian samples a noise step apart from the seed
* setseed restarts the generator that sgauss draws from, so a seed repeats a
* run exactly. trnoise draws from a pool that ngspice fills at start-up, which
* neither setseed, rndseed nor .options seed reaches.
setplot new
let count = floor($noise_len/$noise_step + 0.5) + 1
let stamps = vector(count)*$noise_step
setseed $noise_seed
let samples = sgauss(stamps)*$noise_na
setscale stamps

* Write them as time and value for filesource
unset wr_vecnames
set wr_singlescale
wrdata noise_samples.txt samples
destroy all
.endc
