  * load Cg + k Cc, never below zero, the stop stretched with the load
  let total = ground + kfactor * coupling
  if total < 0
    let total = 0
  end
  alter cg = total
  let stop = t50 + 4 * span * (1 + total / (ground + coupling))
  tran $&step $&stop 0 $&step
  let w = {seen}
  meas tran found when v({related})=inlevel {input_edge}=1
  let tin = found
  meas tran found when w=level rise=1
  let delay = found - tin
  destroy all
