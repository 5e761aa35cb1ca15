* {cell} {pin} rise_capacitance and fall_capacitance {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option reltol=1e-4

{supplies}
{sides}
vin {input} 0 pwl({edges})
xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata capacitance {probes}
echo tilk capacitance written
.endc
.end
