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

## Characterisation against verification

Run: egris bench-sessions kinds all at 6dbe905, 2026-12-20 13:20 UTC, scripts/bench_sessions.py kinds, 8 ngspice processes at a time on one thread each. Every session of both stages ran uncached in one pool, the sessions of one cell and corner side by side, so both kinds met the same load on the machine. CPU time is the operating system's count of each process.

| cell | corner | sessions | CPU s, characterisation | CPU s, verification | ratio |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 2 and 1 | 19.8 | 14.3 | 0.72 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 1 and 1 | 11.5 | 12.0 | 1.04 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 1 and 1 | 8.2 | 8.9 | 1.08 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 2 and 1 | 19.0 | 15.3 | 0.80 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 2 and 1 | 19.1 | 14.8 | 0.77 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 2 and 1 | 26.2 | 19.2 | 0.73 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 3 and 1 | 141.3 | 138.6 | 0.98 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 1 and 1 | 13.0 | 18.1 | 1.40 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 3 and 1 | 101.3 | 94.4 | 0.93 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 2 and 1 | 16.4 | 18.4 | 1.12 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 1 and 1 | 12.1 | 12.8 | 1.06 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 1 and 1 | 9.0 | 15.5 | 1.72 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 1 and 1 | 7.1 | 10.4 | 1.48 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 1 and 1 | 12.6 | 13.0 | 1.04 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 2 and 1 | 18.3 | 15.7 | 0.85 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 2 and 1 | 27.5 | 25.5 | 0.93 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 3 and 1 | 164.0 | 155.4 | 0.95 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 1 and 1 | 20.3 | 25.6 | 1.26 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 4 and 1 | 163.8 | 140.1 | 0.86 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 3 and 1 | 21.8 | 21.5 | 0.99 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 1 and 1 | 10.3 | 10.0 | 0.97 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 1 and 1 | 9.9 | 9.8 | 1.00 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 1 and 1 | 6.6 | 7.9 | 1.19 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 1 and 1 | 10.5 | 9.4 | 0.89 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 1 and 1 | 9.5 | 9.4 | 0.99 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 2 and 1 | 25.7 | 20.0 | 0.78 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 3 and 1 | 131.0 | 127.2 | 0.97 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 1 and 1 | 13.8 | 21.5 | 1.56 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 3 and 1 | 106.9 | 91.3 | 0.85 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 2 and 1 | 14.4 | 12.7 | 0.89 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80_lowlv1v20 | 1 and 1 | 15.6 | 18.7 | 1.20 |
| all | | | 1186.3 | 1127.4 | 0.95 |

## CPU of each stage of the CI run

Before: egris bench-stages ci at 8b45584, 2026-12-20 10:47 UTC. After: egris bench-stages ci at 6dbe905, 2026-12-20 13:06 UTC. Each run started from an empty build folder with scripts/bench_stages.py, which runs the stages of .ci/run one after another on 8 workers and counts the CPU of every process that each stage started.

| stage | CPU min before | CPU min after | wall min before | wall min after |
| --- | --- | --- | --- | --- |
| typical library | 6.7 | 5.6 | 1.8 | 1.4 |
| characterisation, CI corners | 14.7 | 14.3 | 2.2 | 2.1 |
| liberty, CI corners | 0.1 | 0.2 | 0.1 | 0.1 |
| verification, CI corners | 37.9 | 21.5 | 6.5 | 3.1 |
| characterisation, supply pair | 0.5 | 0.3 | 0.5 | 0.3 |
| liberty, supply pair | 0.1 | 0.0 | 0.0 | 0.0 |
| verification, supply pair | 0.7 | 0.3 | 0.7 | 0.3 |
| tests | 4.2 | 4.0 | 4.0 | 3.9 |
| signoff | 2.2 | 1.9 | 0.9 | 0.7 |
| signoff, supply pair | 0.1 | 0.0 | 0.0 | 0.0 |
| all | 67.1 | 48.2 | 16.7 | 11.9 |

CPU seconds of the ngspice sessions of each cell and corner, from the count that each session stores with its cached result.

| cell | corner | characterisation | verification before | verification after | points, verification |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 23.4 | 26.6 | 18.0 | 360 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 12.7 | 15.9 | 8.9 | 286 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 12.5 | 17.9 | 9.2 | 260 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 21.9 | 27.9 | 17.7 | 360 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 22.3 | 26.6 | 20.8 | 360 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 24.9 | 38.3 | 26.4 | 484 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 120.2 | 248.2 | 158.1 | 728 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 19.0 | 26.2 | 16.9 | 72 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 87.8 | 175.8 | 106.2 | 768 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 25.8 | 36.2 | 21.1 | 616 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 17.2 | 22.9 | 15.2 | 288 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 11.7 | 18.4 | 12.6 | 338 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 11.3 | 16.2 | 9.9 | 242 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 16.0 | 22.7 | 14.2 | 288 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 19.0 | 25.2 | 18.0 | 352 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 34.6 | 60.9 | 39.7 | 576 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 157.9 | 373.8 | 179.5 | 728 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 27.1 | 41.4 | 24.6 | 96 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 149.5 | 328.9 | 153.5 | 1080 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 36.1 | 36.7 | 31.5 | 728 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 11.0 | 18.3 | 11.3 | 224 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 7.4 | 15.0 | 9.8 | 240 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 7.1 | 14.7 | 8.0 | 198 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 11.1 | 20.0 | 11.3 | 224 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 10.9 | 16.5 | 11.0 | 224 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 24.2 | 45.5 | 28.5 | 528 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 122.6 | 298.9 | 152.6 | 676 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 13.3 | 30.9 | 17.1 | 72 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 91.6 | 193.5 | 112.1 | 768 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 16.0 | 26.4 | 14.2 | 520 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80_lowlv1v20 | 14.2 | 38.4 | 17.5 | 72 |
| all | | 1180.4 | 2304.8 | 1295.3 | |

Of the 572 verified tables, 1 moved their ratio to the bound by 0.05 or more between the two runs, and the largest move of the others is 0.046.

| table | ratio before | ratio after |
| --- | --- | --- |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 ss_100C_1v60 SLEEP when !A fall_power | 0.085 | 0.330 |


Point by point over the 33832 figures of both runs' verification sessions, as a share of each figure's bound:

| figure | largest move | where | moves over a tenth of the bound |
| --- | --- | --- | --- |
| delay | 0.005 | sky130_fd_sc_hd__lpflow_isobufsrc_1 ss_100C_1v60 SLEEP->X cell_fall | none |
| transition | 0.010 | sky130_fd_sc_hd__mux2_4 ss_100C_1v60 S->X rise_transition | none |
| energy | 0.106 | sky130_fd_sc_hd__lpflow_isobufsrc_8 tt_025C_1v80 A->X fall_power | sky130_fd_sc_hd__lpflow_isobufsrc_8 tt_025C_1v80 A->X fall_power (0.11) |
| still edge energy | 0.422 | sky130_fd_sc_hd__lpflow_isobufsrc_8 ss_100C_1v60 SLEEP when !A fall_power | sky130_fd_sc_hd__lpflow_isobufsrc_8 ss_100C_1v60 SLEEP when !A fall_power (0.42); sky130_fd_sc_hd__lpflow_isobufsrc_8 ss_100C_1v60 SLEEP when !A fall_power (0.31) |

