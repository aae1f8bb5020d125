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

## CPU of each stage of the CI run

Before: egris bench-stages ci at 8b45584, 2026-12-20 10:47 UTC. After: egris bench-stages ci at 7b2960c, 2026-12-20 17:10 UTC. Each run started from an empty build folder with scripts/bench_stages.py, which runs the stages of .ci/run one after another on 8 workers and counts the CPU of every process that each stage started.

| stage | CPU min before | CPU min after | wall min before | wall min after |
| --- | --- | --- | --- | --- |
| typical library | 6.7 | 5.9 | 1.8 | 1.5 |
| characterisation, CI corners | 14.7 | 15.7 | 2.2 | 2.2 |
| liberty, CI corners | 0.1 | 0.1 | 0.1 | 0.1 |
| verification, CI corners | 37.9 | 17.1 | 6.5 | 2.7 |
| characterisation, supply pair | 0.5 | 0.3 | 0.5 | 0.2 |
| liberty, supply pair | 0.1 | 0.0 | 0.0 | 0.0 |
| verification, supply pair | 0.7 | 0.3 | 0.7 | 0.3 |
| tests | 4.2 | 4.3 | 4.0 | 4.2 |
| signoff | 2.2 | 1.8 | 0.9 | 0.7 |
| signoff, supply pair | 0.1 | 0.0 | 0.0 | 0.0 |
| all | 67.1 | 45.7 | 16.7 | 11.9 |

CPU seconds of the ngspice sessions of each cell and corner, from the count that each session stores with its cached result.

| cell | corner | characterisation | verification before | verification after | points, verification |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 26.0 | 26.6 | 13.9 | 360 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 9.7 | 15.9 | 8.6 | 286 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 10.4 | 17.9 | 8.9 | 260 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 25.2 | 27.9 | 14.1 | 360 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 25.2 | 26.6 | 13.4 | 360 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 29.7 | 38.3 | 16.5 | 484 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 153.9 | 248.2 | 124.1 | 728 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 13.3 | 26.2 | 14.3 | 72 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 116.1 | 175.8 | 78.3 | 768 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 18.4 | 36.2 | 14.9 | 616 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 18.4 | 22.9 | 14.0 | 288 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 9.7 | 18.4 | 11.8 | 338 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 8.5 | 16.2 | 9.4 | 242 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 14.8 | 22.7 | 13.7 | 288 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 24.4 | 25.2 | 14.9 | 352 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 36.4 | 60.9 | 26.3 | 576 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 172.4 | 373.8 | 155.9 | 728 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 22.0 | 41.4 | 22.6 | 96 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 173.4 | 328.9 | 123.3 | 1080 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 25.0 | 36.7 | 21.4 | 728 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 11.2 | 18.3 | 10.0 | 224 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 7.2 | 15.0 | 7.4 | 240 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 8.0 | 14.7 | 7.3 | 198 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 12.7 | 20.0 | 10.0 | 224 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 10.8 | 16.5 | 10.4 | 224 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 25.6 | 45.5 | 21.3 | 528 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 129.6 | 298.9 | 126.9 | 676 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 14.4 | 30.9 | 14.9 | 72 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 97.2 | 193.5 | 77.1 | 768 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 16.3 | 26.4 | 12.9 | 520 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80_lowlv1v20 | 13.1 | 38.4 | 17.3 | 72 |
| all | | 1279.5 | 2304.8 | 1035.9 | |

Of the 572 verified tables, 0 moved their ratio to the bound by 0.05 or more between the verification of scripts/verify_whole.py at b269a45 (one run of each whole window at the finer step, on the same tables) and the after run, and the largest move of the others is 0.041.


Point by point over the 33832 figures of the verification of scripts/verify_whole.py at b269a45 (one run of each whole window at the finer step, on the same tables) and the after run's verification sessions, as a share of each figure's bound:

| figure | largest move | where | moves over a tenth of the bound |
| --- | --- | --- | --- |
| delay | 0.006 | sky130_fd_sc_hd__lpflow_isobufsrc_1 tt_025C_1v80 SLEEP->X cell_fall | none |
| transition | 0.010 | sky130_fd_sc_hd__lpflow_inputiso1p_1 ff_n40C_1v95 SLEEP->X rise_transition | none |
| energy | 0.072 | sky130_fd_sc_hd__mux2_4 tt_025C_1v80 S->X fall_power | none |
| still edge energy | 0.064 | sky130_fd_sc_hd__lpflow_isobufsrc_8 tt_025C_1v80 SLEEP when !A fall_power | none |

## Verification against its budget

The design holds verification to no more CPU than characterisation, measured as the CPU of the two stages in a stage run of scripts/bench_stages.py on a clean tree. The stage run at 7b2960c, the after run of the section above, meets it: the verification sessions of the CI corners and the pair took 1,035.9 CPU seconds against 1,279.5 for characterisation, 0.81 of it, and the two stages took 38.6 CPU minutes against the budget of 40. The side-by-side run of both kinds in one pool, below, is kept beside it; at 7b2960c it gave 1.00 of characterisation's CPU and 1.13 of its ngspice iterations.

## Characterisation against verification

Run: egris bench-sessions kinds all at 7b2960c, 2026-12-20 17:17 UTC, scripts/bench_sessions.py kinds, 8 ngspice processes at a time on one thread each. Every session of both stages ran uncached in one pool, the sessions of one cell and corner side by side, so both kinds met the same load on the machine. CPU time is the operating system's count of each process. Iterations are ngspice's own count of transient Newton iterations over all runs of the sessions (``rusage traniter``), which is the same in every run of the same decks.

| cell | corner | sessions | CPU s, characterisation | CPU s, verification | CPU ratio | iterations, characterisation | iterations, verification | iteration ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 2 and 1 | 23.3 | 16.3 | 0.70 | 1078406 | 942194 | 0.87 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 1 and 1 | 8.8 | 10.7 | 1.22 | 489881 | 629667 | 1.29 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 1 and 1 | 11.7 | 11.6 | 0.99 | 425999 | 508855 | 1.19 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 2 and 1 | 22.6 | 17.2 | 0.76 | 1078406 | 942194 | 0.87 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 2 and 1 | 24.7 | 17.9 | 0.73 | 1039666 | 926883 | 0.89 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 2 and 1 | 27.2 | 22.3 | 0.82 | 1197910 | 1177035 | 0.98 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 3 and 1 | 145.7 | 169.5 | 1.16 | 1731725 | 2062184 | 1.19 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 1 and 1 | 12.7 | 17.8 | 1.41 | 504117 | 695662 | 1.38 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 3 and 1 | 109.7 | 101.6 | 0.93 | 2436333 | 2423412 | 0.99 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 2 and 1 | 22.2 | 20.6 | 0.93 | 935815 | 1319610 | 1.41 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 1 and 1 | 15.0 | 15.4 | 1.03 | 777688 | 908597 | 1.17 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 1 and 1 | 11.6 | 13.6 | 1.18 | 497358 | 1027809 | 2.07 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 1 and 1 | 10.9 | 11.4 | 1.05 | 331915 | 600725 | 1.81 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 1 and 1 | 13.6 | 15.5 | 1.14 | 777688 | 908597 | 1.17 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 2 and 1 | 22.3 | 21.4 | 0.96 | 864250 | 1038687 | 1.20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 2 and 1 | 32.4 | 31.2 | 0.96 | 1561908 | 1677435 | 1.07 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 3 and 1 | 173.7 | 198.0 | 1.14 | 2294831 | 2731950 | 1.19 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 1 and 1 | 19.4 | 26.5 | 1.37 | 869977 | 1226600 | 1.41 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 4 and 1 | 184.7 | 157.8 | 0.85 | 4356430 | 4125425 | 0.95 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 3 and 1 | 28.0 | 23.9 | 0.85 | 1142889 | 2046000 | 1.79 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 1 and 1 | 13.8 | 12.3 | 0.89 | 607270 | 570572 | 0.94 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 1 and 1 | 7.3 | 9.6 | 1.31 | 375141 | 540297 | 1.44 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 1 and 1 | 7.6 | 9.3 | 1.21 | 305021 | 415357 | 1.36 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 1 and 1 | 12.8 | 11.8 | 0.92 | 607270 | 570572 | 0.94 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 1 and 1 | 11.1 | 13.3 | 1.20 | 568885 | 561447 | 0.99 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 2 and 1 | 33.3 | 26.0 | 0.78 | 1334427 | 1329913 | 1.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 3 and 1 | 143.8 | 147.6 | 1.03 | 1907412 | 2095228 | 1.10 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 1 and 1 | 13.4 | 18.2 | 1.36 | 538466 | 752903 | 1.40 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 3 and 1 | 105.1 | 90.3 | 0.86 | 2580395 | 2491388 | 0.97 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 2 and 1 | 17.9 | 16.5 | 0.92 | 810377 | 1117560 | 1.38 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80_lowlv1v20 | 1 and 1 | 14.7 | 19.5 | 1.33 | 623634 | 819181 | 1.31 |
| all | | | 1300.9 | 1294.8 | 1.00 | 34651490 | 39183939 | 1.13 |
