* second simulation of a victim: {cell} loaded by {load} F to ground, no aggressor
{models}
.include "{netlist}"
.temp {temp}
.option reltol=1e-4

{supplies}
{input}
xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
set numdgt=15
tran {step} {stop} 0 {step}
meas tran tin when v({related})={input_level} {input_edge}=1
meas tran tout when v({output})={level} {output_edge}=1
let delay = tout - tin
echo tilk grounded
print delay
.endc
.end
