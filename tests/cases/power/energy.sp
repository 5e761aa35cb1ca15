* {cell} A to Y supply energy of the rising then the falling output, tt_025C_1v80
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option reltol=1e-4

vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

vin a 0 pwl({pwl})
xdut {ports} {cell}
cload y 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}

* supply charge of each window; a source's current counts positive into its own terminal
meas tran rise_kapwr integ i(vkapwr) from=0 to={second}
meas tran rise_vpwr integ i(vvpwr) from=0 to={second}
meas tran rise_vpb integ i(vvpb) from=0 to={second}
meas tran fall_kapwr integ i(vkapwr) from={second} to={stop}
meas tran fall_vpwr integ i(vvpwr) from={second} to={stop}
meas tran fall_vpb integ i(vvpb) from={second} to={stop}

* standing currents: the operating point with Y low, then the end of each window
meas tran start_kapwr find i(vkapwr) at=0
meas tran start_vpwr find i(vvpwr) at=0
meas tran start_vpb find i(vvpb) at=0
meas tran risen_kapwr avg i(vkapwr) from={settled_high} to={second}
meas tran risen_vpwr avg i(vvpwr) from={settled_high} to={second}
meas tran risen_vpb avg i(vvpb) from={settled_high} to={second}
meas tran fallen_kapwr avg i(vkapwr) from={settled_low} to={stop}
meas tran fallen_vpwr avg i(vvpwr) from={settled_low} to={stop}
meas tran fallen_vpb avg i(vvpb) from={settled_low} to={stop}

* input crossings of the rising and the falling output, and the settled output
meas tran rise_crossing when v(a)=0.9 fall=1
meas tran fall_crossing when v(a)=0.9 rise=1
meas tran output_high find v(y) at={second}

* the last point, since a find at the stop time can fall just outside the run
let output_low = v(y)[length(v(y)) - 1]

let rise_supply = -1.8 * (rise_kapwr + rise_vpwr + rise_vpb)
let fall_supply = -1.8 * (fall_kapwr + fall_vpwr + fall_vpb)
let leakage_start = -1.8 * (start_kapwr + start_vpwr + start_vpb)
let leakage_risen = -1.8 * (risen_kapwr + risen_vpwr + risen_vpb)
let leakage_fallen = -1.8 * (fallen_kapwr + fallen_vpwr + fallen_vpb)
echo "energy rise_supply $&rise_supply"
echo "energy fall_supply $&fall_supply"
echo "energy leakage_start $&leakage_start"
echo "energy leakage_risen $&leakage_risen"
echo "energy leakage_fallen $&leakage_fallen"
echo "energy rise_crossing $&rise_crossing"
echo "energy fall_crossing $&fall_crossing"
echo "energy output_high $&output_high"
echo "energy output_low $&output_low"
.endc
.end
