# the path design at one corner with one view (STA_VIEW: coupled, sdf, min or max), its longest and shortest path
# written to STA_OUT
set liberty $::env(STA_LIBERTY)
set design $::env(STA_DESIGN)
set view $::env(STA_VIEW)
set out $::env(STA_OUT)

foreach library [lsort [glob $liberty/*.lib]] {
  read_liberty $library
}
read_verilog tests/cases/lpflow_path.v
link_design lpflow_path
read_sdc tests/cases/lpflow_path.sdc

switch $view {
  coupled { read_spef $design/lpflow_path.spef }
  sdf { read_sdf $design/lpflow_path.sdf }
  min { read_spef -pin_cap_included $design/lpflow_path.min.spef }
  max { read_spef -pin_cap_included $design/lpflow_path.max.spef }
  default { error "no view $view" }
}

report_checks -path_delay max -unconstrained -digits 4 > $out/$view.max
report_checks -path_delay min -unconstrained -digits 4 > $out/$view.min
puts "$view: read with the libraries, the netlist and the constraints; longest and shortest path reported"
