* Miller ramp bench: {victim} victim ramp of {victim_ramp} s, {aggressor} aggressor ramp of {aggressor_ramp} s, {count} offsets
vvictim victim 0 pwl(0 {victim_from} {victim_start} {victim_from} {victim_end} {victim_to})
vaggressor aggressor 0 pwl(0 {aggressor_from} {start} {aggressor_from} {end} {aggressor_to})
cc victim aggressor {cc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a spare last value keeps the list a vector, since ngspice indexes no scalar
compose starts values {starts} 0
let count = {count}

* the aggressor's corners from a vector, since $& would round each start to six digits
let shape = vector(6)
let shape[0] = 0
let shape[1] = {aggressor_from}
let shape[3] = {aggressor_from}
let shape[5] = {aggressor_to}
let k = 0
while k < count
  let shape[2] = starts[k]
  let shape[4] = starts[k] + {aggressor_ramp}
  alter @vaggressor[pwl] = shape
  tran {step} {stop}
  wrdata ramp$&k v(victim) v(aggressor)
  echo tilk ramp $&k
  destroy all
  let k = k + 1
end
.endc
.end
