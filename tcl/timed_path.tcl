# sta takes no script arguments, so the design and the point come from the environment:
# EGRIS_LIBERTY (files), EGRIS_NETLIST, EGRIS_TOP, EGRIS_SLEW (ns), EGRIS_LOAD (pF)

foreach library $env(EGRIS_LIBERTY) {
  read_liberty $library
}
read_verilog $env(EGRIS_NETLIST)
link_design $env(EGRIS_TOP)

set_input_transition $env(EGRIS_SLEW) [get_ports in]
set_load $env(EGRIS_LOAD) [get_ports out]

# every library cell of each instance's name, since OpenSTA links an instance to the first library
# that holds its cell and times it with the last one read
foreach instance [get_cells *] {
  set found {}
  foreach cell [get_lib_cells */[get_property $instance ref_name]] {
    lappend found [get_full_name $cell]
  }
  puts "EGRIS cell [get_full_name $instance] [join $found]"
}

foreach edge {rise fall} {
  puts "EGRIS report $edge"
  report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -format full \
    -fields {slew cap input_pins} -digits 5
}
puts "EGRIS end"
