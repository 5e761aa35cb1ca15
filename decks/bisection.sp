* bisection of the grounded load Cg + k Cc against the coupled delay: the zero-load end first, then the high end,
* doubled at most {doublings} times until its delay reaches the coupled one, then the halvings that the bracket needs;
* every line that it echoes carries its label, so that a deck may hold several
echo tilk coupled {label}
print coupled
compose halvings values {halvings}
let low = {low}
let high = {high}
let kfactor = low
let doublings = 0
let left = 0
let phase = 0
let runs = 0
while phase < 3
{grounded}
  echo tilk bisection {label} run $&runs
  print kfactor delay
  let runs = runs + 1

  if phase = 0
    * a coupled delay at or below the zero-load delay pins k at the low end
    if delay >= coupled
      let phase = 3
    else
      let phase = 1
      let kfactor = high
    end
  else
    if phase = 1
      if delay >= coupled
        let phase = 2
        let left = halvings[doublings]
      else
        if doublings < {doublings}
          let doublings = doublings + 1
          let high = high * 2
          let kfactor = high
        else
          let phase = 3
        end
      end
    else
      if delay < coupled
        let low = kfactor
      else
        let high = kfactor
      end
      let left = left - 1
    end
    if phase = 2
      if left > 0
        let kfactor = (low + high) / 2
      else
        let phase = 3
      end
    end
  end
end
echo tilk bisection {label} end
