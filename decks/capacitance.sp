* {pin} rise_capacitance and fall_capacitance
{levels}
alterparam slew = {slew}
alterparam load = {load}
reset
tran {step} {stop} 0 {step}
wrdata {piece}_capacitance {probes}
echo tilk {piece} capacitance written
destroy all
