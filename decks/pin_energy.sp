* {cell} {pin} pin energy when {when} {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
* gear, since trapezoidal integration leaves the well currents ringing at a few nA through the slow tail; gmin as
* the library's leakage is measured
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 gmin=1e-15

{supplies}
{sides}
vpin {input} 0 pwl({rise})
xdut {ports} {cell}
cout {output} 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* pin low: standing power, then the rise
op
let power = -({power})
echo pin_energy standing low $&power
destroy all
tran {step} {stop} 0 {most}
wrdata {wave}_rise {probes}
destroy all

* pin high: standing power, then the fall
alter @vpin[pwl] = [ {fall} ]
op
let power = -({power})
echo pin_energy standing high $&power
destroy all
tran {step} {stop} 0 {most}
wrdata {wave}_fall {probes}
echo pin_energy done
.endc
.end
