# OpenSTA flags a load just above each output's max_capacitance and none just below it
set corner tt_025C_1v80
set cells {
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 y
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 x
}

proc limit {path} {
  set stream [open $path]
  set text [read $stream]
  close $stream
  if {![regexp {max_capacitance : ([0-9.eE+-]+);} $text -> value]} {
    error "$path has no max_capacitance"
  }
  return $value
}

foreach {cell port} $cells {
  read_liberty build/liberty/$corner/$cell.lib
}
read_verilog tests/cases/max_capacitance.v
link_design max_capacitance

foreach {cell port} $cells {
  set value [limit build/liberty/$corner/$cell.lib]
  foreach {side factor} {below 0.99 above 1.01} {
    set_load [expr {$value * $factor}] [get_ports $port]
    sta::redirect_string_begin
    report_check_types -max_capacitance -violators
    set report [sta::redirect_string_end]
    set verdict [expr {[string match *VIOLATED* $report] ? "violated" : "met"}]
    puts "$cell $side max_capacitance: $verdict"
  }
  set_load 0 [get_ports $port]
}
