# Session cost

Run: egris bench-sessions all at 9b6ef43, 2026-12-20 02:39 UTC, scripts/bench_sessions.py, 3 ngspice processes at a time on one thread each, CPU time from the operating system's count of each process.

A grid session is the characterisation session of one cell at one corner. A process of its own is the same deck cut to one transient point (the first arc at the middle slew and load), which pays the model load again for every point.

| cell | corner | points | CPU s, grid session | ms a point in the session | CPU s, a process of its own | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 240 | 18.2 | 76 | 9.1 | 120 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 624 | 51.4 | 82 | 9.5 | 116 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 784 | 302.6 | 386 | 9.5 | 25 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 288 | 26.7 | 93 | 9.8 | 106 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 288 | 29.5 | 102 | 9.3 | 91 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 972 | 217.5 | 224 | 9.8 | 44 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 286 | 18.3 | 64 | 9.2 | 145 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 616 | 31.5 | 51 | 9.8 | 192 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 288 | 28.4 | 99 | 9.5 | 96 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 288 | 19.3 | 67 | 9.8 | 146 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 676 | 59.6 | 88 | 9.9 | 112 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 840 | 367.7 | 438 | 9.9 | 23 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 432 | 38.4 | 89 | 8.7 | 98 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 360 | 33.4 | 93 | 10.2 | 110 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 1320 | 363.1 | 275 | 10.4 | 38 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 392 | 22.1 | 56 | 9.2 | 163 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 840 | 38.9 | 46 | 9.1 | 197 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 360 | 34.7 | 96 | 9.7 | 101 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 308 | 22.5 | 73 | 8.9 | 121 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 576 | 48.2 | 84 | 10.3 | 123 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 840 | 283.2 | 337 | 7.4 | 22 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 440 | 44.8 | 102 | 9.8 | 97 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 440 | 46.2 | 105 | 9.5 | 90 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 972 | 196.0 | 202 | 7.7 | 38 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 336 | 21.7 | 64 | 9.5 | 147 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 720 | 34.1 | 47 | 8.6 | 181 |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 440 | 40.4 | 92 | 7.7 | 84 |

Over all 14966 points the sessions took 40.6 CPU minutes. One process a point would take about 2322 CPU minutes, 57 times as much.
