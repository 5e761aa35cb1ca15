  * a load that is not linear in k, so that the last bracket's interpolation alone cannot find the answer
  let total = ground + kfactor * (1 + kfactor / 64) * coupling
  if total < 0
    let total = 0
  end
  alter cg = total
  let stop = 20e-12 + 3e3 * total + 1e-10
  tran 1e-12 $&stop 0 1e-12
  meas tran found trig v(in) val=0.9 rise=1 targ v(victim) val=0.9 rise=1
  let delay = found
  destroy all
