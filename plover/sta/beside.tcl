# READ
# The libraries are read in the order given, so a cell of the first links in place of the same
# cell of a later one.
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $design

# CONSTRAINTS
if {$sdc != ""} {
  read_sdc $sdc
} else {
  create_clock -name clk -period $period [get_ports $clock]
}

# ANNOTATION
if {$sdf_in != ""} {
  puts "== plover read_sdf"
  read_sdf $sdf_in
}

# REPORTS
puts "== plover period"
report_clock_min_period
puts "== plover registers"
foreach instance [all_registers -cells] {
  set cell [get_lib_cells -of_objects $instance]
  puts "[get_full_name $instance] [[$cell liberty_library] name] [get_name $cell]"
}
# Clear and preset arcs are disabled by default and would be written with no delay.
if {$sdf_out != ""} {
  set sta_preset_clear_arcs_enabled 1
  write_sdf -no_timestamp -digits 4 $sdf_out
}
puts "== plover done"
