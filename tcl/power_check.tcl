# sta takes no script arguments, so the design and the point come from the environment:
# EGRIS_LIBERTY, EGRIS_NETLIST, EGRIS_TOP, EGRIS_INSTANCE, EGRIS_TOGGLE, EGRIS_HELD_LOW, EGRIS_OUTPUT,
# EGRIS_SLEW (ns), EGRIS_LOAD (pF), EGRIS_DENSITY (transitions per ns)

read_liberty $env(EGRIS_LIBERTY)
read_verilog $env(EGRIS_NETLIST)
link_design $env(EGRIS_TOP)

set_load $env(EGRIS_LOAD) [get_ports $env(EGRIS_OUTPUT)]
set_input_transition $env(EGRIS_SLEW) [get_ports $env(EGRIS_TOGGLE)]

# held input
# power ignores the case value (and a 1'b0 tie) and gives the port the default input
# activity at duty 0.5, so the port is also set to no transitions at duty 0
set_case_analysis 0 [get_ports $env(EGRIS_HELD_LOW)]
set_power_activity -input_ports $env(EGRIS_HELD_LOW) -density 0 -duty 0

# toggled input
set_power_activity -input_ports $env(EGRIS_TOGGLE) -density $env(EGRIS_DENSITY) -duty 0.5

report_power -instances [get_cells $env(EGRIS_INSTANCE)] -digits 6
