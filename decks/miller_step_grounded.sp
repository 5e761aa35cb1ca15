  * load Cg + k Cc, never below zero
  let total = ground + kfactor * coupling
  if total < 0
    let total = 0
  end
  alter cg = total
  let stop = {end} + {settle} * {r} * total + {tail}
  tran {step} $&stop 0 {step}
  meas tran found trig v(in) val={input_level} {input_edge}=1 targ v(victim) val={output_level} {output_edge}=1
  let delay = found
  destroy all
