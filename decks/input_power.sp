* {pin} internal_power when {when}
{levels}
alterparam load = {load}

* a spare last value keeps the list a vector, since ngspice indexes no scalar
compose slews values {slews} 0
let count = length(slews) - 1
let value = 0
let stop = 0
let step = 0
let edge = 0
let level = 0
let other = 0
let window = 0
let settled = 0
let tries = 0
let peak = 0
let late = 0
let edges = 0
let k = 0
while k < count
  let value = slews[k]
  alterparam slew = $&value
  let step = slews[k] / 50

  * each edge starts from the operating point of its own first state, as a floating node would after a long wait
  let edges = 0
  let edge = 0
  while edge < 2
    let level = edge * {vdd}
    let other = {vdd} - level
    alterparam {input}_from = $&level
    alterparam {input}_to = $&other
    alterparam {input}_back = $&other

    * the mean supply current over the last tenth must fall to a share of its peak, doubling the window at most
    * {tries} times
    let window = {window}
    let settled = 0
    let tries = 0
    while settled = 0 and tries <= {tries}
      let stop = {start} + slews[k] * {ramp} + window
      reset
      tran $&step $&stop 0 $&step
      let total = {total}
      let peak = vecmax(abs(total))
      let late = stop * 0.9
      meas tran lastmean avg total from=$&late to=$&stop
      if abs(lastmean) <= {share} * peak
        let settled = 1
      else
        let window = window * 2
        let tries = tries + 1
        destroy all
      end
    end
    let edges = edges + tries
    if edge = 0
      wrdata {piece}_rise$&k {probes}
    else
      wrdata {piece}_fall$&k {probes}
    end
    destroy all
    let edge = edge + 1
  end
  echo tilk {piece} slew $&k written tries $&edges
  let k = k + 1
end
