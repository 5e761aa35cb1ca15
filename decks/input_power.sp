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
let most = 0
let half = 0
let late = 0
let reached = 0
let k = 0
while k < count
  let value = slews[k]
  alterparam slew = $&value
  let step = slews[k] / 50

  * each edge starts from the operating point of its own first state, as a floating node would after a long wait
  let edge = 0
  while edge < 2
    let level = edge * {vdd}
    let other = {vdd} - level
    alterparam {input}_from = $&level
    alterparam {input}_to = $&other
    alterparam {input}_back = $&other

    * a floating node inside the cell can take milliseconds to return after the edge, so the run lasts until the
    * supplies' charge over the third quarter and over the fourth differ by a share of the edge's own charge (the
    * first half less the second, which takes the standing current off), doubling the window at most {tries} times;
    * reset restores the deck's options, so the tighter ones follow each reset
    let window = {window}
    let settled = 0
    let tries = 0
    while settled = 0 and tries <= {tries}
      let stop = {start} + slews[k] * {ramp} + window
      * ngspice abandons a run whose largest step passes about 100 us at the 10 ps edge, so the step stops growing
      * with the window at 50 us
      let most = window / 1000
      if most > 5e-5
        let most = 5e-5
      end
      let reached = 0
      reset
      option {options}
      tran $&step $&stop 0 $&most

      * a run that ngspice abandoned ends the edge unsettled, since its quarters would hold nothing
      let reached = time[length(time) - 1]
      if reached < stop * 0.999999
        let tries = {tries} + 1
      else
        let total = {total}
        let half = stop / 2
        let late = stop * 0.75
        meas tran early integ total from=0 to=$&half
        meas tran third integ total from=$&half to=$&late
        meas tran fourth integ total from=$&late to=$&stop
        if abs(third - fourth) <= {share} * abs(early - third - fourth)
          let settled = 1
        else
          let window = window * 2
          let tries = tries + 1
          destroy all
        end
      end
    end
    if settled > 0
      if edge = 0
        wrdata {piece}_rise$&k {probes}
      else
        wrdata {piece}_fall$&k {probes}
      end
    end
    echo tilk {piece} slew $&k edge $&edge settled $&settled stop $&stop reached $&reached tries $&tries
    destroy all
    let edge = edge + 1
  end
  let k = k + 1
end
