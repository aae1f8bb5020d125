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

## CI on two cores

Runs: .ci/run on clean clones, started with env -i (PATH, PDK_ROOT and PDK only), an empty HOME and EGRIS_JOBS=2, each pinned with taskset to two cores of this 8-core machine, with /usr/bin/time -v around the whole run, on 2026-12-21. The runs of 257cea6 and 34cf361 shared the machine for most of their length with each other and with other runs of two workers.

| commit | cores | wall | CPU | tests (beside make ci) | end |
| --- | --- | --- | --- | --- | --- |
| 257cea6 | 6, 7 | 75.0 min | 129.7 CPU-min | 1207 passed, 2 xfailed, in 18.4 min | exit 0; egris SIGNOFF PASS, egris_lsbuf SIGNOFF OPEN on its capacitance row |
| 34cf361 | 4, 5 | 74.5 min | 127.7 CPU-min | 1138 passed, 2 xfailed, in 18.0 min | exit 1, since signoff's lock check fails on the files that the lock gained after 34cf361 |

The third review ran 34cf361 the same way in 45.0 minutes and 85 CPU-minutes, so this machine took 1.5 times that CPU on the same commit on this day. Both runs miss the 60 minutes of the specification here, and signoff/pending holds it as budget:ci-two-cores.

Each stage's wall time comes from the section times that .ci/run prints and the times of the files that each stage of make ci writes last.

| stage | 257cea6 | 34cf361 |
| --- | --- | --- |
| apt packages and the Python environment | 1.0 | 1.1 |
| typical library (make lib) | 7.1 | 8.1 |
| characterisation and liberty at ss_100C_1v60 and ff_n40C_1v95, with make test beside | 27.1 | 25.3 |
| verification at the CI corners | 28.6 | 29.3 |
| supply pairs: characterisation, liberty and verification (five pairs at 257cea6, one at 34cf361) | 4.6 | 1.8 |
| verilog and check-yosys | 0.1 | 0.1 |
| ring and check-ring | 3.0 | 4.0 |
| sdf, check-icarus and check-upf | 0.1 | 0.1 |
| check-paths | 1.2 | 1.4 |
| check-header, signoff of egris, signoff of egris_lsbuf and coverage | 2.4 | 3.5 |
| all | 75.0 | 74.5 |

The cuts of this change against repeated work: a cell's plan is cut into sessions of 400 points only where it holds more than one worker's share of its corner's work, so on two workers the CI corners run in 33 characterisation sessions instead of 57 and the typical corner in 11 instead of 17, each part having loaded the models again. By the CPU that each build's cache holds, the characterisation sessions at ss_100C_1v60 and ff_n40C_1v95 took 33.1 CPU-minutes in 22 sessions in the run of 257cea6 above, against 34.7 in 40 in the run of 34cf361, and at tt_025C_1v80 13.0 in 11 against 14.3 in 17. The tests read the level shifter's leakage at tt_025C_1v80 from make lib's tables, share one session at the supply pair with tests/test_pairs.py, apply the planted swap to the clean copy so that its verification comes from the cache, read each cell's written tables once in the timed-path hand sum and build the kit facts of the typical corner once, together about 0.6 CPU-minutes. No other ngspice deck runs twice in CI: a log of every run by the hash of its deck found none that a test and a stage, or two stages, share.

CPU of each stage, from a stage run of scripts/bench_stages.py at 257cea6 with EGRIS_JOBS=2 pinned to two cores, beside the runs above. It stopped at check-upf, which found no FLOW_HOME in the stage run's environment (set since ef96442, as .ci/run sets it), so the later stages are not in it.

| stage | CPU min | wall min |
| --- | --- | --- |
| typical library | 13.5 | 7.1 |
| characterisation, CI corners | 32.2 | 21.5 |
| liberty, CI corners | 0.2 | 0.1 |
| verification, CI corners | 50.3 | 30.4 |
| characterisation, supply pairs | 3.5 | 2.3 |
| liberty, supply pairs | 0.2 | 0.2 |
| verification, supply pairs | 4.1 | 2.4 |
| verilog, check-yosys, check-ring, sdf, check-icarus | 0.1 | 0.1 |
| ring | 6.1 | 3.3 |

## Verification against its budget

The design holds verification to no more CPU than characterisation, and the two stages at the three CI corners to 40 CPU-minutes, both measured by the CPU of the stages in a stage run of scripts/bench_stages.py on a clean tree. The stage run at 7b2960c, the after run of the section above, met both: the verification sessions of the CI corners and the pair took 1,035.9 CPU seconds against 1,279.5 for characterisation, 0.81 of it, and the two stages took 38.6 CPU minutes.

The stage run at ef96442 (scripts/bench_stages.py run on 8 workers, 2026-12-21, with no other run on the machine) misses both. Characterisation took 12.8 CPU-minutes at the typical corner, 27.8 at the other two CI corners and 3.5 at the five pairs, 44.1 in all, and verification 46.2 and 3.7, 49.9 in all, 1.13 of it. The two stages at the CI corners took 86.8 CPU-minutes. The typical library alone took 12.8 CPU-minutes against 5.9 at 7b2960c with fewer sessions, so the machine ran about twice as slowly that day. The ratio rose from 0.81 because characterisation no longer cuts every plan over 400 points into sessions that each load the models again (9 s of CPU a load): at 7b2960c its 24 extra loads had kept its CPU above verification's, whose transient work is 1.13 times characterisation's by ngspice's iteration count in the side-by-side run below. signoff/pending holds the miss as budget:verification-cpu.

The stages of the stage run at ef96442, each started after the one before on 8 workers (egris bench-stages ci at ef96442, 2026-12-21 04:30 UTC):

| stage | CPU min | wall min |
| --- | --- | --- |
| typical library | 12.8 | 3.1 |
| characterisation, CI corners | 27.8 | 3.8 |
| liberty, CI corners | 0.2 | 0.1 |
| verification, CI corners | 46.2 | 6.8 |
| characterisation, supply pairs | 3.5 | 1.0 |
| liberty, supply pairs | 0.4 | 0.2 |
| verification, supply pairs | 3.7 | 0.9 |
| verilog | 0.0 | 0.0 |
| check-yosys | 0.1 | 0.1 |
| ring | 5.9 | 3.2 |
| check-ring | 0.0 | 0.0 |
| sdf | 0.1 | 0.0 |
| check-icarus | 0.0 | 0.0 |
| check-upf | 0.0 | 0.0 |
| check-paths | 2.4 | 0.6 |
| tests | 9.4 | 9.2 |
| check-header | 0.1 | 0.0 |
| signoff | 3.9 | 1.3 |
| signoff, supply pairs | 0.2 | 0.1 |
| coverage | 0.1 | 0.0 |
| all | 116.7 | 30.7 |

Run one after another, the stages take 116.7 CPU-minutes, which two cores would take 58 minutes to give with no stage left waiting; the runs of .ci/run above took 129.7 and 127.7 CPU-minutes on two cores shared with other runs.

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
