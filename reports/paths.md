# Timed paths

OpenSTA's delay of each path of tests/cases/timed_paths.toml, read from the merged libraries with the Verilog netlist that egris.timedpath writes, is compared with an ngspice transient of the same chain from the same cell netlists, from the input's 50% crossing to the output's, for a rising and a falling input. A path misses when the two differ by more than 10% of the ngspice delay.

Path chain, last load 0.01 pF:

| Instance | Cell | Input | Held |
| --- | --- | --- | --- |
| x_isobufsrc_1 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | SLEEP = 0 |
| x_isobufsrc_8 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | SLEEP = 0 |
| x_inputiso1p | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | SLEEP = 0 |
| x_inputiso0n | sky130_fd_sc_hd__lpflow_inputiso0n_1 | A | SLEEP_B = 1 |
| x_mux_a0 | sky130_fd_sc_hd__mux2_4 | A0 | S = 0, A1 = 0 |
| x_mux_a1 | sky130_fd_sc_hd__mux2_4 | A1 | S = 1, A0 = 0 |
| x_mux_s | sky130_fd_sc_hd__mux2_4 | S | A0 = 1, A1 = 0 |
| x_clkinvkapwr | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A | none |
| x_inv | sky130_fd_sc_hd__inv_2 | A | none |
| x_nand2 | sky130_fd_sc_hd__nand2_1 | A | B = 1 |
| x_and2 | sky130_fd_sc_hd__and2_1 | A | B = 1 |
| x_buf | sky130_fd_sc_hd__buf_2 | A | none |

Path shifter, last load 0.01 pF:

| Instance | Cell | Input | Held |
| --- | --- | --- | --- |
| x_lsbuf | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A | none |

| Path | Corner | Slew (ns) | Input | OpenSTA (ps) | ngspice (ps) | Error (%) | Result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| chain | tt_025C_1v80 | 0.122474 | rise | 1079.2 | 1088.1 | -0.81 | pass |
| chain | tt_025C_1v80 | 0.122474 | fall | 1341.4 | 1308.2 | +2.54 | pass |
| chain | ss_100C_1v60 | 0.223607 | rise | 1717.3 | 1737.5 | -1.17 | pass |
| chain | ss_100C_1v60 | 0.223607 | fall | 2137.6 | 2094.7 | +2.05 | pass |
| chain | ff_n40C_1v95 | 0.122474 | rise | 793.9 | 795.3 | -0.18 | pass |
| chain | ff_n40C_1v95 | 0.122474 | fall | 996.9 | 965.1 | +3.30 | pass |
| shifter | tt_025C_1v80_lowlv1v20 | 0.122474 | rise | 237.7 | 238.2 | -0.24 | pass |
| shifter | tt_025C_1v80_lowlv1v20 | 0.122474 | fall | 398.4 | 399.5 | -0.28 | pass |
| shifter | tt_025C_1v80_lowlv1v40 | 0.122474 | rise | 222.6 | 223.1 | -0.25 | pass |
| shifter | tt_025C_1v80_lowlv1v40 | 0.122474 | fall | 288.8 | 290.0 | -0.39 | pass |
| shifter | tt_025C_1v80_lowlv1v60 | 0.122474 | rise | 211.5 | 212.1 | -0.26 | pass |
| shifter | tt_025C_1v80_lowlv1v60 | 0.122474 | fall | 246.6 | 247.7 | -0.45 | pass |
| shifter | ss_100C_1v60_lowlv1v20 | 0.223607 | rise | 380.4 | 381.3 | -0.25 | pass |
| shifter | ss_100C_1v60_lowlv1v20 | 0.223607 | fall | 511.5 | 513.2 | -0.33 | pass |
| shifter | ff_n40C_1v95_lowlv1v20 | 0.122474 | rise | 193.5 | 193.9 | -0.18 | pass |
| shifter | ff_n40C_1v95_lowlv1v20 | 0.122474 | fall | 355.1 | 356.1 | -0.27 | pass |

Run: egris check-paths tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_1v80_lowlv1v20 tt_025C_1v80_lowlv1v40 tt_025C_1v80_lowlv1v60 ss_100C_1v60_lowlv1v20 ff_n40C_1v95_lowlv1v20 at 1da0b3e, 2026-12-21 06:40 UTC, in 41 s of wall time.
