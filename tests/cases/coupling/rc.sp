* bisection against a given delay: 1 kOhm into a load that grows as 0.75 pF + k (1 + k/64) 0.25 pF
vin in 0 pwl(0 0 10p 0 10.1p 1.8)
rdriver in victim 1k
cg victim 0 0.75p

.control
set num_threads=1
set numdgt=15
let ground = 0.75e-12
let coupling = 0.25e-12
let total = 0
let stop = 0
let delay = 0
let coupled = {coupled}
{bisection}
.endc
.end
