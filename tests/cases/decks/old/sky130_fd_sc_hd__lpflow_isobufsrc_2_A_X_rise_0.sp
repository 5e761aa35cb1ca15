* sky130_fd_sc_hd__lpflow_isobufsrc_2 A to X cell_rise tt_025C_1v80
.lib "{models}" tt
.include "sky130_fd_sc_hd__lpflow_isobufsrc_2.spice"
.temp 25
.param slew=5.31329e-11 load=2.28807e-15
.option reltol=1e-4

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
vside_sleep sleep 0 0
vin a 0 pwl(0 0 2e-11 0 '2e-11+slew*0.833333313' 0.9 '2e-11+slew*1.666666667' 1.8)
xdut a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_isobufsrc_2
vload x x_load 0
cload x_load 0 'load'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a spare last value keeps each list a vector, since ngspice indexes no scalar
compose slews values 5.31329e-11 0
compose loads values 2.28807e-15 0
compose tailguesses values 0e0 0
compose transitionguesses values 0e0 0
let count = length(slews) - 1
let width = 1
let tails = vector(width + 1) * 0
let needs = vector(width + 1) * 0
let transitions = vector(width + 1) * 0
let tail = 2e-11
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
let k = 0
while k < count
  let value = slews[k]
  alterparam slew = $&value
  let value = loads[k]
  alterparam load = $&value
  let column = k - floor(k / width) * width
  let ramp = slews[k] * 1.666666667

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
  if tail < 2e-11
    let tail = 2e-11
  end

  * the supply check looks at the last tenth of the run, which must begin after the input ramp
  if tail < (2e-11 + ramp) / 9
    let tail = (2e-11 + ramp) / 9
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
  * share of its peak, doubling the tail at most 10 times
  let settled = 0
  let tries = 0
  while settled = 0 and tries <= 10
    let stop = 2e-11 + ramp + tail
    if estimate > 0
      let step = estimate / 20
    else
      let step = tail / 150
    end
    reset
    tran $&step $&stop 0 $&step
    let last = v(x)[length(v(x)) - 1]
    let total = i(vvpb) + i(vvpwr)
    let peak = vecmax(abs(total))
    let late = stop * 0.9
    meas tran lastmean avg total from=$&late to=$&stop
    if last > 1.782 and abs(lastmean) <= 5e-3 * peak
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
    meas tran settle when v(x)=1.764 cross=last
    meas tran lower when v(x)=0.36000000000000004 cross=last
    meas tran upper when v(x)=1.4400000000000002 cross=last
    let tail = (settle - 2e-11 - ramp) * 1.5
    if tail < 2e-11
      let tail = 2e-11
    end
    let tails[column] = tail
    let transitions[column] = abs(upper - lower)
    wrdata point$&k v(a) v(x) i(vload) i(vin) i(vvpb) i(vvpwr)
  end
  echo tilk point $&k settled $&settled stop $&stop tries $&tries
  destroy all
  let k = k + 1
end
.endc
.end
