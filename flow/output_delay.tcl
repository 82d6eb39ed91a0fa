# latest arrival at each output of the routed controller at the slow corner, from the clock edge or
# input edge that launches it; every input is taken at time zero so the figure is the path delay alone

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_verilog $::env(RESULTS)/6_final.v
link_design ctrl
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_input_delay 0 -clock clk [get_ports {rst_n force_range frange}]

foreach port {ph rsel hold restore evt evt_range ovr} {
  set ends [find_timing_paths -to [get_ports $port] -path_delay max -unconstrained]
  if { [llength $ends] == 0 } {
    error "no path to $port"
  }
  set arrival [[[lindex $ends 0] path] arrival]
  puts "output $port [format %.3f [sta::time_sta_ui $arrival]]"
}
