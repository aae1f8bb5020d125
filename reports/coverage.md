# Coverage against the kit and direct runs

The written Liberty files are compared with the kit's Liberty in two ways, both taken from signoff's output in build/signoff/egris, and with direct ngspice runs as `egris verify` records them in build/verify. The figures are quoted from those files and not computed again, except for the error histogram, which signoff does not give.

Run: `python -m egris.coverage --corners tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 --report reports/coverage.md --before /work/before/build --before-label .ci/run on a clean clone of 8566450 (2026-12-21), in ngspice's default mode` (`make coverage`, after `make ci` and `make signoff`) at 1b0b48e, 2026-12-21 06:49 UTC.

## Median error against the kit

Signoff 1.6c gave the verdict PASS. Its median error against the kit at each corner is quoted from build/signoff/egris/report.json. The report names no commit, so each row names the characterise runs recorded in the merged Liberty file, which must have the SHA-256 that signoff recorded for it.

| corner | median error (%) | signoff | Liberty file | characterise run |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 11.51 | signoff 1.6c | build/lib/egris__tt_025C_1v80.lib (11 cells) | egris characterise tt_025C_1v80 at 1da0b3e, 2026-12-21 06:28 UTC |
| ss_100C_1v60 | 22.02 | signoff 1.6c | build/lib/egris__ss_100C_1v60.lib (11 cells) | egris characterise ss_100C_1v60 at 1da0b3e, 2026-12-21 06:28 UTC |
| ff_n40C_1v95 | 11.64 | signoff 1.6c | build/lib/egris__ff_n40C_1v95.lib (11 cells) | egris characterise ff_n40C_1v95 at 1da0b3e, 2026-12-21 06:28 UTC |

## Largest difference in signoff's arcs check

signoff runs ngspice at one grid point and one point between grid points of every delay and slew table, at each side state that the arc's condition allows, and states its bound as 5% or 2 ps. Each row gives the item of that corner whose table value lies furthest from the slowest of those runs, as a share of that bound, from the table_ps and ngspice_ps of the items in build/signoff/egris/report.json.

| corner | item | table (ps) | ngspice, slowest state (ps) | difference (ps) | of the bound |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/A-X/rise/between | 98.74 | 100.86 | -2.12 | 0.42 |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/slew/SLEEP-X/fall/between | 95.86 | 97.86 | -2.00 | 0.41 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_2/ff_n40C_1v95/delay/A-Y/fall/between | -14.19 | -13.34 | -0.85 | 0.42 |

## Worst verification ratio

Each row gives the largest ratio over the tables of one cell at one corner, with the table where it occurs. The ratio is the error over its bound at the worst point compared, and a ratio above 1 is a miss. The bounds are given in reports/verify.md.

| cell | corner | worst ratio | table | verify run |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 0.53 | A->Y rise_transition | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 0.39 | SLEEP->X cell_fall | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 0.49 | SLEEP->X cell_fall | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 0.40 | A->X cell_rise | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 0.35 | A->X cell_rise | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 0.29 | A->X cell_fall | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 0.30 | A1->X rise_transition | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 0.64 | A->Y cell_fall | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 0.60 | A->Y cell_fall | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 0.35 | A->X cell_rise | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__buf_2 | tt_025C_1v80 | 0.41 | A->X rise_transition | egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 0.42 | A->Y cell_fall | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 0.45 | SLEEP->X cell_fall | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 0.63 | SLEEP->X cell_fall | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 0.49 | A->X rise_transition | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 0.42 | A->X rise_transition | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 0.36 | A->X cell_fall | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 0.39 | A1->X rise_transition | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 0.60 | A->Y cell_fall | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 0.59 | A->Y cell_fall | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 0.42 | A->X rise_transition | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__buf_2 | ss_100C_1v60 | 0.37 | A->X cell_rise | egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 0.49 | A->Y cell_fall | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 0.55 | SLEEP->X cell_fall | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:45 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 0.44 | SLEEP->X fall_power | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 0.48 | A->X cell_rise | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 0.34 | A->X fall_transition | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 0.26 | A->X cell_fall | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 0.42 | A0->X cell_rise | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 0.46 | A->Y cell_fall | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 0.50 | B->Y cell_fall | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 0.34 | A->X fall_transition | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |
| sky130_fd_sc_hd__buf_2 | ff_n40C_1v95 | 0.48 | A->X cell_rise | egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC |

## Error against the kit per table point

Each row of signoff's reference table (build/signoff/egris/models/reference.CORNER.csv) holds one point of a timing table in both libraries. Its signed error, (own_ps - kit_ps) / kit_ps in percent, is counted in bins 5% wide from -50% to +50%, with one bin below and one above that range. A bin holds its lower edge but not its upper one, so an error exactly on an edge counts in the bin above it, and an error of exactly +50% counts in the top bin.

| error (%) | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
| --- | --- | --- | --- |
| below -50 | 34 | 231 | 94 |
| -50 to -45 | 33 | 169 | 8 |
| -45 to -40 | 53 | 342 | 74 |
| -40 to -35 | 142 | 656 | 69 |
| -35 to -30 | 299 | 1141 | 99 |
| -30 to -25 | 552 | 1307 | 236 |
| -25 to -20 | 677 | 1671 | 414 |
| -20 to -15 | 870 | 1315 | 756 |
| -15 to -10 | 1074 | 874 | 855 |
| -10 to -5 | 1395 | 850 | 1086 |
| -5 to 0 | 896 | 649 | 1339 |
| 0 to 5 | 725 | 574 | 1045 |
| 5 to 10 | 417 | 87 | 639 |
| 10 to 15 | 410 | 53 | 637 |
| 15 to 20 | 326 | 37 | 463 |
| 20 to 25 | 7 | 30 | 311 |
| 25 to 30 | 0 | 23 | 286 |
| 30 to 35 | 0 | 12 | 417 |
| 35 to 40 | 0 | 9 | 245 |
| 40 to 45 | 2 | 6 | 129 |
| 45 to 50 | 0 | 5 | 20 |
| 50 and above | 4 | 11 | 118 |
| rows | 7916 | 10052 | 9340 |

The histograms are drawn to build/coverage/kit_error.CORNER.png, one file per corner. They are build outputs and are not committed.

## Change from an earlier build

The earlier build is .ci/run on a clean clone of 8566450 (2026-12-21), in ngspice's default mode, read from /work/before/build: signoff 1.6c (PASS) in /work/before/build/signoff/egris/report.json, and the verification records beside it. Its merged libraries must have the SHA-256 that its signoff run recorded.

| corner | median error before (%) | after (%) | change (points) | characterise run before |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 11.51 | 11.51 | +0.00 | egris characterise tt_025C_1v80 at 8566450, 2026-12-21 04:40 UTC |
| ss_100C_1v60 | 22.08 | 22.02 | -0.06 | egris characterise ss_100C_1v60 at 8566450, 2026-12-21 04:40 UTC |
| ff_n40C_1v95 | 12.08 | 11.64 | -0.45 | egris characterise ff_n40C_1v95 at 8566450, 2026-12-21 04:40 UTC |

| corner | arcs item before | of the bound before | arcs item after | of the bound after |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/A-X/rise/between (-2.12 ps) | 0.42 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/A-X/rise/between (-2.12 ps) | 0.42 |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/slew/SLEEP-X/fall/between (-2.05 ps) | 0.42 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/slew/SLEEP-X/fall/between (-2.00 ps) | 0.41 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1/ff_n40C_1v95/slew/A-Y/rise/between (+2.30 ps) | 0.60 | sky130_fd_sc_hd__inv_2/ff_n40C_1v95/delay/A-Y/fall/between (-0.85 ps) | 0.42 |

| cell | corner | worst ratio before | table before | worst ratio after | table after | change |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 0.53 | A->Y rise_transition | 0.53 | A->Y rise_transition | +0.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 0.39 | SLEEP->X cell_fall | 0.39 | SLEEP->X cell_fall | +0.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 0.49 | SLEEP->X cell_fall | 0.49 | SLEEP->X cell_fall | +0.00 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 0.40 | A->X cell_rise | 0.40 | A->X cell_rise | +0.00 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 0.35 | A->X cell_rise | 0.35 | A->X cell_rise | +0.00 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 0.29 | A->X cell_fall | 0.29 | A->X cell_fall | +0.00 |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 0.30 | A1->X rise_transition | 0.30 | A1->X rise_transition | +0.00 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 0.64 | A->Y cell_fall | 0.64 | A->Y cell_fall | +0.00 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 0.60 | A->Y cell_fall | 0.60 | A->Y cell_fall | +0.00 |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 0.35 | A->X cell_rise | 0.35 | A->X cell_rise | +0.00 |
| sky130_fd_sc_hd__buf_2 | tt_025C_1v80 | 0.41 | A->X rise_transition | 0.41 | A->X rise_transition | +0.00 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 0.42 | A->Y cell_fall | 0.42 | A->Y cell_fall | +0.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 0.45 | SLEEP->X cell_fall | 0.45 | SLEEP->X cell_fall | +0.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 0.63 | SLEEP->X cell_fall | 0.63 | SLEEP->X cell_fall | -0.00 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 0.49 | A->X rise_transition | 0.49 | A->X rise_transition | -0.00 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 0.41 | A->X rise_transition | 0.42 | A->X rise_transition | +0.01 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 0.36 | A->X cell_fall | 0.36 | A->X cell_fall | -0.00 |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 0.39 | A0->X rise_transition | 0.39 | A1->X rise_transition | -0.00 |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 0.59 | A->Y cell_fall | 0.60 | A->Y cell_fall | +0.01 |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 0.58 | A->Y cell_fall | 0.59 | A->Y cell_fall | +0.00 |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 0.41 | A->X rise_transition | 0.42 | A->X rise_transition | +0.01 |
| sky130_fd_sc_hd__buf_2 | ss_100C_1v60 | 0.37 | A->X cell_rise | 0.37 | A->X cell_rise | -0.00 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 0.49 | A->Y cell_fall | 0.49 | A->Y cell_fall | +0.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 0.55 | SLEEP->X cell_fall | 0.55 | SLEEP->X cell_fall | +0.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 0.47 | SLEEP->X fall_power | 0.44 | SLEEP->X fall_power | -0.03 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 0.48 | A->X cell_rise | 0.48 | A->X cell_rise | +0.00 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 0.34 | A->X fall_transition | 0.34 | A->X fall_transition | +0.00 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 0.26 | A->X cell_fall | 0.26 | A->X cell_fall | +0.00 |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 0.42 | A0->X cell_rise | 0.42 | A0->X cell_rise | -0.00 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 0.46 | A->Y cell_fall | 0.46 | A->Y cell_fall | +0.00 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 0.50 | B->Y cell_fall | 0.50 | B->Y cell_fall | -0.00 |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 0.34 | A->X fall_transition | 0.34 | A->X fall_transition | +0.00 |
| sky130_fd_sc_hd__buf_2 | ff_n40C_1v95 | 0.47 | A->X cell_rise | 0.48 | A->X cell_rise | +0.00 |

Verify runs before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC; egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC; egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.
