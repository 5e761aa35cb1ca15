* {cell} {stage} {corner}
{models}
.include "{netlist}"
.temp {temp}
.param slew={slew0} load={load0} second=1 {levels}
.option reltol=1e-4

{supplies}
* each input ramps from its _from level to _to at START, and on to _back at START + second
{inputs}
xdut {ports} {cell}
vload {output} {output}_load 0
cload {output}_load 0 'load'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
