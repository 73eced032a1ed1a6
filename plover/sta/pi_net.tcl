# READ
puts "== plover read"
read_liberty $liberty
read_verilog $netlist
link_design $design
read_spef $parasitics

# CONSTRAINTS
# In clock mode the input is the flop's clock; in data mode it is a data input, launched with
# no delay from a virtual clock, so the path runs through a combinational arc of the cell.
if {$mode == "clock"} {
  create_clock -name clk -period $period [get_ports $clock]
  set_input_transition $clock_slew [get_ports $clock]
  set_propagated_clock [all_clocks]
} else {
  create_clock -name clk -period $period
  set_input_delay 0 -clock clk [get_ports $clock]
  set_input_transition $clock_slew [get_ports $clock]
  if {$enable != ""} {
    set_case_analysis 1 [get_ports $enable]
  }
}
set_output_delay 0 -clock clk [get_ports $port]
set_delay_calculator $calculator

# REPORTS
puts "== plover net"
report_net -digits $digits $port
foreach edge {rise fall} {
  puts "== plover $edge"
  report_checks -${edge}_to [get_ports $port] -path_delay max -fields {slew cap} -digits $digits
}
puts "== plover done"
