* {related_pin} to {pin} {edge}, side state {state}, {points} points
{levels}
* a spare last value keeps each list a vector, since ngspice indexes no scalar
compose slews values {slews} 0
compose loads values {loads} 0
compose tailguesses values {tailguesses} 0
compose transitionguesses values {transitionguesses} 0
let count = length(slews) - 1
let width = {width}
let tails = vector(width + 1) * 0
let needs = vector(width + 1) * 0
let transitions = vector(width + 1) * 0
let tail = {tail}
let estimate = 0
let ramp = 0
let column = 0
let value = 0
let stop = 0
let step = 0
let last = 0
let settled = 0
let tries = 0
let peak = 0
let late = 0
let swing = 0
let moved = 0
let input = -1
let sense = 0
let k = 0
while k < count
  let value = slews[k]
  alterparam slew = $&value
  let value = loads[k]
  alterparam load = $&value
  let column = k - floor(k / width) * width
  let ramp = slews[k] * {ramp}

  * first tail: given, else the one that settled a row up, else the output's settling at the previous load scaled
  if tailguesses[k] > 0
    let tail = tailguesses[k]
  else
    if needs[column] > 0
      let tail = needs[column]
    else
      if column > 0
        let tail = tails[column - 1] * loads[k] / loads[k - 1]
      end
    end
  end

  * an unsettled neighbour leaves no tail, and a zero tail stops tran with an invalid step
  if tail < {tail}
    let tail = {tail}
  end

  * the supply check looks at the last tenth of the run, which must begin after the input ramp
  if tail < ({start} + ramp) / 9
    let tail = ({start} + ramp) / 9
  end

  * expected output transition: given, else the same load a row up, else the previous load, else a third of the tail
  let estimate = 0
  if transitionguesses[k] > 0
    let estimate = transitionguesses[k]
  else
    if transitions[column] > 0
      let estimate = transitions[column]
    else
      if column > 0
        let estimate = transitions[column - 1]
      end
    end
  end

  * stop where the output has settled and the mean supply current over the last tenth of the run has fallen to a
  * share of its peak, doubling the tail at most {tries} times
  let settled = 0
  let tries = 0
  while settled = 0 and tries <= {tries}
    let stop = {start} + ramp + tail
    if estimate > 0
      let step = estimate / 20
    else
      let step = tail / 150
    end
    reset
    tran $&step $&stop 0 $&step

    * the inputs that switched, for the guard: number, index in the deck's order and direction
{moved}
    let last = v({output})[length(v({output})) - 1]
    let total = {total}
    let peak = vecmax(abs(total))
    let late = stop * 0.9
    meas tran lastmean avg total from=$&late to=$&stop
    if {settled} and abs(lastmean) <= {share} * peak
      let settled = 1
    else
      let tail = tail * 2
      let tries = tries + 1
      destroy all
    end
  end

  * the next row starts from the tail that settled here; along a row the next tail follows the output's settling
  * scaled by the load, because a source's current rings from step to step, so the time at which the supplies
  * settled cannot be read from it, and a settled tail scaled by the load grows along the row
  if settled > 0
    let needs[column] = tail
    meas tran settle when v({output})={near} cross=last
    meas tran lower when v({output})={lower} cross=last
    meas tran upper when v({output})={upper} cross=last
    let tail = (settle - {start} - ramp) * 1.5
    if tail < {tail}
      let tail = {tail}
    end
    let tails[column] = tail
    let transitions[column] = abs(upper - lower)
    wrdata {piece}_point$&k {probes}
  end
  echo tilk {piece} point $&k moved $&moved input $&input sense $&sense settled $&settled stop $&stop tries $&tries
  destroy all
  let k = k + 1
end
