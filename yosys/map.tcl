# inputs
proc input {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
    return $::env($name)
}
proc existing {name kind} {
    set path [input $name]
    if {![file $kind $path]} {
        error "map.tcl: $name is $path, which is no $kind"
    }
    return $path
}
set liberty [existing MAP_LIBERTY isdirectory]
set merged [existing MAP_MERGED isfile]
set verilog [existing MAP_VERILOG isdirectory]
set design [existing MAP_DESIGN isfile]
set top [input MAP_TOP]
set out [input MAP_OUT]
file mkdir $out
set libraries [lsort [glob -nocomplain -directory $liberty *.lib]]
set models [lsort [glob -nocomplain -directory $verilog *.v]]
if {[llength $libraries] == 0} { error "map.tcl: no library in $liberty" }
if {[llength $models] == 0} { error "map.tcl: no Verilog model in $verilog" }

# runs must share no merged SCL files
yosys libcache -scl -disable

# mapping
foreach library $libraries {
    yosys read_liberty -lib $library
}
yosys read_verilog $design
yosys synth -top $top -flatten -noabc

# ABC's default script runs scorr and dretime, which warn that the network is combinational, so the sequential steps
# are left out here
yosys abc -liberty $merged -script "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"
yosys opt_clean
yosys hierarchy -check -top $top

# lpflow cells only
yosys select -assert-min 1 $top/t:*
yosys select -assert-none $top/t:* $top/t:sky130_fd_sc_hd__lpflow_* %d
yosys tee -q -o $out/$top.stat stat
yosys write_verilog -noattr $out/$top.mapped.v

# gold: the RTL
yosys design -reset
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys rename $top gold
yosys design -stash gold

# read_verilog stops on the polarity paths (+=>) of the models' specify blocks unless given -specify, which warns on
# every real delay, so each model is read from a copy without its specify block
file mkdir $out/models
foreach model $models {
    set handle [open $model]
    set text [read $handle]
    close $handle
    regsub -all {\n[ \t]*specify\n.*?\n[ \t]*endspecify\n} $text "\n" text
    set copy $out/models/[file tail $model]
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    yosys read_verilog $copy
}

# gate: the netlist on the models, none left as a box
yosys read_verilog $out/$top.mapped.v
yosys hierarchy -check -top $top
yosys flatten
yosys select -assert-none $top/t:sky130_fd_sc_hd__lpflow_*
yosys rename $top gate
yosys design -stash gate

# equivalence
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -set-def-inputs -enable_undef -show-ports miter
