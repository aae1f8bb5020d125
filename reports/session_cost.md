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

Run: egris bench-sessions kinds all at b269a45, 2026-12-20 15:56 UTC, scripts/bench_sessions.py kinds, 8 ngspice processes at a time on one thread each. Every session of both stages ran uncached in one pool, the sessions of one cell and corner side by side, so both kinds met the same load on the machine. CPU time is the operating system's count of each process. Iterations are ngspice's own count of transient Newton iterations over all runs of the sessions (``rusage traniter``), which is the same in every run of the same decks.

| cell | corner | sessions | CPU s, characterisation | CPU s, verification | CPU ratio | iterations, characterisation | iterations, verification | iteration ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 2 and 1 | 29.6 | 24.0 | 0.81 | 1078406 | 907837 | 0.84 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 1 and 1 | 8.9 | 10.9 | 1.22 | 489881 | 628891 | 1.28 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 1 and 1 | 13.4 | 13.6 | 1.02 | 425999 | 508250 | 1.19 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 2 and 1 | 28.8 | 24.1 | 0.84 | 1078406 | 907837 | 0.84 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 2 and 1 | 30.7 | 21.7 | 0.71 | 1039666 | 902609 | 0.87 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 2 and 1 | 27.9 | 23.5 | 0.84 | 1197910 | 1160136 | 0.97 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 3 and 1 | 172.6 | 177.8 | 1.03 | 1731725 | 2037145 | 1.18 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 1 and 1 | 12.7 | 17.7 | 1.39 | 504117 | 695662 | 1.38 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 3 and 1 | 109.4 | 118.5 | 1.08 | 2436333 | 2363337 | 0.97 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 2 and 1 | 23.5 | 23.0 | 0.98 | 935815 | 1318712 | 1.41 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 1 and 1 | 17.8 | 21.4 | 1.21 | 777688 | 845935 | 1.09 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 1 and 1 | 8.6 | 14.3 | 1.65 | 497358 | 1027543 | 2.07 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 1 and 1 | 10.0 | 14.0 | 1.40 | 331915 | 600693 | 1.81 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 1 and 1 | 20.0 | 21.8 | 1.09 | 777688 | 845935 | 1.09 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 2 and 1 | 24.2 | 23.0 | 0.95 | 864250 | 1019723 | 1.18 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 2 and 1 | 40.8 | 33.6 | 0.82 | 1561908 | 1657408 | 1.06 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 3 and 1 | 195.8 | 190.0 | 0.97 | 2294831 | 2534504 | 1.10 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 1 and 1 | 23.2 | 29.4 | 1.26 | 869977 | 1201163 | 1.38 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 4 and 1 | 181.0 | 172.6 | 0.95 | 4356430 | 3917767 | 0.90 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 3 and 1 | 25.2 | 31.1 | 1.23 | 1142889 | 2045721 | 1.79 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 1 and 1 | 14.5 | 14.6 | 1.01 | 607270 | 542882 | 0.89 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 1 and 1 | 7.6 | 9.5 | 1.26 | 375141 | 539799 | 1.44 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 1 and 1 | 9.5 | 12.0 | 1.26 | 305021 | 414918 | 1.36 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 1 and 1 | 16.6 | 14.9 | 0.90 | 607270 | 542882 | 0.89 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 1 and 1 | 12.0 | 12.4 | 1.03 | 568885 | 552261 | 0.97 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 2 and 1 | 28.7 | 26.2 | 0.91 | 1334427 | 1315634 | 0.99 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 3 and 1 | 157.5 | 163.0 | 1.04 | 1907412 | 2057907 | 1.08 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 1 and 1 | 14.8 | 18.6 | 1.25 | 538466 | 752903 | 1.40 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 3 and 1 | 141.6 | 111.2 | 0.79 | 2580395 | 2438198 | 0.94 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 2 and 1 | 17.7 | 17.7 | 1.00 | 810377 | 1117035 | 1.38 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80_lowlv1v20 | 1 and 1 | 16.6 | 18.5 | 1.11 | 623634 | 818207 | 1.31 |
| all | | | 1441.3 | 1424.4 | 0.99 | 34651490 | 38219434 | 1.10 |

## CPU of each stage of the CI run

Before: egris bench-stages ci at 8b45584, 2026-12-20 10:47 UTC. After: egris bench-stages ci at b269a45, 2026-12-20 16:33 UTC. Each run started from an empty build folder with scripts/bench_stages.py, which runs the stages of .ci/run one after another on 8 workers and counts the CPU of every process that each stage started.

| stage | CPU min before | CPU min after | wall min before | wall min after |
| --- | --- | --- | --- | --- |
| typical library | 6.7 | 8.4 | 1.8 | 2.2 |
| characterisation, CI corners | 14.7 | 17.7 | 2.2 | 2.4 |
| liberty, CI corners | 0.1 | 0.1 | 0.1 | 0.1 |
| verification, CI corners | 37.9 | 18.5 | 6.5 | 2.7 |
| characterisation, supply pair | 0.5 | 0.3 | 0.5 | 0.3 |
| liberty, supply pair | 0.1 | 0.1 | 0.0 | 0.0 |
| verification, supply pair | 0.7 | 0.3 | 0.7 | 0.3 |
| tests | 4.2 | 4.9 | 4.0 | 5.2 |
| signoff | 2.2 | 2.1 | 0.9 | 1.1 |
| signoff, supply pair | 0.1 | 0.0 | 0.0 | 0.0 |
| all | 67.1 | 52.5 | 16.7 | 14.3 |

CPU seconds of the ngspice sessions of each cell and corner, from the count that each session stores with its cached result.

| cell | corner | characterisation | verification before | verification after | points, verification |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 24.0 | 26.6 | 16.8 | 360 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 9.4 | 15.9 | 10.3 | 286 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 12.3 | 17.9 | 9.6 | 260 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 26.6 | 27.9 | 16.6 | 360 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 25.3 | 26.6 | 21.9 | 360 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 28.1 | 38.3 | 22.1 | 484 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 180.9 | 248.2 | 134.1 | 728 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 12.4 | 26.2 | 17.6 | 72 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 125.7 | 175.8 | 88.4 | 768 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 18.6 | 36.2 | 20.6 | 616 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 13.7 | 22.9 | 13.6 | 288 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 10.8 | 18.4 | 12.5 | 338 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 8.0 | 16.2 | 10.5 | 242 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 15.3 | 22.7 | 13.7 | 288 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 25.8 | 25.2 | 15.6 | 352 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 30.8 | 60.9 | 25.4 | 576 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 206.3 | 373.8 | 155.8 | 728 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 19.1 | 41.4 | 28.9 | 96 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 229.4 | 328.9 | 127.5 | 1080 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 27.1 | 36.7 | 23.9 | 728 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 17.6 | 18.3 | 10.0 | 224 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 11.2 | 15.0 | 10.3 | 240 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 9.6 | 14.7 | 9.5 | 198 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 19.0 | 20.0 | 10.2 | 224 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 13.7 | 16.5 | 9.7 | 224 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 38.3 | 45.5 | 20.4 | 528 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 187.9 | 298.9 | 129.6 | 676 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 16.9 | 30.9 | 19.8 | 72 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 141.3 | 193.5 | 82.1 | 768 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 24.8 | 26.4 | 13.7 | 520 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80_lowlv1v20 | 16.2 | 38.4 | 18.2 | 72 |
| all | | 1546.2 | 2304.8 | 1119.0 | |

Of the 572 verified tables, 0 moved their ratio to the bound by 0.05 or more between the verification of scripts/verify_whole.py at b269a45, one run of each whole window at the finer step on the same libraries, and the after run, and the largest move of the others is 0.041.


Point by point over the 33832 figures of the verification of scripts/verify_whole.py at b269a45, one run of each whole window at the finer step on the same libraries, and the after run's verification sessions, as a share of each figure's bound:

| figure | largest move | where | moves over a tenth of the bound |
| --- | --- | --- | --- |
| delay | 0.005 | sky130_fd_sc_hd__lpflow_isobufsrc_1 ss_100C_1v60 SLEEP->X cell_fall | none |
| transition | 0.010 | sky130_fd_sc_hd__mux2_4 ss_100C_1v60 S->X rise_transition | none |
| energy | 0.072 | sky130_fd_sc_hd__mux2_4 tt_025C_1v80 S->X fall_power | none |
| still edge energy | 0.064 | sky130_fd_sc_hd__lpflow_isobufsrc_8 tt_025C_1v80 SLEEP when !A fall_power | none |

