# sta takes no script arguments, so the design and the point come from the environment:
# EGRIS_LIBERTY, EGRIS_NETLIST, EGRIS_TOP, EGRIS_FROM, EGRIS_TO, EGRIS_SLEW (ns), EGRIS_LOAD (pF)

read_liberty $env(EGRIS_LIBERTY)
read_verilog $env(EGRIS_NETLIST)
link_design $env(EGRIS_TOP)

set_input_transition $env(EGRIS_SLEW) [all_inputs]
set_load $env(EGRIS_LOAD) [all_outputs]

report_dcalc -from [get_pins $env(EGRIS_FROM)] -to [get_pins $env(EGRIS_TO)] -digits 6
