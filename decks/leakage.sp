* {cell} leakage_power {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
* the default gmin of 1e-12 S across every junction passes more current at tt than the devices leak
.option reltol=1e-4 gmin=1e-15

{supplies}
{inputs}
xdut {ports} {cell}

.control
set num_threads=1
set numdgt=12
let power = 0
{states}
.endc
.end
