* {cell} supply current after A switches to {level} V, tt_025C_1v80
.lib "{models}" tt
.include "{netlist}"
.temp 25
* the low gmin of the leakage decks, since the default 1e-12 S across every junction passes more current than the
* devices leak, and gear integration, since the trapezoidal rule at this step rings after the input edge for the
* whole run
.option reltol=1e-4 gmin=1e-15 method=gear

vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

vin a 0 pwl({pwl})
xdut {ports} {cell}

.control
set num_threads=1
tran {step} {stop} 0 {step}

* mean supply current over the late stretch and over each half of it
meas tran whole_kapwr avg i(vkapwr) from={from} to={stop}
meas tran whole_vpwr avg i(vvpwr) from={from} to={stop}
meas tran whole_vpb avg i(vvpb) from={from} to={stop}
meas tran first_kapwr avg i(vkapwr) from={from} to={half}
meas tran first_vpwr avg i(vvpwr) from={from} to={half}
meas tran first_vpb avg i(vvpb) from={from} to={half}
meas tran second_kapwr avg i(vkapwr) from={half} to={stop}
meas tran second_vpwr avg i(vvpwr) from={half} to={stop}
meas tran second_vpb avg i(vvpb) from={half} to={stop}

* the input at the operating point and the last point of both nodes
let input_start = v(a)[0]
let input_end = v(a)[length(v(a)) - 1]
let output = v(y)[length(v(y)) - 1]

let whole = -1.8 * (whole_kapwr + whole_vpwr + whole_vpb)
let first = -1.8 * (first_kapwr + first_vpwr + first_vpb)
let second = -1.8 * (second_kapwr + second_vpwr + second_vpb)
echo "leakage whole $&whole"
echo "leakage first $&first"
echo "leakage second $&second"
echo "leakage input_start $&input_start"
echo "leakage input_end $&input_end"
echo "leakage output $&output"
.endc
.end
