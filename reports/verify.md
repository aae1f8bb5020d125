# Verification against direct ngspice runs

Each table of the written Liberty file, read back and interpolated as OpenSTA does, against direct runs at one point inside every rectangle of its grid (0.3 of each interval in log space). A first run finds the point's window at half the characterisation's step count, and a second covers the input edge and the output edge with a time step four times finer than characterisation, and twice as fine across an output edge short enough to set the step. Leakage is compared with an operating-point deck of its own. The ratio is the worst error over the bound, which is 5% or 2 ps for delay and slew, 5% or 0.5 fJ for energy and 5% or 0.1 pW for leakage. A table whose simulated values all lie within the floor would pass a table of zeros, so it is marked as below the floor.

Each table's ratio is set beside the ratio of the same table in .ci/run on a clean clone of 8566450 (2026-12-21), in ngspice's default mode, read from /work/before/build. A table that the earlier run did not compare reads none.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 99 | -0.878 ps | 43.627 ps | 0.40 | pass | 0.40 | +0.00 |
| A->Y cell_fall | 99 | -1.133 ps | 46.718 ps | 0.49 | pass | 0.49 | +0.00 |
| A->Y rise_transition | 99 | +1.086 ps | 40.717 ps | 0.53 | pass | 0.53 | +0.00 |
| A->Y fall_transition | 99 | +1.066 ps | 39.529 ps | 0.53 | pass | 0.53 | +0.00 |
| A->Y rise_power | 99 | +0.056 fJ | 12.917 fJ | 0.09 | pass | 0.09 | +0.00 |
| A->Y fall_power | 99 | +0.062 fJ | -5.981 fJ | 0.12 | pass | 0.12 | +0.00 |
| leakage when !A | 1 | -0.000 pW | 0.151 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | -0.000 pW | 8.184 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 121 | -1.023 ps | 119.606 ps | 0.17 | pass | 0.17 | +0.00 |
| A->X cell_fall | 121 | -0.961 ps | 203.952 ps | 0.09 | pass | 0.09 | +0.00 |
| A->X rise_transition | 121 | +0.202 ps | 39.537 ps | 0.10 | pass | 0.10 | +0.00 |
| A->X fall_transition | 121 | +0.234 ps | 16.337 ps | 0.12 | pass | 0.12 | +0.00 |
| A->X rise_power | 121 | +0.056 fJ | 5.455 fJ | 0.11 | pass | 0.11 | +0.00 |
| A->X fall_power | 121 | +0.039 fJ | 8.054 fJ | 0.08 | pass | 0.08 | +0.00 |
| SLEEP->X cell_rise | 121 | -1.090 ps | 176.624 ps | 0.12 | pass | 0.12 | +0.00 |
| SLEEP->X cell_fall | 121 | -0.913 ps | 46.937 ps | 0.39 | pass | 0.39 | +0.00 |
| SLEEP->X rise_transition | 121 | +0.243 ps | 36.259 ps | 0.12 | pass | 0.12 | +0.00 |
| SLEEP->X fall_transition | 121 | +0.552 ps | 27.458 ps | 0.28 | pass | 0.28 | +0.00 |
| SLEEP->X rise_power | 121 | +0.019 fJ | 7.957 fJ | 0.04 | pass | 0.04 | +0.00 |
| SLEEP->X fall_power | 121 | -0.022 fJ | -0.320 fJ | 0.04 | pass | 0.04 | +0.00 |
| A when SLEEP rise_power | 11 | +0.008 fJ | 1.062 fJ | 0.02 | pass | 0.02 | +0.00 |
| A when SLEEP fall_power | 11 | +0.016 fJ | 5.354 fJ | 0.03 | pass | 0.03 | +0.00 |
| SLEEP when !A rise_power | 11 | +0.004 fJ | -3.157 fJ | 0.01 | pass | 0.01 | +0.00 |
| SLEEP when !A fall_power | 11 | +0.002 fJ | 3.256 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.804 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | -0.000 pW | 2.802 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP | 1 | -0.000 pW | 4.523 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&SLEEP | 1 | -0.000 pW | 4.252 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 156 | -1.316 ps | 210.243 ps | 0.13 | pass | 0.13 | +0.00 |
| A->X cell_fall | 156 | -2.120 ps | 424.186 ps | 0.10 | pass | 0.10 | +0.00 |
| A->X rise_transition | 156 | +0.557 ps | 164.200 ps | 0.07 | pass | 0.07 | +0.00 |
| A->X fall_transition | 156 | +0.326 ps | 19.502 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X rise_power | 156 | -0.224 fJ | 63.759 fJ | 0.07 | pass | 0.07 | -0.00 |
| A->X fall_power | 156 | +0.158 fJ | 57.451 fJ | 0.06 | pass | 0.06 | +0.00 |
| SLEEP->X cell_rise | 156 | -5.308 ps | 503.156 ps | 0.21 | pass | 0.21 | +0.00 |
| SLEEP->X cell_fall | 156 | -0.971 ps | 25.525 ps | 0.49 | pass | 0.49 | +0.00 |
| SLEEP->X rise_transition | 156 | -0.510 ps | 33.753 ps | 0.26 | pass | 0.26 | +0.00 |
| SLEEP->X fall_transition | 156 | +2.449 ps | 181.431 ps | 0.27 | pass | 0.27 | +0.00 |
| SLEEP->X rise_power | 156 | +0.165 fJ | 44.368 fJ | 0.07 | pass | 0.07 | +0.00 |
| SLEEP->X fall_power | 156 | +0.167 fJ | -10.091 fJ | 0.33 | pass | 0.33 | +0.00 |
| A when SLEEP rise_power | 13 | +0.023 fJ | 22.561 fJ | 0.02 | pass | 0.02 | +0.00 |
| A when SLEEP fall_power | 13 | +0.033 fJ | 32.304 fJ | 0.02 | pass | 0.02 | +0.00 |
| SLEEP when !A rise_power | 13 | +0.002 fJ | -10.247 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP when !A fall_power | 13 | +0.049 fJ | 15.811 fJ | 0.06 | pass | 0.06 | +0.00 |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.882 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | -0.000 pW | 22.261 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP | 1 | -0.000 pW | 9.058 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&SLEEP | 1 | +0.000 pW | 27.280 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.592 ps | 79.705 ps | 0.40 | pass | 0.40 | +0.00 |
| A->X cell_fall | 48 | -2.909 ps | 396.246 ps | 0.15 | pass | 0.15 | +0.00 |
| A->X rise_transition | 48 | +1.217 ps | 67.460 ps | 0.36 | pass | 0.36 | +0.00 |
| A->X fall_transition | 48 | -0.705 ps | 55.100 ps | 0.26 | pass | 0.26 | +0.00 |
| A->X rise_power | 48 | -0.038 fJ | 4.707 fJ | 0.08 | pass | 0.08 | +0.00 |
| A->X fall_power | 48 | -0.024 fJ | 7.931 fJ | 0.05 | pass | 0.05 | +0.00 |
| SLEEP->X cell_rise | 48 | -1.688 ps | 85.891 ps | 0.39 | pass | 0.39 | +0.00 |
| SLEEP->X cell_fall | 48 | -1.502 ps | 218.651 ps | 0.14 | pass | 0.14 | +0.00 |
| SLEEP->X rise_transition | 48 | +1.163 ps | 65.390 ps | 0.36 | pass | 0.36 | +0.00 |
| SLEEP->X fall_transition | 48 | -0.436 ps | 47.700 ps | 0.18 | pass | 0.18 | +0.00 |
| SLEEP->X rise_power | 48 | -0.028 fJ | 5.132 fJ | 0.06 | pass | 0.06 | +0.00 |
| SLEEP->X fall_power | 48 | -0.028 fJ | 8.741 fJ | 0.06 | pass | 0.06 | +0.00 |
| A when SLEEP rise_power | 8 | +0.000 fJ | -0.517 fJ | 0.00 | pass | 0.00 | +0.00 |
| A when SLEEP fall_power | 8 | -0.001 fJ | 0.741 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP when A rise_power | 8 | +0.003 fJ | -1.316 fJ | 0.01 | pass | 0.01 | +0.00 |
| SLEEP when A fall_power | 8 | +0.001 fJ | 1.387 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.879 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | +0.000 pW | 0.427 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP | 1 | +0.000 pW | 4.298 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&SLEEP | 1 | -0.000 pW | 4.298 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.702 ps | 96.283 ps | 0.35 | pass | 0.35 | +0.00 |
| A->X cell_fall | 48 | -1.913 ps | 142.166 ps | 0.27 | pass | 0.27 | +0.00 |
| A->X rise_transition | 48 | +0.974 ps | 64.542 ps | 0.30 | pass | 0.30 | +0.00 |
| A->X fall_transition | 48 | +2.024 ps | 149.030 ps | 0.27 | pass | 0.27 | +0.00 |
| A->X rise_power | 48 | -0.026 fJ | 4.839 fJ | 0.05 | pass | 0.05 | +0.00 |
| A->X fall_power | 48 | +0.034 fJ | 7.985 fJ | 0.07 | pass | 0.07 | +0.00 |
| SLEEP_B->X cell_rise | 48 | -1.503 ps | 95.744 ps | 0.31 | pass | 0.31 | +0.00 |
| SLEEP_B->X cell_fall | 48 | -1.111 ps | 156.609 ps | 0.14 | pass | 0.14 | +0.00 |
| SLEEP_B->X rise_transition | 48 | +0.839 ps | 69.540 ps | 0.24 | pass | 0.24 | +0.00 |
| SLEEP_B->X fall_transition | 48 | +0.522 ps | 16.166 ps | 0.26 | pass | 0.26 | +0.00 |
| SLEEP_B->X rise_power | 48 | -0.030 fJ | 4.901 fJ | 0.06 | pass | 0.06 | +0.00 |
| SLEEP_B->X fall_power | 48 | -0.029 fJ | 9.522 fJ | 0.06 | pass | 0.06 | +0.00 |
| A when !SLEEP_B rise_power | 8 | +0.002 fJ | -1.382 fJ | 0.00 | pass | 0.00 | +0.00 |
| A when !SLEEP_B fall_power | 8 | +0.000 fJ | 1.722 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP_B when !A rise_power | 8 | +0.000 fJ | -1.385 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP_B when !A fall_power | 8 | +0.002 fJ | 1.382 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 2.771 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP_B | 1 | +0.000 pW | 2.803 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&!SLEEP_B | 1 | +0.000 pW | 2.830 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&SLEEP_B | 1 | +0.000 pW | 8.371 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -2.684 ps | 239.361 ps | 0.22 | pass | 0.22 | +0.00 |
| A->X cell_fall | 36 | -5.657 ps | 388.191 ps | 0.29 | pass | 0.29 | +0.00 |
| A->X rise_transition | 36 | +0.381 ps | 62.741 ps | 0.12 | pass | 0.12 | +0.00 |
| A->X fall_transition | 36 | -0.317 ps | 29.763 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X rise_power | 36 | -0.788 fJ | 66.471 fJ | 0.24 | pass | 0.24 | +0.00 |
| A->X fall_power | 36 | +0.201 fJ | 58.320 fJ | 0.07 | pass | 0.07 | +0.00 |
| leakage when !A | 1 | +0.000 pW | 14.577 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | -0.000 pW | 9.122 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__mux2_4 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 56 | -2.344 ps | 167.927 ps | 0.28 | pass | 0.28 | +0.00 |
| A0->X cell_fall | 56 | -3.193 ps | 317.657 ps | 0.20 | pass | 0.20 | +0.00 |
| A0->X rise_transition | 56 | +3.255 ps | 214.570 ps | 0.30 | pass | 0.30 | +0.00 |
| A0->X fall_transition | 56 | +4.233 ps | 295.180 ps | 0.29 | pass | 0.29 | +0.00 |
| A0->X rise_power | 56 | -0.185 fJ | 21.570 fJ | 0.17 | pass | 0.17 | +0.00 |
| A0->X fall_power | 56 | -0.155 fJ | 29.156 fJ | 0.11 | pass | 0.11 | +0.00 |
| A1->X cell_rise | 56 | -2.345 ps | 167.938 ps | 0.28 | pass | 0.28 | +0.00 |
| A1->X cell_fall | 56 | -3.203 ps | 317.652 ps | 0.20 | pass | 0.20 | +0.00 |
| A1->X rise_transition | 56 | +3.258 ps | 214.570 ps | 0.30 | pass | 0.30 | +0.00 |
| A1->X fall_transition | 56 | +4.225 ps | 295.190 ps | 0.29 | pass | 0.29 | +0.00 |
| A1->X rise_power | 56 | -0.181 fJ | 21.399 fJ | 0.17 | pass | 0.17 | +0.00 |
| A1->X fall_power | 56 | -0.155 fJ | 29.153 fJ | 0.11 | pass | 0.11 | +0.00 |
| S->X when !A0&A1 cell_rise | 56 | -3.359 ps | 295.827 ps | 0.23 | pass | 0.23 | +0.00 |
| S->X when !A0&A1 cell_fall | 56 | -3.291 ps | 324.975 ps | 0.20 | pass | 0.20 | +0.00 |
| S->X when !A0&A1 rise_transition | 56 | +2.108 ps | 211.370 ps | 0.20 | pass | 0.20 | +0.00 |
| S->X when !A0&A1 fall_transition | 56 | +3.332 ps | 282.460 ps | 0.24 | pass | 0.24 | +0.00 |
| S->X when !A0&A1 rise_power | 56 | -0.146 fJ | 21.921 fJ | 0.13 | pass | 0.13 | +0.00 |
| S->X when !A0&A1 fall_power | 56 | -0.155 fJ | 37.801 fJ | 0.08 | pass | 0.08 | +0.00 |
| S->X when A0&!A1 cell_rise | 56 | -2.308 ps | 216.665 ps | 0.21 | pass | 0.21 | +0.00 |
| S->X when A0&!A1 cell_fall | 56 | -4.088 ps | 370.958 ps | 0.22 | pass | 0.22 | +0.00 |
| S->X when A0&!A1 rise_transition | 56 | +0.732 ps | 206.450 ps | 0.07 | pass | 0.07 | +0.00 |
| S->X when A0&!A1 fall_transition | 56 | -0.521 ps | 46.222 ps | 0.23 | pass | 0.23 | +0.00 |
| S->X when A0&!A1 rise_power | 56 | -0.170 fJ | 35.207 fJ | 0.10 | pass | 0.10 | +0.00 |
| S->X when A0&!A1 fall_power | 56 | -0.174 fJ | 25.561 fJ | 0.14 | pass | 0.14 | +0.00 |
| A0 when !A1&S rise_power | 8 | +0.003 fJ | -3.064 fJ | 0.01 | pass | 0.01 | +0.00 |
| A0 when !A1&S fall_power | 8 | +0.002 fJ | 3.756 fJ | 0.00 | pass | 0.00 | +0.00 |
| A0 when A1&S rise_power | 8 | +0.001 fJ | -1.245 fJ | 0.00 | pass | 0.00 | +0.00 |
| A0 when A1&S fall_power | 8 | -0.002 fJ | 1.749 fJ | 0.00 | pass | 0.00 | +0.00 |
| A1 when !A0&!S rise_power | 8 | +0.008 fJ | -3.182 fJ | 0.02 | pass | 0.02 | +0.00 |
| A1 when !A0&!S fall_power | 8 | +0.002 fJ | 3.762 fJ | 0.00 | pass | 0.00 | +0.00 |
| A1 when A0&!S rise_power | 8 | +0.001 fJ | -1.284 fJ | 0.00 | pass | 0.00 | +0.00 |
| A1 when A0&!S fall_power | 8 | -0.002 fJ | 1.884 fJ | 0.00 | pass | 0.00 | -0.00 |
| S when !A0&!A1 rise_power | 8 | +0.028 fJ | -2.093 fJ | 0.06 | pass | 0.06 | +0.00 |
| S when !A0&!A1 fall_power | 8 | +0.031 fJ | 10.905 fJ | 0.06 | pass | 0.06 | +0.00 |
| S when A0&A1 rise_power | 8 | +0.031 fJ | -1.917 fJ | 0.06 | pass | 0.06 | +0.00 |
| S when A0&A1 fall_power | 8 | +0.020 fJ | 10.942 fJ | 0.04 | pass | 0.04 | +0.00 |
| leakage when !A0&!A1&!S | 1 | -0.000 pW | 11.423 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A0&!A1&S | 1 | -0.000 pW | 13.925 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A0&A1&!S | 1 | +0.000 pW | 11.577 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A0&A1&S | 1 | +0.000 pW | 6.534 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A0&!A1&!S | 1 | +0.000 pW | 4.031 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A0&!A1&S | 1 | +0.000 pW | 14.080 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A0&A1&!S | 1 | +0.000 pW | 6.578 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A0&A1&S | 1 | +0.000 pW | 9.081 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__inv_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 120 | -0.643 ps | 24.791 ps | 0.32 | pass | 0.32 | +0.00 |
| A->Y cell_fall | 120 | -1.271 ps | 6.817 ps | 0.64 | pass | 0.64 | +0.00 |
| A->Y rise_transition | 120 | +0.703 ps | 21.741 ps | 0.35 | pass | 0.35 | +0.00 |
| A->Y fall_transition | 120 | +0.590 ps | 21.540 ps | 0.30 | pass | 0.30 | +0.00 |
| A->Y rise_power | 120 | +0.052 fJ | 10.328 fJ | 0.10 | pass | 0.10 | +0.00 |
| A->Y fall_power | 120 | +0.059 fJ | -2.972 fJ | 0.12 | pass | 0.12 | +0.00 |
| leakage when !A | 1 | +0.000 pW | 0.450 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | +0.000 pW | 5.456 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__nand2_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 120 | -6.829 ps | 710.297 ps | 0.19 | pass | 0.19 | +0.00 |
| A->Y cell_fall | 120 | -1.204 ps | 40.222 ps | 0.60 | pass | 0.60 | +0.00 |
| A->Y rise_transition | 120 | +0.672 ps | 18.751 ps | 0.34 | pass | 0.34 | +0.00 |
| A->Y fall_transition | 120 | +0.622 ps | 24.704 ps | 0.31 | pass | 0.31 | +0.00 |
| A->Y rise_power | 120 | +0.028 fJ | 5.136 fJ | 0.06 | pass | 0.06 | +0.00 |
| A->Y fall_power | 120 | +0.025 fJ | -0.938 fJ | 0.05 | pass | 0.05 | +0.00 |
| B->Y cell_rise | 120 | -6.648 ps | 722.757 ps | 0.18 | pass | 0.18 | +0.00 |
| B->Y cell_fall | 120 | -1.249 ps | 53.567 ps | 0.47 | pass | 0.47 | +0.00 |
| B->Y rise_transition | 120 | +0.453 ps | 21.403 ps | 0.23 | pass | 0.23 | +0.00 |
| B->Y fall_transition | 120 | +0.359 ps | 24.562 ps | 0.18 | pass | 0.18 | +0.00 |
| B->Y rise_power | 120 | -0.029 fJ | 7.956 fJ | 0.06 | pass | 0.06 | +0.00 |
| B->Y fall_power | 120 | +0.023 fJ | -1.071 fJ | 0.05 | pass | 0.05 | -0.00 |
| A when !B rise_power | 10 | +0.004 fJ | -3.253 fJ | 0.01 | pass | 0.01 | +0.00 |
| A when !B fall_power | 10 | +0.001 fJ | 3.767 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A rise_power | 10 | -0.000 fJ | -3.249 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A fall_power | 10 | +0.001 fJ | 3.238 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!B | 1 | +0.000 pW | 0.062 pW | 0.00 | pass, below the floor | 0.00 | -0.00 |
| leakage when !A&B | 1 | +0.000 pW | 0.225 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!B | 1 | +0.000 pW | 0.217 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&B | 1 | +0.000 pW | 5.456 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__and2_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.702 ps | 96.283 ps | 0.35 | pass | 0.35 | +0.00 |
| A->X cell_fall | 48 | -1.913 ps | 142.166 ps | 0.27 | pass | 0.27 | +0.00 |
| A->X rise_transition | 48 | +0.974 ps | 64.542 ps | 0.30 | pass | 0.30 | +0.00 |
| A->X fall_transition | 48 | +2.024 ps | 149.030 ps | 0.27 | pass | 0.27 | +0.00 |
| A->X rise_power | 48 | -0.026 fJ | 4.839 fJ | 0.05 | pass | 0.05 | +0.00 |
| A->X fall_power | 48 | +0.034 fJ | 7.985 fJ | 0.07 | pass | 0.07 | +0.00 |
| B->X cell_rise | 48 | -1.503 ps | 95.744 ps | 0.31 | pass | 0.31 | +0.00 |
| B->X cell_fall | 48 | -1.111 ps | 156.609 ps | 0.14 | pass | 0.14 | +0.00 |
| B->X rise_transition | 48 | +0.839 ps | 69.540 ps | 0.24 | pass | 0.24 | +0.00 |
| B->X fall_transition | 48 | +0.522 ps | 16.166 ps | 0.26 | pass | 0.26 | +0.00 |
| B->X rise_power | 48 | -0.030 fJ | 4.901 fJ | 0.06 | pass | 0.06 | +0.00 |
| B->X fall_power | 48 | -0.029 fJ | 9.522 fJ | 0.06 | pass | 0.06 | +0.00 |
| A when !B rise_power | 8 | +0.002 fJ | -1.382 fJ | 0.00 | pass | 0.00 | +0.00 |
| A when !B fall_power | 8 | +0.000 fJ | 1.722 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A rise_power | 8 | +0.000 fJ | -1.385 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A fall_power | 8 | +0.002 fJ | 1.382 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!B | 1 | +0.000 pW | 2.771 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&B | 1 | +0.000 pW | 2.803 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&!B | 1 | +0.000 pW | 2.830 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&B | 1 | +0.000 pW | 8.371 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__buf_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify tt_025C_1v80 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.920 ps | 98.736 ps | 0.39 | pass | 0.39 | +0.00 |
| A->X cell_fall | 48 | -1.614 ps | 146.164 ps | 0.22 | pass | 0.22 | +0.00 |
| A->X rise_transition | 48 | +2.242 ps | 108.160 ps | 0.41 | pass | 0.41 | +0.00 |
| A->X fall_transition | 48 | +2.346 ps | 131.980 ps | 0.36 | pass | 0.36 | +0.00 |
| A->X rise_power | 48 | -0.076 fJ | 9.384 fJ | 0.15 | pass | 0.15 | +0.00 |
| A->X fall_power | 48 | -0.064 fJ | 13.237 fJ | 0.10 | pass | 0.10 | +0.00 |
| leakage when !A | 1 | +0.000 pW | 5.531 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | -0.000 pW | 3.053 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 132 | -17.923 ps | 994.370 ps | 0.36 | pass | 0.36 | -0.00 |
| A->Y cell_fall | 132 | -3.664 ps | 173.200 ps | 0.42 | pass | 0.42 | +0.00 |
| A->Y rise_transition | 132 | +0.801 ps | 43.600 ps | 0.37 | pass | 0.37 | +0.00 |
| A->Y fall_transition | 132 | +0.874 ps | 48.764 ps | 0.36 | pass | 0.36 | +0.00 |
| A->Y rise_power | 132 | +0.063 fJ | 10.238 fJ | 0.12 | pass | 0.12 | -0.00 |
| A->Y fall_power | 132 | -0.121 fJ | -3.278 fJ | 0.24 | pass | 0.40 | -0.16 |
| leakage when !A | 1 | -0.000 pW | 0.341 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | +0.000 pW | 3.322 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 132 | -4.685 ps | 348.410 ps | 0.27 | pass | 0.27 | -0.00 |
| A->X cell_fall | 132 | -6.502 ps | 886.470 ps | 0.15 | pass | 0.15 | +0.00 |
| A->X rise_transition | 132 | +1.313 ps | 162.090 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X fall_transition | 132 | +0.521 ps | 25.254 ps | 0.26 | pass | 0.26 | -0.00 |
| A->X rise_power | 132 | +0.021 fJ | 4.431 fJ | 0.04 | pass | 0.04 | +0.00 |
| A->X fall_power | 132 | +0.016 fJ | 6.255 fJ | 0.03 | pass | 0.03 | -0.00 |
| SLEEP->X cell_rise | 132 | -2.919 ps | 286.687 ps | 0.20 | pass | 0.20 | -0.00 |
| SLEEP->X cell_fall | 132 | -3.468 ps | 152.890 ps | 0.45 | pass | 0.45 | +0.00 |
| SLEEP->X rise_transition | 132 | -2.460 ps | 252.880 ps | 0.19 | pass | 0.19 | +0.00 |
| SLEEP->X fall_transition | 132 | +2.003 ps | 140.129 ps | 0.29 | pass | 0.29 | -0.00 |
| SLEEP->X rise_power | 132 | +0.030 fJ | 6.201 fJ | 0.06 | pass | 0.06 | -0.00 |
| SLEEP->X fall_power | 132 | -0.028 fJ | -0.119 fJ | 0.06 | pass | 0.06 | -0.00 |
| A when SLEEP rise_power | 12 | +0.005 fJ | 0.918 fJ | 0.01 | pass | 0.01 | -0.00 |
| A when SLEEP fall_power | 12 | +0.014 fJ | 4.187 fJ | 0.03 | pass | 0.03 | +0.00 |
| SLEEP when !A rise_power | 12 | +0.009 fJ | -2.350 fJ | 0.02 | pass | 0.02 | -0.00 |
| SLEEP when !A fall_power | 12 | +0.002 fJ | 2.544 fJ | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.278 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | -0.000 pW | 0.770 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP | 1 | +0.000 pW | 10.128 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&SLEEP | 1 | -0.000 pW | 1.743 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 169 | -1.741 ps | 227.743 ps | 0.15 | pass | 0.14 | +0.01 |
| A->X cell_fall | 169 | -2.639 ps | 383.820 ps | 0.14 | pass | 0.14 | -0.00 |
| A->X rise_transition | 169 | +1.173 ps | 240.600 ps | 0.10 | pass | 0.10 | +0.00 |
| A->X fall_transition | 169 | +0.423 ps | 26.454 ps | 0.21 | pass | 0.19 | +0.02 |
| A->X rise_power | 169 | -0.408 fJ | 49.869 fJ | 0.16 | pass | 0.16 | -0.00 |
| A->X fall_power | 169 | +0.178 fJ | 45.379 fJ | 0.08 | pass | 0.05 | +0.03 |
| SLEEP->X cell_rise | 169 | -2.272 ps | 205.654 ps | 0.22 | pass | 0.24 | -0.02 |
| SLEEP->X cell_fall | 169 | -1.259 ps | 19.360 ps | 0.63 | pass | 0.63 | -0.00 |
| SLEEP->X rise_transition | 169 | -1.323 ps | 63.419 ps | 0.42 | pass | 0.33 | +0.09 |
| SLEEP->X fall_transition | 169 | +0.904 ps | 47.224 ps | 0.38 | pass | 0.35 | +0.03 |
| SLEEP->X rise_power | 169 | +0.207 fJ | 35.752 fJ | 0.12 | pass | 0.13 | -0.02 |
| SLEEP->X fall_power | 169 | +0.177 fJ | -3.921 fJ | 0.35 | pass | 0.36 | -0.00 |
| A when SLEEP rise_power | 13 | +0.025 fJ | 17.346 fJ | 0.03 | pass | 0.02 | +0.00 |
| A when SLEEP fall_power | 13 | +0.068 fJ | 24.930 fJ | 0.05 | pass | 0.05 | -0.00 |
| SLEEP when !A rise_power | 13 | +0.002 fJ | -8.266 fJ | 0.00 | pass | 0.00 | -0.00 |
| SLEEP when !A fall_power | 13 | -0.046 fJ | 12.245 fJ | 0.08 | pass | 0.09 | -0.01 |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 14.380 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | +0.000 pW | 13.845 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP | 1 | -0.000 pW | 74.622 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&SLEEP | 1 | +0.000 pW | 11.072 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 77 | -9.108 ps | 412.470 ps | 0.44 | pass | 0.44 | -0.00 |
| A->X cell_fall | 77 | -10.924 ps | 1054.860 ps | 0.21 | pass | 0.21 | -0.00 |
| A->X rise_transition | 77 | +2.955 ps | 121.700 ps | 0.49 | pass | 0.49 | -0.00 |
| A->X fall_transition | 77 | +7.194 ps | 410.100 ps | 0.35 | pass | 0.35 | +0.00 |
| A->X rise_power | 77 | -0.077 fJ | 3.637 fJ | 0.15 | pass | 0.15 | -0.00 |
| A->X fall_power | 77 | -0.022 fJ | 5.992 fJ | 0.04 | pass | 0.04 | +0.00 |
| SLEEP->X cell_rise | 77 | -9.177 ps | 467.810 ps | 0.39 | pass | 0.39 | -0.00 |
| SLEEP->X cell_fall | 77 | -12.403 ps | 1343.520 ps | 0.18 | pass | 0.18 | +0.00 |
| SLEEP->X rise_transition | 77 | +2.743 ps | 117.820 ps | 0.47 | pass | 0.47 | -0.01 |
| SLEEP->X fall_transition | 77 | +5.676 ps | 412.120 ps | 0.28 | pass | 0.27 | +0.00 |
| SLEEP->X rise_power | 77 | +0.062 fJ | 3.798 fJ | 0.12 | pass | 0.12 | +0.00 |
| SLEEP->X fall_power | 77 | -0.024 fJ | 6.661 fJ | 0.05 | pass | 0.05 | +0.00 |
| A when SLEEP rise_power | 11 | +0.000 fJ | -0.416 fJ | 0.00 | pass, below the floor | 0.00 | -0.00 |
| A when SLEEP fall_power | 11 | -0.003 fJ | 0.580 fJ | 0.01 | pass | 0.01 | +0.00 |
| SLEEP when A rise_power | 11 | +0.006 fJ | -0.921 fJ | 0.01 | pass | 0.01 | -0.00 |
| SLEEP when A fall_power | 11 | +0.000 fJ | 1.052 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.449 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A&SLEEP | 1 | +0.000 pW | 4.717 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&!SLEEP | 1 | -0.000 pW | 5.603 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&SLEEP | 1 | -0.000 pW | 5.540 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 63 | -11.018 ps | 547.370 ps | 0.40 | pass | 0.40 | -0.00 |
| A->X cell_fall | 63 | -9.370 ps | 893.330 ps | 0.21 | pass | 0.21 | +0.00 |
| A->X rise_transition | 63 | +2.691 ps | 126.940 ps | 0.42 | pass | 0.41 | +0.01 |
| A->X fall_transition | 63 | +6.482 ps | 378.420 ps | 0.34 | pass | 0.34 | -0.00 |
| A->X rise_power | 63 | -0.074 fJ | 3.840 fJ | 0.15 | pass | 0.15 | -0.00 |
| A->X fall_power | 63 | +0.030 fJ | 6.093 fJ | 0.06 | pass | 0.06 | +0.00 |
| SLEEP_B->X cell_rise | 63 | -11.063 ps | 595.800 ps | 0.37 | pass | 0.37 | -0.00 |
| SLEEP_B->X cell_fall | 63 | -12.867 ps | 1309.430 ps | 0.20 | pass | 0.20 | +0.00 |
| SLEEP_B->X rise_transition | 63 | +1.999 ps | 124.050 ps | 0.32 | pass | 0.33 | -0.01 |
| SLEEP_B->X fall_transition | 63 | -1.363 ps | 94.410 ps | 0.29 | pass | 0.29 | -0.00 |
| SLEEP_B->X rise_power | 63 | -0.068 fJ | 3.645 fJ | 0.14 | pass | 0.14 | -0.00 |
| SLEEP_B->X fall_power | 63 | -0.026 fJ | 7.002 fJ | 0.05 | pass | 0.05 | +0.00 |
| A when !SLEEP_B rise_power | 9 | -0.001 fJ | -1.076 fJ | 0.00 | pass | 0.00 | +0.00 |
| A when !SLEEP_B fall_power | 9 | +0.000 fJ | 1.304 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP_B when !A rise_power | 9 | +0.000 fJ | -1.047 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP_B when !A fall_power | 9 | +0.006 fJ | 1.046 fJ | 0.01 | pass | 0.01 | +0.00 |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 1.162 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP_B | 1 | -0.000 pW | 1.278 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP_B | 1 | +0.000 pW | 1.280 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&SLEEP_B | 1 | +0.000 pW | 6.680 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -5.131 ps | 355.959 ps | 0.29 | pass | 0.29 | -0.00 |
| A->X cell_fall | 48 | -6.935 ps | 380.944 ps | 0.36 | pass | 0.36 | -0.00 |
| A->X rise_transition | 48 | +0.755 ps | 123.710 ps | 0.12 | pass | 0.12 | +0.00 |
| A->X fall_transition | 48 | -0.503 ps | 46.837 ps | 0.21 | pass | 0.22 | -0.00 |
| A->X rise_power | 48 | -0.766 fJ | 48.288 fJ | 0.32 | pass | 0.32 | -0.00 |
| A->X fall_power | 48 | +0.234 fJ | 46.382 fJ | 0.10 | pass | 0.10 | +0.00 |
| leakage when !A | 1 | +0.000 pW | 37.884 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A | 1 | -0.000 pW | 32.492 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__mux2_4 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 81 | -9.704 ps | 798.970 ps | 0.24 | pass | 0.24 | -0.00 |
| A0->X cell_fall | 81 | -19.420 ps | 1740.580 ps | 0.22 | pass | 0.22 | +0.00 |
| A0->X rise_transition | 81 | +9.583 ps | 497.260 ps | 0.39 | pass | 0.39 | -0.00 |
| A0->X fall_transition | 81 | +5.657 ps | 335.770 ps | 0.34 | pass | 0.34 | -0.00 |
| A0->X rise_power | 81 | -0.134 fJ | 16.500 fJ | 0.16 | pass | 0.16 | +0.00 |
| A0->X fall_power | 81 | -0.141 fJ | 22.531 fJ | 0.13 | pass | 0.12 | +0.00 |
| A1->X cell_rise | 81 | -9.704 ps | 798.950 ps | 0.24 | pass | 0.24 | -0.00 |
| A1->X cell_fall | 81 | -19.416 ps | 1740.610 ps | 0.22 | pass | 0.22 | +0.00 |
| A1->X rise_transition | 81 | +9.588 ps | 497.260 ps | 0.39 | pass | 0.39 | -0.00 |
| A1->X fall_transition | 81 | +5.670 ps | 335.760 ps | 0.34 | pass | 0.34 | -0.00 |
| A1->X rise_power | 81 | -0.139 fJ | 16.399 fJ | 0.17 | pass | 0.17 | +0.00 |
| A1->X fall_power | 81 | -0.141 fJ | 22.531 fJ | 0.13 | pass | 0.12 | +0.00 |
| S->X when !A0&A1 cell_rise | 81 | -9.029 ps | 777.200 ps | 0.23 | pass | 0.23 | -0.00 |
| S->X when !A0&A1 cell_fall | 81 | -17.602 ps | 1668.920 ps | 0.21 | pass | 0.21 | -0.00 |
| S->X when !A0&A1 rise_transition | 81 | +5.785 ps | 491.230 ps | 0.24 | pass | 0.24 | -0.00 |
| S->X when !A0&A1 fall_transition | 81 | +8.731 ps | 800.550 ps | 0.22 | pass | 0.22 | -0.00 |
| S->X when !A0&A1 rise_power | 81 | +0.207 fJ | 18.672 fJ | 0.22 | pass | 0.22 | +0.00 |
| S->X when !A0&A1 fall_power | 81 | -0.147 fJ | 29.860 fJ | 0.10 | pass | 0.10 | +0.00 |
| S->X when A0&!A1 cell_rise | 81 | -1.539 ps | 292.127 ps | 0.11 | pass | 0.11 | -0.00 |
| S->X when A0&!A1 cell_fall | 81 | -8.019 ps | 761.980 ps | 0.21 | pass | 0.21 | +0.00 |
| S->X when A0&!A1 rise_transition | 81 | +0.394 ps | 131.000 ps | 0.06 | pass | 0.06 | +0.00 |
| S->X when A0&!A1 fall_transition | 81 | +2.194 ps | 255.380 ps | 0.17 | pass | 0.17 | -0.00 |
| S->X when A0&!A1 rise_power | 81 | -0.137 fJ | 28.196 fJ | 0.10 | pass | 0.10 | +0.00 |
| S->X when A0&!A1 fall_power | 81 | -0.142 fJ | 20.171 fJ | 0.14 | pass | 0.14 | -0.00 |
| A0 when !A1&S rise_power | 9 | +0.013 fJ | -2.355 fJ | 0.03 | pass | 0.03 | -0.00 |
| A0 when !A1&S fall_power | 9 | +0.000 fJ | 2.926 fJ | 0.00 | pass | 0.00 | +0.00 |
| A0 when A1&S rise_power | 9 | -0.001 fJ | -1.013 fJ | 0.00 | pass | 0.00 | +0.00 |
| A0 when A1&S fall_power | 9 | -0.004 fJ | 1.481 fJ | 0.01 | pass | 0.01 | +0.00 |
| A1 when !A0&!S rise_power | 9 | -0.007 fJ | -2.449 fJ | 0.01 | pass | 0.01 | -0.00 |
| A1 when !A0&!S fall_power | 9 | +0.001 fJ | 2.925 fJ | 0.00 | pass | 0.00 | -0.00 |
| A1 when A0&!S rise_power | 9 | -0.001 fJ | -1.042 fJ | 0.00 | pass | 0.00 | -0.00 |
| A1 when A0&!S fall_power | 9 | -0.004 fJ | 1.590 fJ | 0.01 | pass | 0.01 | +0.00 |
| S when !A0&!A1 rise_power | 9 | +0.027 fJ | -1.617 fJ | 0.05 | pass | 0.05 | +0.00 |
| S when !A0&!A1 fall_power | 9 | +0.031 fJ | 8.611 fJ | 0.06 | pass | 0.06 | +0.00 |
| S when A0&A1 rise_power | 9 | +0.036 fJ | -1.464 fJ | 0.07 | pass | 0.07 | +0.00 |
| S when A0&A1 fall_power | 9 | +0.022 fJ | 8.453 fJ | 0.04 | pass | 0.04 | +0.00 |
| leakage when !A0&!A1&!S | 1 | +0.000 pW | 14.112 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A0&!A1&S | 1 | +0.000 pW | 10.694 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A0&A1&!S | 1 | +0.000 pW | 16.950 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A0&A1&S | 1 | +0.000 pW | 20.983 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A0&!A1&!S | 1 | -0.000 pW | 24.402 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A0&!A1&S | 1 | -0.000 pW | 13.531 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A0&A1&!S | 1 | -0.000 pW | 24.335 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A0&A1&S | 1 | +0.000 pW | 20.916 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__inv_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 169 | -23.309 ps | 1772.330 ps | 0.26 | pass | 0.26 | -0.00 |
| A->Y cell_fall | 169 | -1.209 ps | 23.130 ps | 0.60 | pass | 0.59 | +0.01 |
| A->Y rise_transition | 169 | +2.052 ps | 123.155 ps | 0.33 | pass | 0.33 | -0.00 |
| A->Y fall_transition | 169 | +1.106 ps | 59.483 ps | 0.37 | pass | 0.37 | +0.00 |
| A->Y rise_power | 169 | +0.069 fJ | 9.194 fJ | 0.14 | pass | 0.14 | -0.00 |
| A->Y fall_power | 169 | +0.073 fJ | -1.398 fJ | 0.15 | pass | 0.15 | -0.00 |
| leakage when !A | 1 | -0.000 pW | 9.051 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | +0.000 pW | 2.214 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__nand2_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 169 | -9.609 ps | 722.400 ps | 0.27 | pass | 0.27 | -0.00 |
| A->Y cell_fall | 169 | -1.172 ps | 12.510 ps | 0.59 | pass | 0.58 | +0.00 |
| A->Y rise_transition | 169 | +0.649 ps | 41.468 ps | 0.31 | pass | 0.32 | -0.00 |
| A->Y fall_transition | 169 | +0.710 ps | 51.163 ps | 0.28 | pass | 0.28 | +0.00 |
| A->Y rise_power | 169 | +0.029 fJ | 4.706 fJ | 0.06 | pass | 0.06 | +0.00 |
| A->Y fall_power | 169 | +0.026 fJ | -0.034 fJ | 0.05 | pass | 0.05 | -0.00 |
| B->Y cell_rise | 169 | -9.245 ps | 743.110 ps | 0.25 | pass | 0.25 | -0.00 |
| B->Y cell_fall | 169 | -3.976 ps | 232.240 ps | 0.34 | pass | 0.34 | +0.00 |
| B->Y rise_transition | 169 | +10.266 ps | 703.070 ps | 0.29 | pass | 0.29 | -0.00 |
| B->Y fall_transition | 169 | +0.430 ps | 48.997 ps | 0.18 | pass | 0.18 | -0.00 |
| B->Y rise_power | 169 | -0.029 fJ | 6.248 fJ | 0.06 | pass | 0.06 | -0.00 |
| B->Y fall_power | 169 | -0.021 fJ | -0.550 fJ | 0.04 | pass | 0.04 | +0.00 |
| A when !B rise_power | 13 | +0.004 fJ | -2.543 fJ | 0.01 | pass | 0.01 | -0.00 |
| A when !B fall_power | 13 | +0.000 fJ | 2.930 fJ | 0.00 | pass | 0.00 | -0.00 |
| B when !A rise_power | 13 | -0.000 fJ | -2.533 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A fall_power | 13 | +0.004 fJ | 2.521 fJ | 0.01 | pass | 0.01 | +0.00 |
| leakage when !A&!B | 1 | -0.000 pW | 0.632 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A&B | 1 | -0.000 pW | 4.526 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&!B | 1 | +0.000 pW | 3.469 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&B | 1 | +0.000 pW | 2.214 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__and2_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 63 | -11.018 ps | 547.370 ps | 0.40 | pass | 0.40 | -0.00 |
| A->X cell_fall | 63 | -9.370 ps | 893.330 ps | 0.21 | pass | 0.21 | +0.00 |
| A->X rise_transition | 63 | +2.691 ps | 126.940 ps | 0.42 | pass | 0.41 | +0.01 |
| A->X fall_transition | 63 | +6.482 ps | 378.420 ps | 0.34 | pass | 0.34 | -0.00 |
| A->X rise_power | 63 | -0.074 fJ | 3.840 fJ | 0.15 | pass | 0.15 | -0.00 |
| A->X fall_power | 63 | +0.030 fJ | 6.093 fJ | 0.06 | pass | 0.06 | +0.00 |
| B->X cell_rise | 63 | -11.063 ps | 595.800 ps | 0.37 | pass | 0.37 | -0.00 |
| B->X cell_fall | 63 | -12.867 ps | 1309.430 ps | 0.20 | pass | 0.20 | +0.00 |
| B->X rise_transition | 63 | +1.999 ps | 124.050 ps | 0.32 | pass | 0.33 | -0.01 |
| B->X fall_transition | 63 | -1.363 ps | 94.410 ps | 0.29 | pass | 0.29 | -0.00 |
| B->X rise_power | 63 | -0.068 fJ | 3.645 fJ | 0.14 | pass | 0.14 | -0.00 |
| B->X fall_power | 63 | -0.026 fJ | 7.002 fJ | 0.05 | pass | 0.05 | +0.00 |
| A when !B rise_power | 9 | -0.001 fJ | -1.076 fJ | 0.00 | pass | 0.00 | +0.00 |
| A when !B fall_power | 9 | +0.000 fJ | 1.304 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A rise_power | 9 | +0.000 fJ | -1.047 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A fall_power | 9 | +0.006 fJ | 1.046 fJ | 0.01 | pass | 0.01 | +0.00 |
| leakage when !A&!B | 1 | +0.000 pW | 1.162 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&B | 1 | -0.000 pW | 1.278 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!B | 1 | +0.000 pW | 1.280 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&B | 1 | +0.000 pW | 6.680 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__buf_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ss_100C_1v60 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 72 | -11.913 ps | 646.850 ps | 0.37 | pass | 0.37 | -0.00 |
| A->X cell_fall | 72 | -9.614 ps | 808.890 ps | 0.24 | pass | 0.24 | +0.00 |
| A->X rise_transition | 72 | +1.568 ps | 90.400 ps | 0.35 | pass | 0.34 | +0.01 |
| A->X fall_transition | 72 | -2.282 ps | 125.520 ps | 0.36 | pass | 0.36 | +0.00 |
| A->X rise_power | 72 | +0.060 fJ | 6.822 fJ | 0.12 | pass | 0.12 | -0.00 |
| A->X fall_power | 72 | -0.067 fJ | 10.260 fJ | 0.13 | pass | 0.13 | +0.00 |
| leakage when !A | 1 | -0.000 pW | 2.385 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | +0.000 pW | 10.251 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 130 | -6.649 ps | 531.577 ps | 0.25 | pass | 0.25 | +0.00 |
| A->Y cell_fall | 130 | -2.985 ps | 121.687 ps | 0.49 | pass | 0.49 | +0.00 |
| A->Y rise_transition | 130 | +0.548 ps | 35.958 ps | 0.27 | pass | 0.28 | -0.00 |
| A->Y fall_transition | 130 | +0.604 ps | 34.495 ps | 0.30 | pass | 0.30 | +0.00 |
| A->Y rise_power | 130 | +0.181 fJ | 17.260 fJ | 0.21 | pass | 0.22 | -0.01 |
| A->Y fall_power | 130 | +0.220 fJ | -2.525 fJ | 0.44 | pass | 0.47 | -0.03 |
| leakage when !A | 1 | +0.000 pW | 0.052 pW | 0.00 | pass, below the floor | 0.00 | +0.00 |
| leakage when A | 1 | -0.000 pW | 28.401 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:45 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 110 | -0.804 ps | 41.692 ps | 0.39 | pass | 0.39 | +0.00 |
| A->X cell_fall | 110 | -0.787 ps | 135.347 ps | 0.12 | pass | 0.12 | +0.00 |
| A->X rise_transition | 110 | +0.488 ps | 51.879 ps | 0.19 | pass | 0.19 | -0.00 |
| A->X fall_transition | 110 | -0.323 ps | 31.634 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X rise_power | 110 | +0.064 fJ | 6.517 fJ | 0.13 | pass | 0.13 | -0.00 |
| A->X fall_power | 110 | +0.057 fJ | 9.633 fJ | 0.11 | pass | 0.11 | +0.00 |
| SLEEP->X cell_rise | 110 | -1.278 ps | 138.195 ps | 0.19 | pass | 0.18 | +0.00 |
| SLEEP->X cell_fall | 110 | -1.107 ps | -0.556 ps | 0.55 | pass | 0.55 | +0.00 |
| SLEEP->X rise_transition | 110 | +0.347 ps | 46.959 ps | 0.15 | pass | 0.15 | -0.00 |
| SLEEP->X fall_transition | 110 | +0.577 ps | 31.351 ps | 0.29 | pass | 0.29 | +0.00 |
| SLEEP->X rise_power | 110 | +0.042 fJ | 9.709 fJ | 0.08 | pass | 0.08 | +0.00 |
| SLEEP->X fall_power | 110 | +0.040 fJ | 0.609 fJ | 0.08 | pass | 0.08 | -0.00 |
| A when SLEEP rise_power | 11 | +0.011 fJ | 1.718 fJ | 0.02 | pass | 0.02 | -0.00 |
| A when SLEEP fall_power | 11 | +0.020 fJ | 6.331 fJ | 0.04 | pass | 0.04 | +0.00 |
| SLEEP when !A rise_power | 11 | -0.000 fJ | -3.772 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP when !A fall_power | 11 | +0.002 fJ | 3.843 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 9.493 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | -0.000 pW | 9.493 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&!SLEEP | 1 | -0.000 pW | 9.366 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&SLEEP | 1 | +0.000 pW | 9.597 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 169 | -0.681 ps | 101.179 ps | 0.13 | pass | 0.13 | +0.00 |
| A->X cell_fall | 169 | -1.011 ps | 193.369 ps | 0.10 | pass | 0.10 | +0.00 |
| A->X rise_transition | 169 | +0.266 ps | 62.324 ps | 0.09 | pass | 0.09 | -0.00 |
| A->X fall_transition | 169 | +0.416 ps | 35.745 ps | 0.21 | pass | 0.21 | -0.00 |
| A->X rise_power | 169 | -0.194 fJ | 75.137 fJ | 0.05 | pass | 0.05 | +0.00 |
| A->X fall_power | 169 | +0.146 fJ | 66.333 fJ | 0.04 | pass | 0.05 | -0.00 |
| SLEEP->X cell_rise | 169 | -0.455 ps | 36.108 ps | 0.23 | pass | 0.22 | +0.00 |
| SLEEP->X cell_fall | 169 | -0.783 ps | -15.000 ps | 0.39 | pass | 0.39 | +0.00 |
| SLEEP->X rise_transition | 169 | -0.885 ps | 48.794 ps | 0.36 | pass | 0.37 | -0.01 |
| SLEEP->X fall_transition | 169 | +2.060 ps | 182.210 ps | 0.23 | pass | 0.23 | -0.00 |
| SLEEP->X rise_power | 169 | +0.268 fJ | 65.265 fJ | 0.08 | pass | 0.08 | +0.00 |
| SLEEP->X fall_power | 169 | +0.222 fJ | -0.933 fJ | 0.44 | pass | 0.47 | -0.03 |
| A when SLEEP rise_power | 13 | +0.036 fJ | 26.179 fJ | 0.03 | pass | 0.03 | -0.00 |
| A when SLEEP fall_power | 13 | +0.034 fJ | 38.019 fJ | 0.02 | pass | 0.02 | -0.00 |
| SLEEP when !A rise_power | 13 | +0.001 fJ | -11.780 fJ | 0.00 | pass | 0.00 | -0.00 |
| SLEEP when !A fall_power | 13 | +0.032 fJ | 17.895 fJ | 0.04 | pass | 0.04 | +0.00 |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 2.379 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | -0.001 pW | 75.797 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&!SLEEP | 1 | +0.000 pW | 19.407 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&SLEEP | 1 | -0.001 pW | 94.671 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.965 ps | 31.394 ps | 0.48 | pass | 0.48 | +0.00 |
| A->X cell_fall | 80 | -2.120 ps | 264.822 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X rise_transition | 80 | +1.871 ps | 142.740 ps | 0.26 | pass | 0.25 | +0.01 |
| A->X fall_transition | 80 | +2.057 ps | 144.620 ps | 0.28 | pass | 0.28 | +0.00 |
| A->X rise_power | 80 | +0.059 fJ | 5.818 fJ | 0.12 | pass | 0.12 | -0.00 |
| A->X fall_power | 80 | -0.033 fJ | 9.259 fJ | 0.07 | pass | 0.07 | -0.00 |
| SLEEP->X cell_rise | 80 | -0.979 ps | 45.444 ps | 0.43 | pass | 0.43 | +0.00 |
| SLEEP->X cell_fall | 80 | -1.234 ps | 162.375 ps | 0.15 | pass | 0.15 | +0.00 |
| SLEEP->X rise_transition | 80 | +1.526 ps | 141.770 ps | 0.22 | pass | 0.21 | +0.00 |
| SLEEP->X fall_transition | 80 | +1.401 ps | 144.770 ps | 0.19 | pass | 0.19 | -0.00 |
| SLEEP->X rise_power | 80 | -0.041 fJ | 6.032 fJ | 0.08 | pass | 0.08 | +0.00 |
| SLEEP->X fall_power | 80 | -0.038 fJ | 10.420 fJ | 0.07 | pass | 0.07 | -0.00 |
| A when SLEEP rise_power | 10 | +0.000 fJ | -0.598 fJ | 0.00 | pass | 0.00 | -0.00 |
| A when SLEEP fall_power | 10 | -0.001 fJ | 0.842 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP when A rise_power | 10 | +0.000 fJ | -1.629 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP when A fall_power | 10 | +0.001 fJ | 1.684 fJ | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 9.519 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP | 1 | -0.000 pW | 0.364 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP | 1 | +0.000 pW | 9.336 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A&SLEEP | 1 | -0.000 pW | 9.336 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.965 ps | 57.342 ps | 0.34 | pass | 0.34 | +0.00 |
| A->X cell_fall | 80 | -2.182 ps | 308.260 ps | 0.14 | pass | 0.14 | +0.00 |
| A->X rise_transition | 80 | +1.951 ps | 141.490 ps | 0.28 | pass | 0.27 | +0.00 |
| A->X fall_transition | 80 | +2.251 ps | 130.560 ps | 0.34 | pass | 0.34 | +0.00 |
| A->X rise_power | 80 | +0.049 fJ | 5.695 fJ | 0.10 | pass | 0.10 | +0.00 |
| A->X fall_power | 80 | +0.043 fJ | 9.580 fJ | 0.09 | pass | 0.09 | -0.00 |
| SLEEP_B->X cell_rise | 80 | -0.977 ps | 58.557 ps | 0.33 | pass | 0.33 | +0.00 |
| SLEEP_B->X cell_fall | 80 | -2.276 ps | 336.019 ps | 0.14 | pass | 0.14 | -0.00 |
| SLEEP_B->X rise_transition | 80 | +1.839 ps | 141.580 ps | 0.26 | pass | 0.25 | +0.01 |
| SLEEP_B->X fall_transition | 80 | +2.126 ps | 129.350 ps | 0.33 | pass | 0.33 | +0.00 |
| SLEEP_B->X rise_power | 80 | -0.044 fJ | 5.625 fJ | 0.09 | pass | 0.09 | +0.00 |
| SLEEP_B->X fall_power | 80 | -0.030 fJ | 10.717 fJ | 0.06 | pass | 0.06 | -0.00 |
| A when !SLEEP_B rise_power | 10 | +0.002 fJ | -1.688 fJ | 0.00 | pass | 0.00 | +0.00 |
| A when !SLEEP_B fall_power | 10 | +0.000 fJ | 2.093 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP_B when !A rise_power | 10 | +0.000 fJ | -1.684 fJ | 0.00 | pass | 0.00 | +0.00 |
| SLEEP_B when !A fall_power | 10 | +0.001 fJ | 1.681 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 9.493 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&SLEEP_B | 1 | +0.000 pW | 9.493 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!SLEEP_B | 1 | +0.000 pW | 9.537 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&SLEEP_B | 1 | -0.000 pW | 18.643 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -1.702 ps | 155.400 ps | 0.22 | pass | 0.22 | +0.00 |
| A->X cell_fall | 36 | -2.695 ps | 203.590 ps | 0.26 | pass | 0.26 | +0.00 |
| A->X rise_transition | 36 | +0.222 ps | 24.711 ps | 0.11 | pass | 0.12 | -0.01 |
| A->X fall_transition | 36 | -0.402 ps | 24.981 ps | 0.20 | pass | 0.20 | +0.00 |
| A->X rise_power | 36 | -0.777 fJ | 81.319 fJ | 0.19 | pass | 0.19 | +0.00 |
| A->X fall_power | 36 | +0.593 fJ | 75.220 fJ | 0.16 | pass | 0.16 | -0.01 |
| leakage when !A | 1 | -0.000 pW | 46.453 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A | 1 | -0.000 pW | 26.528 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__mux2_4 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 56 | -2.343 ps | 111.586 ps | 0.42 | pass | 0.42 | -0.00 |
| A0->X cell_fall | 56 | -2.824 ps | 255.025 ps | 0.22 | pass | 0.22 | -0.00 |
| A0->X rise_transition | 56 | -1.173 ps | 60.260 ps | 0.39 | pass | 0.39 | -0.00 |
| A0->X fall_transition | 56 | +5.082 ps | 267.030 ps | 0.38 | pass | 0.39 | -0.01 |
| A0->X rise_power | 56 | -0.239 fJ | 25.174 fJ | 0.19 | pass | 0.19 | +0.00 |
| A0->X fall_power | 56 | +0.452 fJ | 38.424 fJ | 0.24 | pass | 0.24 | -0.01 |
| A1->X cell_rise | 56 | -2.342 ps | 111.588 ps | 0.42 | pass | 0.42 | -0.00 |
| A1->X cell_fall | 56 | -2.829 ps | 255.019 ps | 0.22 | pass | 0.22 | -0.00 |
| A1->X rise_transition | 56 | -1.173 ps | 60.260 ps | 0.39 | pass | 0.39 | +0.00 |
| A1->X fall_transition | 56 | +5.078 ps | 267.030 ps | 0.38 | pass | 0.39 | -0.01 |
| A1->X rise_power | 56 | -0.236 fJ | 25.006 fJ | 0.19 | pass | 0.19 | -0.00 |
| A1->X fall_power | 56 | +0.452 fJ | 38.424 fJ | 0.24 | pass | 0.24 | -0.01 |
| S->X when !A0&A1 cell_rise | 56 | -2.057 ps | 120.011 ps | 0.34 | pass | 0.34 | +0.00 |
| S->X when !A0&A1 cell_fall | 56 | -2.880 ps | 261.165 ps | 0.22 | pass | 0.22 | +0.00 |
| S->X when !A0&A1 rise_transition | 56 | -0.701 ps | 50.880 ps | 0.28 | pass | 0.28 | -0.01 |
| S->X when !A0&A1 fall_transition | 56 | +3.729 ps | 253.650 ps | 0.29 | pass | 0.30 | -0.00 |
| S->X when !A0&A1 rise_power | 56 | -0.176 fJ | 25.882 fJ | 0.14 | pass | 0.13 | +0.00 |
| S->X when !A0&A1 fall_power | 56 | +0.441 fJ | 51.828 fJ | 0.17 | pass | 0.18 | -0.01 |
| S->X when A0&!A1 cell_rise | 56 | -1.716 ps | 166.594 ps | 0.21 | pass | 0.20 | +0.00 |
| S->X when A0&!A1 cell_fall | 56 | -3.087 ps | 235.067 ps | 0.26 | pass | 0.26 | +0.00 |
| S->X when A0&!A1 rise_transition | 56 | +0.194 ps | 63.328 ps | 0.06 | pass | 0.06 | -0.00 |
| S->X when A0&!A1 fall_transition | 56 | -0.581 ps | 38.989 ps | 0.29 | pass | 0.29 | +0.00 |
| S->X when A0&!A1 rise_power | 56 | -0.210 fJ | 41.401 fJ | 0.10 | pass | 0.10 | +0.00 |
| S->X when A0&!A1 fall_power | 56 | +0.237 fJ | 29.177 fJ | 0.16 | pass | 0.17 | -0.01 |
| A0 when !A1&S rise_power | 8 | +0.005 fJ | -3.760 fJ | 0.01 | pass | 0.01 | +0.00 |
| A0 when !A1&S fall_power | 8 | +0.002 fJ | 4.456 fJ | 0.00 | pass | 0.00 | -0.00 |
| A0 when A1&S rise_power | 8 | -0.000 fJ | -1.428 fJ | 0.00 | pass | 0.00 | -0.00 |
| A0 when A1&S fall_power | 8 | -0.002 fJ | 1.975 fJ | 0.00 | pass | 0.00 | -0.00 |
| A1 when !A0&!S rise_power | 8 | +0.007 fJ | -3.826 fJ | 0.01 | pass | 0.01 | +0.00 |
| A1 when !A0&!S fall_power | 8 | +0.002 fJ | 4.456 fJ | 0.00 | pass | 0.00 | -0.00 |
| A1 when A0&!S rise_power | 8 | -0.000 fJ | -1.479 fJ | 0.00 | pass | 0.00 | -0.00 |
| A1 when A0&!S fall_power | 8 | -0.002 fJ | 2.139 fJ | 0.00 | pass | 0.00 | +0.00 |
| S when !A0&!A1 rise_power | 8 | +0.042 fJ | -2.482 fJ | 0.08 | pass | 0.09 | -0.00 |
| S when !A0&!A1 fall_power | 8 | +0.034 fJ | 12.732 fJ | 0.05 | pass | 0.06 | -0.00 |
| S when A0&A1 rise_power | 8 | +0.041 fJ | -2.343 fJ | 0.08 | pass | 0.09 | -0.00 |
| S when A0&A1 fall_power | 8 | +0.027 fJ | 12.748 fJ | 0.04 | pass | 0.04 | -0.00 |
| leakage when !A0&!A1&!S | 1 | +0.000 pW | 37.956 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A0&!A1&S | 1 | +0.000 pW | 47.394 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when !A0&A1&!S | 1 | +0.000 pW | 38.000 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A0&A1&S | 1 | +0.000 pW | 19.342 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A0&!A1&!S | 1 | +0.000 pW | 9.904 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A0&!A1&S | 1 | +0.000 pW | 47.438 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A0&A1&!S | 1 | +0.000 pW | 19.081 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A0&A1&S | 1 | +0.000 pW | 28.519 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__inv_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 143 | -0.427 ps | 21.207 ps | 0.21 | pass | 0.21 | -0.00 |
| A->Y cell_fall | 143 | -0.915 ps | 24.330 ps | 0.46 | pass | 0.46 | +0.00 |
| A->Y rise_transition | 143 | +0.566 ps | 25.439 ps | 0.28 | pass | 0.29 | -0.01 |
| A->Y fall_transition | 143 | +6.968 ps | 496.941 ps | 0.28 | pass | 0.28 | -0.00 |
| A->Y rise_power | 143 | +0.135 fJ | 13.483 fJ | 0.20 | pass | 0.20 | -0.00 |
| A->Y fall_power | 143 | +0.104 fJ | -1.547 fJ | 0.21 | pass | 0.22 | -0.01 |
| leakage when !A | 1 | +0.000 pW | 0.059 pW | 0.00 | pass, below the floor | 0.00 | +0.00 |
| leakage when A | 1 | +0.000 pW | 18.934 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__nand2_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 143 | -0.490 ps | 25.816 ps | 0.25 | pass | 0.24 | +0.00 |
| A->Y cell_fall | 143 | -0.972 ps | 15.530 ps | 0.49 | pass | 0.49 | +0.00 |
| A->Y rise_transition | 143 | +0.596 ps | 32.556 ps | 0.30 | pass | 0.30 | +0.00 |
| A->Y fall_transition | 143 | +0.596 ps | 36.672 ps | 0.30 | pass | 0.30 | -0.00 |
| A->Y rise_power | 143 | +0.053 fJ | 7.740 fJ | 0.11 | pass | 0.11 | -0.01 |
| A->Y fall_power | 143 | +0.062 fJ | 0.451 fJ | 0.12 | pass | 0.13 | -0.01 |
| B->Y cell_rise | 143 | -3.962 ps | 434.906 ps | 0.18 | pass | 0.18 | +0.00 |
| B->Y cell_fall | 143 | -1.001 ps | 21.847 ps | 0.50 | pass | 0.50 | -0.00 |
| B->Y rise_transition | 143 | +0.554 ps | 28.932 ps | 0.28 | pass | 0.29 | -0.01 |
| B->Y fall_transition | 143 | +4.299 ps | 485.098 ps | 0.18 | pass | 0.18 | -0.00 |
| B->Y rise_power | 143 | +0.052 fJ | 10.133 fJ | 0.10 | pass | 0.11 | -0.01 |
| B->Y fall_power | 143 | +0.055 fJ | -0.234 fJ | 0.11 | pass | 0.12 | -0.01 |
| A when !B rise_power | 11 | +0.002 fJ | -3.833 fJ | 0.00 | pass | 0.00 | -0.00 |
| A when !B fall_power | 11 | +0.002 fJ | 4.467 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A rise_power | 11 | -0.001 fJ | -3.837 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A fall_power | 11 | +0.002 fJ | 3.829 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!B | 1 | +0.000 pW | 0.029 pW | 0.00 | pass, below the floor | 0.00 | +0.00 |
| leakage when !A&B | 1 | +0.000 pW | 0.029 pW | 0.00 | pass, below the floor | 0.00 | +0.00 |
| leakage when A&!B | 1 | +0.000 pW | 0.073 pW | 0.00 | pass, below the floor | 0.00 | +0.00 |
| leakage when A&B | 1 | +0.000 pW | 18.934 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__and2_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.965 ps | 57.342 ps | 0.34 | pass | 0.34 | +0.00 |
| A->X cell_fall | 80 | -2.182 ps | 308.260 ps | 0.14 | pass | 0.14 | +0.00 |
| A->X rise_transition | 80 | +1.951 ps | 141.490 ps | 0.28 | pass | 0.27 | +0.00 |
| A->X fall_transition | 80 | +2.251 ps | 130.560 ps | 0.34 | pass | 0.34 | +0.00 |
| A->X rise_power | 80 | +0.049 fJ | 5.695 fJ | 0.10 | pass | 0.10 | +0.00 |
| A->X fall_power | 80 | +0.043 fJ | 9.580 fJ | 0.09 | pass | 0.09 | -0.00 |
| B->X cell_rise | 80 | -0.977 ps | 58.557 ps | 0.33 | pass | 0.33 | +0.00 |
| B->X cell_fall | 80 | -2.276 ps | 336.019 ps | 0.14 | pass | 0.14 | -0.00 |
| B->X rise_transition | 80 | +1.839 ps | 141.580 ps | 0.26 | pass | 0.25 | +0.01 |
| B->X fall_transition | 80 | +2.126 ps | 129.350 ps | 0.33 | pass | 0.33 | +0.00 |
| B->X rise_power | 80 | -0.044 fJ | 5.625 fJ | 0.09 | pass | 0.09 | +0.00 |
| B->X fall_power | 80 | -0.030 fJ | 10.717 fJ | 0.06 | pass | 0.06 | -0.00 |
| A when !B rise_power | 10 | +0.002 fJ | -1.688 fJ | 0.00 | pass | 0.00 | +0.00 |
| A when !B fall_power | 10 | +0.000 fJ | 2.093 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A rise_power | 10 | +0.000 fJ | -1.684 fJ | 0.00 | pass | 0.00 | +0.00 |
| B when !A fall_power | 10 | +0.001 fJ | 1.681 fJ | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&!B | 1 | +0.000 pW | 9.493 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when !A&B | 1 | +0.000 pW | 9.493 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&!B | 1 | +0.000 pW | 9.537 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A&B | 1 | -0.000 pW | 18.643 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__buf_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95 at 8566450, 2026-12-21 04:47 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 72 | -1.573 ps | 65.757 ps | 0.48 | pass | 0.47 | +0.00 |
| A->X cell_fall | 72 | -0.765 ps | 116.463 ps | 0.13 | pass | 0.13 | -0.00 |
| A->X rise_transition | 72 | -0.559 ps | 41.435 ps | 0.27 | pass | 0.27 | -0.00 |
| A->X fall_transition | 72 | +2.399 ps | 115.680 ps | 0.41 | pass | 0.41 | +0.00 |
| A->X rise_power | 72 | -0.077 fJ | 11.597 fJ | 0.13 | pass | 0.13 | +0.00 |
| A->X fall_power | 72 | +0.098 fJ | 18.305 fJ | 0.11 | pass | 0.11 | -0.00 |
| leakage when !A | 1 | +0.000 pW | 18.960 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A | 1 | +0.000 pW | 7.427 pW | 0.00 | pass | 0.00 | +0.00 |
