# the chains of make check-paths; egris.timedpath writes both the Verilog netlist for OpenSTA and the
# ngspice deck of each chain from this file. A stage names its cell, the input on the path and the level
# of every other input. Each net is loaded by the next stage's input alone, and the last by `load` (pF).

# every cell of the CI corners' merged libraries but the level shifter, and mux2_4 on each input
[[path]]
name = "chain"
at = "corner"
load = 0.01

[[path.stage]]
name = "isobufsrc_1"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
pin = "A"
held = { SLEEP = 0 }

[[path.stage]]
name = "isobufsrc_8"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
pin = "A"
held = { SLEEP = 0 }

[[path.stage]]
name = "inputiso1p"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
held = { SLEEP = 0 }

[[path.stage]]
name = "inputiso0n"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
held = { SLEEP_B = 1 }

[[path.stage]]
name = "mux_a0"
cell = "sky130_fd_sc_hd__mux2_4"
pin = "A0"
held = { S = 0, A1 = 0 }

[[path.stage]]
name = "mux_a1"
cell = "sky130_fd_sc_hd__mux2_4"
pin = "A1"
held = { S = 1, A0 = 0 }

[[path.stage]]
name = "mux_s"
cell = "sky130_fd_sc_hd__mux2_4"
pin = "S"
held = { A0 = 1, A1 = 0 }

[[path.stage]]
name = "clkinvkapwr"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
pin = "A"

[[path.stage]]
name = "inv"
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"

[[path.stage]]
name = "nand2"
cell = "sky130_fd_sc_hd__nand2_1"
pin = "A"
held = { B = 1 }

[[path.stage]]
name = "and2"
cell = "sky130_fd_sc_hd__and2_1"
pin = "A"
held = { B = 1 }

[[path.stage]]
name = "buf"
cell = "sky130_fd_sc_hd__buf_2"
pin = "A"

# the level shifter at each supply pair, driven by a ramp to the pair's LOWLVPWR; the pair's library holds no other cell,
# and the base corner's library cannot be read beside it (egris/timedpath.py), so it drives `load` alone
[[path]]
name = "shifter"
at = "pair"
load = 0.01

[[path.stage]]
name = "lsbuf"
cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
pin = "A"
library = "pair"
