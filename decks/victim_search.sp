* {label} search: the aggressor from {aggressor_from} V to {aggressor_to} V, the delay to the {crossing} crossing,
* {coarse} offsets over the range and {golden} golden-section runs between the neighbours of the coarse extreme
let found_{label} = 0
let extreme_{label} = 0
if failed = 0
  let shape[1] = {aggressor_from}
  let shape[3] = {aggressor_from}
  let shape[5] = {aggressor_to}
  let sign = {sign}
  let coarse = vector({coarse})
  let index = 0
  let phase = 0
  let runs = 0
  let best = 0
  let golden = 0
  let side = 0
  let low = 0
  let high = 0
  let left = 0
  let right = 0
  let atleft = 0
  let atright = 0
  let cstop = t50 + range + ramp + 3 * span
  let offset = -range
  while phase < 3
    * coupled run at the offset, its stop doubled until the victim has settled
    let shape[2] = t50 + offset - ramp / 2
    let shape[4] = t50 + offset + ramp / 2
    alter @vaggressor[pwl] = shape
    let stop = cstop
    let settled = 0
    let tries = 0
    while settled = 0 and tries <= {tries}
      tran $&step $&stop 0 $&step
      let w = {seen}
      if w[length(w) - 1] >= settledlevel
        let settled = 1
      else
        let stop = stop * 2
        let tries = tries + 1
        destroy all
      end
    end
    if settled = 0
      echo tilk unsettled {label} run $&runs
      let failed = 1
      let phase = 3
    else
      * the first crossing, then each crossing after a return below level - margin
      meas tran found when v({related})=inlevel {input_edge}=1
      let tin = found
      meas tran found when w=level rise=1
      let first = found
      let last = first
      let count = 1
      let more = 1
      while more = 1 and count < 50
        let after = w * (time gt last) + vdd * (time le last)
        if vecmin(after) < level - margin
          meas tran found when w=level-margin fall=1 td=$&last
          meas tran found when w=level rise=1 td=$&found
          let last = found
          let count = count + 1
        else
          let more = 0
        end
      end
      let after = w * (time gt first) + vdd * (time le first)
      let excursion = level - vecmin(after)
      if excursion < 0
        let excursion = 0
      end
      let delay = {crossing} - tin
      wrdata {label}_run$&runs v({related}) v({output}) v(aggressor)
      echo tilk search {label} run $&runs
      print offset delay tin first last count excursion
      destroy all
      if runs = 0 or sign * delay > sign * extreme_{label}
        let extreme_{label} = delay
      end
      let runs = runs + 1

      if phase = 0
        let coarse[index] = delay
        let index = index + 1
        if index < {coarse}
          let offset = -range + 2 * range * index / ({coarse} - 1)
        else
          let best = 0
          let index = 1
          while index < {coarse}
            if sign * coarse[index] > sign * coarse[best]
              let best = index
            end
            let index = index + 1
          end
          if best = 0 or best = {coarse} - 1
            * the extreme lies at an end of the range: a miss
            let phase = 3
          else
            let low = -range + 2 * range * (best - 1) / ({coarse} - 1)
            let high = -range + 2 * range * (best + 1) / ({coarse} - 1)
            let left = high - {ratio} * (high - low)
            let right = low + {ratio} * (high - low)
            let offset = left
            let side = 0
            let phase = 1
          end
        end
      else
        let golden = golden + 1
        if side = 0
          let atleft = delay
        else
          let atright = delay
        end
        if golden = 1
          let offset = right
          let side = 1
        else
          if golden < {golden}
            if sign * atright > sign * atleft
              let low = left
              let left = right
              let atleft = atright
              let right = low + {ratio} * (high - low)
              let offset = right
              let side = 1
            else
              let high = right
              let right = left
              let atright = atleft
              let left = high - {ratio} * (high - low)
              let offset = left
              let side = 0
            end
          else
            let found_{label} = 1
            let phase = 3
          end
        end
      end
    end
  end
  echo tilk search {label} end
end
