* {cell} A input capacitance by ac analysis, tt_025C_1v80
.lib "{models}" tt
.include "{netlist}"
.temp 25

vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

vin a 0 dc 0 ac 1
xdut {ports} {cell}
cload y 0 0.5f

.control
set num_threads=1
foreach volts {biases}
  alter vin dc = $volts
  ac oct 1 500k 2meg
  let capacitance = imag(-i(vin)) / (2 * pi * frequency)
  echo "bias $volts $&capacitance"
* so that a failed ac prints no values rather than the last bias's
  destroy all
end
.endc
.end
