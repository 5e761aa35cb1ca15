* Miller ramp bench: {victim} victim ramp of {victim_ramp} s, {aggressor} aggressor ramp of {aggressor_ramp} s, {count} offsets
.param start={start}
vvictim victim 0 pwl(0 {victim_from} {victim_start} {victim_from} {victim_end} {victim_to})
vaggressor aggressor 0 pwl(0 {aggressor_from} 'start' {aggressor_from} 'start+{aggressor_ramp}' {aggressor_to})
cc victim aggressor {cc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a spare last value keeps the list a vector, since ngspice indexes no scalar
compose starts values {starts} 0
let count = {count}
let k = 0
while k < count
  let value = starts[k]
  alterparam start = $&value
  reset
  tran {step} {stop}
  wrdata ramp$&k v(victim) v(aggressor)
  echo tilk ramp $&k
  destroy all
  let k = k + 1
end
.endc
.end
