* {cell} output with its power off, tt_025C_1v80
{models}
.include "{netlist}"
.temp 25

* the power and its well off, the ground on
vvpwr vpwr 0 0
vvpb vpb 0 0
vvgnd vgnd 0 0
vvnb vnb 0 0
{inputs}

* 100 kOhm to the rail opposite the level that the function gives
rpull x pull 100k
vpull pull 0 {pull}
xdut {ports} {cell}

.control
set num_threads=1
op
let output = v(x)
echo "held output $&output"
.endc
.end
