# sta takes no script arguments, so the design and the point come from the environment:
# EGRIS_LIBERTY, EGRIS_NETLIST (the cut copy of the ring), EGRIS_TOP, EGRIS_HELD_ARCS (instance, from pin and
# to pin of each), EGRIS_FEEDBACK, EGRIS_LOOP (ports), EGRIS_LOOP_DRIVER (instance/pin), EGRIS_LOAD_RISE and
# EGRIS_LOAD_FALL (pF), EGRIS_SLEW_RISE and EGRIS_SLEW_FALL (ps), EGRIS_DIGITS, EGRIS_SDF

read_liberty $env(EGRIS_LIBERTY)
read_verilog $env(EGRIS_NETLIST)
link_design $env(EGRIS_TOP)

# Icarus takes SDF values in the models' time unit and ignores the file's TIMESCALE, so the file is
# written in ps, and the slews below are given and reported in ps too
set_cmd_units -time ps

# arcs that cannot move their output while the ring runs must not set the slews after them
foreach {instance from to} $env(EGRIS_HELD_ARCS) {
  set_disable_timing -from $from -to $to [get_cells $instance]
}

# the cut: the loop port carries the enable gate's own pin load, and the feedback port the loop's slew
set_load -rise -pin_load $env(EGRIS_LOAD_RISE) [get_ports $env(EGRIS_LOOP)]
set_load -fall -pin_load $env(EGRIS_LOAD_FALL) [get_ports $env(EGRIS_LOOP)]
set_input_transition -rise $env(EGRIS_SLEW_RISE) [get_ports $env(EGRIS_FEEDBACK)]
set_input_transition -fall $env(EGRIS_SLEW_FALL) [get_ports $env(EGRIS_FEEDBACK)]

write_sdf -include_typ -no_timestamp -digits $env(EGRIS_DIGITS) $env(EGRIS_SDF)

set driver [get_pins $env(EGRIS_LOOP_DRIVER)]
puts "EGRIS slew [get_property $driver slew_max_rise] [get_property $driver slew_max_fall]\
 [get_property $driver slew_min_rise] [get_property $driver slew_min_fall]"
puts "EGRIS end"
