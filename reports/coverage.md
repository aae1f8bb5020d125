# Coverage against the kit and direct runs

The written Liberty files are compared with the kit's Liberty in two ways, both taken from signoff's output in build/signoff/egris, and with direct ngspice runs as `egris verify` records them in build/verify. The figures are quoted from those files and not computed again, except for the error histogram, which signoff does not give.

Run: `python -m egris.coverage --corners tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 --report reports/coverage.md` (`make coverage`, after `make ci` and `make signoff`) at 7675517, 2026-12-21 02:40 UTC.

## Median error against the kit

Signoff 1.6c gave the verdict PASS. Its median error against the kit at each corner is quoted from build/signoff/egris/report.json. The report names no commit, so each row names the characterise runs recorded in the merged Liberty file, which must have the SHA-256 that signoff recorded for it.

| corner | median error (%) | signoff | Liberty file | characterise run |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 11.51 | signoff 1.6c | build/lib/egris__tt_025C_1v80.lib (11 cells) | egris characterise tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| ss_100C_1v60 | 22.08 | signoff 1.6c | build/lib/egris__ss_100C_1v60.lib (11 cells) | egris characterise ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| ff_n40C_1v95 | 12.08 | signoff 1.6c | build/lib/egris__ff_n40C_1v95.lib (11 cells) | egris characterise ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |

## Worst verification ratio

Each row gives the largest ratio over the tables of one cell at one corner, with the table where it occurs. The ratio is the error over its bound at the worst point compared, and a ratio above 1 is a miss. The bounds are given in reports/verify.md.

| cell | corner | worst ratio | table | verify run |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_025C_1v80 | 0.53 | A->Y rise_transition | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | tt_025C_1v80 | 0.39 | SLEEP->X cell_fall | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | tt_025C_1v80 | 0.49 | SLEEP->X cell_fall | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | tt_025C_1v80 | 0.40 | A->X cell_rise | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | tt_025C_1v80 | 0.35 | A->X cell_rise | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 0.29 | A->X cell_fall | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | 0.30 | A1->X rise_transition | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 0.64 | A->Y cell_fall | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 0.60 | A->Y cell_fall | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__and2_1 | tt_025C_1v80 | 0.35 | A->X cell_rise | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__buf_2 | tt_025C_1v80 | 0.41 | A->X rise_transition | egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_100C_1v60 | 0.42 | A->Y cell_fall | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ss_100C_1v60 | 0.45 | SLEEP->X cell_fall | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ss_100C_1v60 | 0.63 | SLEEP->X cell_fall | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ss_100C_1v60 | 0.49 | A->X rise_transition | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ss_100C_1v60 | 0.41 | A->X rise_transition | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 0.36 | A->X cell_fall | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__mux2_4 | ss_100C_1v60 | 0.39 | A0->X rise_transition | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__inv_2 | ss_100C_1v60 | 0.59 | A->Y cell_fall | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 0.58 | A->Y cell_fall | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__and2_1 | ss_100C_1v60 | 0.41 | A->X rise_transition | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__buf_2 | ss_100C_1v60 | 0.37 | A->X cell_rise | egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 0.49 | A->Y cell_fall | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | ff_n40C_1v95 | 0.55 | SLEEP->X cell_fall | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | ff_n40C_1v95 | 0.47 | SLEEP->X fall_power | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | ff_n40C_1v95 | 0.48 | A->X cell_rise | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | ff_n40C_1v95 | 0.34 | A->X fall_transition | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 0.26 | A->X cell_fall | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__mux2_4 | ff_n40C_1v95 | 0.42 | A0->X cell_rise | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | 0.46 | A->Y cell_fall | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | 0.50 | B->Y cell_fall | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__and2_1 | ff_n40C_1v95 | 0.34 | A->X fall_transition | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |
| sky130_fd_sc_hd__buf_2 | ff_n40C_1v95 | 0.47 | A->X cell_rise | egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC |

## Error against the kit per table point

Each row of signoff's reference table (build/signoff/egris/models/reference.CORNER.csv) holds one point of a timing table in both libraries. Its signed error, (own_ps - kit_ps) / kit_ps in percent, is counted in bins 5% wide from -50% to +50%, with one bin below and one above that range. A bin holds its lower edge but not its upper one, so an error exactly on an edge counts in the bin above it, and an error of exactly +50% counts in the top bin.

| error (%) | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
| --- | --- | --- | --- |
| below -50 | 34 | 233 | 94 |
| -50 to -45 | 33 | 169 | 8 |
| -45 to -40 | 53 | 337 | 67 |
| -40 to -35 | 142 | 661 | 66 |
| -35 to -30 | 299 | 1150 | 106 |
| -30 to -25 | 552 | 1301 | 205 |
| -25 to -20 | 677 | 1671 | 400 |
| -20 to -15 | 870 | 1295 | 706 |
| -15 to -10 | 1074 | 873 | 878 |
| -10 to -5 | 1395 | 865 | 1062 |
| -5 to 0 | 896 | 640 | 1340 |
| 0 to 5 | 725 | 547 | 1019 |
| 5 to 10 | 417 | 79 | 633 |
| 10 to 15 | 410 | 52 | 610 |
| 15 to 20 | 326 | 40 | 473 |
| 20 to 25 | 7 | 27 | 358 |
| 25 to 30 | 0 | 23 | 218 |
| 30 to 35 | 0 | 11 | 355 |
| 35 to 40 | 0 | 8 | 329 |
| 40 to 45 | 2 | 7 | 204 |
| 45 to 50 | 0 | 4 | 91 |
| 50 and above | 4 | 11 | 118 |
| rows | 7916 | 10004 | 9340 |

The histograms are drawn to build/coverage/kit_error.CORNER.png, one file per corner. They are build outputs and are not committed.
