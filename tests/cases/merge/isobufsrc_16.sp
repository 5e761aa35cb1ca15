* {cell} A to X, both edges with SLEEP low, netlist {netlist}, tt_025C_1v80
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option reltol=1e-4

vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vsleep sleep 0 0

vin a 0 pwl(0 0 0.1n 0 0.3n 1.8 2.1n 1.8 2.3n 0)
xdut {ports} {cell}
cload x 0 50f

.control
set num_threads=1
tran 0.5p 4n 0 0.5p
meas tran rise_delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
meas tran fall_delay trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
meas tran rise_transition trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
meas tran fall_transition trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
meas tran supply_charge integ i(vvpwr) from=0 to=4n
meas tran body_charge integ i(vvpb) from=0 to=4n
meas tran input_charge integ i(vin) from=0 to=2n
let points = length(time)
echo tilk value rise_delay $&rise_delay
echo tilk value fall_delay $&fall_delay
echo tilk value rise_transition $&rise_transition
echo tilk value fall_transition $&fall_transition
echo tilk value supply_charge $&supply_charge
echo tilk value body_charge $&body_charge
echo tilk value input_charge $&input_charge
echo tilk value points $&points
.endc
.end
