* {cell} {related_pin} to {pin} {edge} {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.param slew={slew0} load={load0}
.option reltol=1e-4

{supplies}
{sides}
vin {input} 0 pwl({pwl})
xdut {ports} {cell}
vload {output} {output}_load 0
cload {output}_load 0 'load'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose slews values {slews}
compose loads values {loads}
let count = length(slews)
let width = {width}
let tails = vector(width) * 0
let tail = {tail}
let ramp = 0
let column = 0
let value = 0
let stop = 0
let step = 0
let last = 0
let settled = 0
let tries = 0
let k = 0
while k < count
  let value = slews[k]
  alterparam slew = $&value
  let value = loads[k]
  alterparam load = $&value
  let column = k - floor(k / width) * width
  let ramp = slews[k] * {ramp}
  if tails[column] > 0
    let tail = tails[column]
  else
    if column > 0
      let tail = tails[column - 1] * loads[k] / loads[k - 1]
    end
  end

  * stop where the output has settled, doubling the tail at most {tries} times
  let settled = 0
  let tries = 0
  while settled = 0 and tries < {tries}
    let stop = {start} + ramp + tail
    let step = slews[k]
    if tail < 3 * step
      let step = tail / 3
    end
    let step = step / 50
    reset
    tran $&step $&stop 0 $&step
    let last = v({output})[length(v({output})) - 1]
    if {settled}
      let settled = 1
    else
      let tail = tail * 2
      let tries = tries + 1
    end
  end

  if settled > 0
    meas tran settle when v({output})={near} cross=last
    let tail = (settle - {start} - ramp) * 1.5
    if tail < {tail}
      let tail = {tail}
    end
    let tails[column] = tail
    wrdata point$&k {probes}
  end
  echo tilk point $&k settled $&settled stop $&stop
  destroy all
  let k = k + 1
end
.endc
.end
