foreach name {STA_LIBERTY STA_OUT} {
  if {![info exists ::env($name)]} {
    error "$name names no folder"
  }
}
set folder $::env(STA_LIBERTY)
set libraries [lsort [glob -nocomplain $folder/*.lib]]
if {$libraries eq {}} {
  error "no library under $folder, so max_capacitance checks nothing"
}

proc limit {path} {
  set stream [open $path]
  set text [read $stream]
  close $stream
  set values [regexp -all -inline {\mmax_capacitance : ([0-9.eE+-]+);} $text]
  if {[llength $values] != 2} {
    error "$path holds [expr {[llength $values] / 2}] max_capacitance values, the test takes one"
  }
  return [lindex $values 1]
}

foreach path $libraries {
  read_liberty $path
}

# one instance of each written cell, its output on a port of its own
set checks {}
set ports {}
set instances {}
foreach path $libraries {
  set cell [file rootname [file tail $path]]
  set outputs {}
  foreach pin [get_lib_pins -quiet */$cell/*] {
    if {[get_property $pin direction] eq "output"} {
      lappend outputs [get_name $pin]
    }
  }
  if {[llength $outputs] != 1} {
    error "$path: $cell has [llength $outputs] outputs, the test takes one"
  }
  set port out[llength $checks]
  lappend ports $port
  lappend instances "  $cell cell[llength $checks] (.[lindex $outputs 0]($port));"
  lappend checks [list $cell $port [limit $path] cell[llength $checks]/[lindex $outputs 0]]
}

set netlist $::env(STA_OUT)/max_capacitance.v
set stream [open $netlist w]
puts $stream "module max_capacitance ([join $ports {, }]);"
puts $stream "  output [join $ports {, }];"
puts $stream [join $instances \n]
puts $stream endmodule
close $stream
read_verilog $netlist
link_design max_capacitance

# the worst pin's own report, since -violators leaves out a violation of less than about 1 fF
foreach check $checks {
  lassign $check cell port value pin
  foreach {side factor} {below 0.99 above 1.01} {
    set_load [expr {$value * $factor}] [get_ports $port]
    sta::redirect_string_begin
    report_check_types -max_capacitance -verbose
    set report [sta::redirect_string_end]
    if {![regexp "Pin $pin \[\\^v\]" $report]} {
      error "the max_capacitance report names no pin $pin:\n$report"
    }
    if {[regexp {\(VIOLATED\)} $report]} {
      set verdict violated
    } elseif {[regexp {\(MET\)} $report]} {
      set verdict met
    } else {
      error "the max_capacitance report of $pin has no verdict:\n$report"
    }
    puts "$cell $side max_capacitance: $verdict"
  }
  set_load 0 [get_ports $port]
}
