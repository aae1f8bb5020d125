# sta takes no script arguments, so the design comes from the environment:
# EGRIS_LIBERTY, EGRIS_NETLIST (the closed ring), EGRIS_TOP, EGRIS_SDF

read_liberty $env(EGRIS_LIBERTY)
read_verilog $env(EGRIS_NETLIST)
link_design $env(EGRIS_TOP)
read_sdf $env(EGRIS_SDF)
report_annotated_delay
puts "EGRIS end"
