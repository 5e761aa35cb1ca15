* Miller step bench: x = {x}, {victim} victim, {aggressor} aggressor, tau = R (Cg + Cc) = {tau} s
vin in 0 pwl(0 {in_from} {start} {in_from} {end} {in_to})
vaggressor aggressor 0 pwl(0 {aggressor_from} {start} {aggressor_from} {end} {aggressor_to})
rdriver in victim {r}
cg victim 0 {cg}
cc victim aggressor {cc}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
let ground = {cg}
let coupling = {cc}
let coupled = 0
let delay = 0
let total = 0
let stop = 0

* coupled run
tran {step} {stop} 0 {step}
meas tran found trig v(in) val={input_level} {input_edge}=1 targ v(victim) val={output_level} {output_edge}=1
let coupled = found
wrdata coupled v(in) v(victim)
destroy all

* grounded runs, the aggressor removed
alter cc = 0
{bisection}
.endc
.end
