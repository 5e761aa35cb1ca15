* {cell} victim {related_pin} to {pin}, {edge} output, x = {x}, input transition {slew} s, aggressor at {share} of the victim's transition, {corner}
{models}
.include "{netlist}"
.temp {temp}
.option reltol=1e-4

{supplies}
{inputs}
xdut {ports} {cell}
cg {output} 0 {cg}
cc {output} aggressor {cc}
vaggressor aggressor 0 pwl(0 0 1 0)

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
let vdd = {vdd}
let ground = {cg}
let coupling = {cc}
let half = {half}
let level = {level}
let margin = {margin}
let startlevel = {start_level}
let settledlevel = {settled_level}
let lower = {lower}
let upper = {upper}
let inlevel = {input_level}
let share = {share}
let guard = {guard}
let start = {start}
compose inrel values {input_times}
compose inmask values {input_mask}
let shape = vector(6)
let shape[0] = 0
let tin = 0
let t50 = 0
let t0 = 0
let tlow = 0
let thigh = 0
let tsettle = 0
let transition = 0
let ramp = 0
let range = 0
let span = 0
let stop = 0
let step = 0
let tail = {tail}
let settled = 0
let tries = 0
let pass = 0
let earliest = 0
let offset = 0
let delay = 0
let first = 0
let last = 0
let count = 0
let excursion = 0
let more = 0
let failed = 0
let coupled = 0

* uncoupled run, the aggressor quiet; run again with the input later when the earliest aggressor would start before
* the guard
let inpwl = inrel + start * inmask
alter @vin_{related}[pwl] = inpwl
while pass < 2
  let settled = 0
  let tries = 0
  while settled = 0 and tries <= {tries}
    let stop = start + {input_ramp} + tail
    let step = {first_step}
    tran $&step $&stop 0 $&step
    let w = {seen}
    if w[length(w) - 1] >= settledlevel
      let settled = 1
    else
      let tail = tail * 2
      let tries = tries + 1
      destroy all
    end
  end
  if settled = 0
    echo tilk unsettled uncoupled
    let pass = 3
    let failed = 1
  else
    meas tran found when v({related})=inlevel {input_edge}=1
    let tin = found
    meas tran found when w=half rise=1
    let t50 = found
    meas tran found when w=startlevel rise=1
    let t0 = found
    meas tran found when w=lower rise=1
    let tlow = found
    meas tran found when w=upper rise=1
    let thigh = found
    meas tran found when w=settledlevel rise=1
    let tsettle = found
    let transition = thigh - tlow
    let ramp = share * transition * vdd / (upper - lower)
    let range = transition * vdd / (upper - lower) + ramp
    let span = tsettle - tin
    let earliest = t50 - range - ramp / 2
    if earliest < guard and pass = 0
      let start = start + guard - earliest
      let inpwl = inrel + start * inmask
      alter @vin_{related}[pwl] = inpwl
      let pass = 1
      destroy all
    else
      wrdata uncoupled v({related}) v({output}) v(aggressor)
      echo tilk uncoupled
      print start stop tin t50 t0 tlow thigh tsettle
      let pass = 3
      destroy all
    end
  end
end

* the coupled runs resolve the victim's transition and the aggressor's ramp
let step = transition / 40
if ramp < transition
  let step = ramp / 40
end

{setup}
{hold}

* the bisections, the aggressor removed
alter cc = 0
if failed = 0 and found_setup = 1
  let coupled = extreme_setup
{bisection_setup}
end
if failed = 0 and found_hold = 1
  let coupled = extreme_hold
{bisection_hold}
end
echo tilk victim end
.endc
.end
