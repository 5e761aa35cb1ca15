* {cell} A input charge over each ramp and over the whole window, tt_025C_1v80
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
cload x 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}

* charges and standing currents
meas tran ramp_up integ i(vin) from={rise_start} to={rise_end}
meas tran ramp_down integ i(vin) from={fall_start} to={fall_end}
meas tran high integ i(vin) from={rise_start} to={fall_start}
meas tran low integ i(vin) from={fall_start} to={stop}
meas tran standing_up avg i(vin) from={settled_high} to={fall_start}
meas tran standing_down avg i(vin) from={settled_low} to={stop}
meas tran output_high find v(x) at={fall_start}
meas tran output_low find v(x) at={stop}

* vin's current counts positive into its own terminal, so a rising pin draws a negative one
let rise = -(ramp_up - standing_up * ({rise_end} - {rise_start})) / 1.8
let fall = (ramp_down - standing_down * ({fall_end} - {fall_start})) / 1.8
let whole_rise = -(high - standing_up * ({fall_start} - {rise_start})) / 1.8
let whole_fall = (low - standing_down * ({stop} - {fall_start})) / 1.8
echo "charge rise_capacitance $&rise"
echo "charge fall_capacitance $&fall"
echo "charge whole_rise $&whole_rise"
echo "charge whole_fall $&whole_fall"
echo "charge standing_high $&standing_up"
echo "charge standing_low $&standing_down"
echo "charge output_high $&output_high"
echo "charge output_low $&output_low"
.endc
.end
