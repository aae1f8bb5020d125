# Session cost

Run: egris bench-sessions all at e21c041, 2026-12-19 21:20 UTC, scripts/bench_sessions.py, one ngspice process at a time on an otherwise idle machine.

| cell | corner | points in the grid session | CPU s, session of one slew and two loads | CPU s, grid session | ms a further point |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 240 | 10.1 | 16.2 | 26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 572 | 9.9 | 35.7 | 46 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 288 | 10.3 | 18.5 | 29 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 624 | 10.6 | 40.8 | 49 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 308 | 9.6 | 17.6 | 26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 576 | 9.9 | 32.9 | 41 |
