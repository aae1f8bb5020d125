# Verification against direct ngspice runs

Each table of the written Liberty file, read back and interpolated as OpenSTA does, against direct runs at one point inside every rectangle of its grid (0.3 of each interval in log space). A first run finds the point's window at half the characterisation's step count, and a second covers the input edge and the output edge with a time step four times finer than characterisation, and twice as fine across an output edge short enough to set the step. Leakage is compared with an operating-point deck of its own. The ratio is the worst error over the bound, which is 5% or 2 ps for delay and slew, 5% or 0.5 fJ for energy and 5% or 0.1 pW for leakage. A table whose simulated values all lie within the floor would pass a table of zeros, so it is marked as below the floor.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 99 | -0.878 ps | 43.627 ps | 0.40 | pass |
| A->Y cell_fall | 99 | -1.133 ps | 46.718 ps | 0.49 | pass |
| A->Y rise_transition | 99 | +1.086 ps | 40.717 ps | 0.53 | pass |
| A->Y fall_transition | 99 | +1.066 ps | 39.529 ps | 0.53 | pass |
| A->Y rise_power | 99 | +0.056 fJ | 12.917 fJ | 0.09 | pass |
| A->Y fall_power | 99 | +0.062 fJ | -5.981 fJ | 0.12 | pass |
| leakage when !A | 1 | -0.000 pW | 0.151 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 8.184 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 121 | -1.023 ps | 119.606 ps | 0.17 | pass |
| A->X cell_fall | 121 | -0.961 ps | 203.952 ps | 0.09 | pass |
| A->X rise_transition | 121 | +0.202 ps | 39.537 ps | 0.10 | pass |
| A->X fall_transition | 121 | +0.234 ps | 16.337 ps | 0.12 | pass |
| A->X rise_power | 121 | +0.056 fJ | 5.455 fJ | 0.11 | pass |
| A->X fall_power | 121 | +0.039 fJ | 8.054 fJ | 0.08 | pass |
| SLEEP->X cell_rise | 121 | -1.090 ps | 176.624 ps | 0.12 | pass |
| SLEEP->X cell_fall | 121 | -0.913 ps | 46.937 ps | 0.39 | pass |
| SLEEP->X rise_transition | 121 | +0.243 ps | 36.259 ps | 0.12 | pass |
| SLEEP->X fall_transition | 121 | +0.552 ps | 27.458 ps | 0.28 | pass |
| SLEEP->X rise_power | 121 | +0.019 fJ | 7.957 fJ | 0.04 | pass |
| SLEEP->X fall_power | 121 | -0.022 fJ | -0.320 fJ | 0.04 | pass |
| A when SLEEP rise_power | 11 | +0.008 fJ | 1.062 fJ | 0.02 | pass |
| A when SLEEP fall_power | 11 | +0.016 fJ | 5.354 fJ | 0.03 | pass |
| SLEEP when !A rise_power | 11 | +0.004 fJ | -3.157 fJ | 0.01 | pass |
| SLEEP when !A fall_power | 11 | +0.002 fJ | 3.256 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.804 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 2.802 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 4.523 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 4.252 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 156 | -1.316 ps | 210.243 ps | 0.13 | pass |
| A->X cell_fall | 156 | -2.120 ps | 424.186 ps | 0.10 | pass |
| A->X rise_transition | 156 | +0.557 ps | 164.200 ps | 0.07 | pass |
| A->X fall_transition | 156 | +0.326 ps | 19.502 ps | 0.16 | pass |
| A->X rise_power | 156 | -0.224 fJ | 63.759 fJ | 0.07 | pass |
| A->X fall_power | 156 | +0.158 fJ | 57.451 fJ | 0.06 | pass |
| SLEEP->X cell_rise | 156 | -5.308 ps | 503.156 ps | 0.21 | pass |
| SLEEP->X cell_fall | 156 | -0.971 ps | 25.525 ps | 0.49 | pass |
| SLEEP->X rise_transition | 156 | -0.510 ps | 33.753 ps | 0.26 | pass |
| SLEEP->X fall_transition | 156 | +2.449 ps | 181.431 ps | 0.27 | pass |
| SLEEP->X rise_power | 156 | +0.165 fJ | 44.368 fJ | 0.07 | pass |
| SLEEP->X fall_power | 156 | +0.167 fJ | -10.091 fJ | 0.33 | pass |
| A when SLEEP rise_power | 13 | +0.023 fJ | 22.561 fJ | 0.02 | pass |
| A when SLEEP fall_power | 13 | +0.033 fJ | 32.304 fJ | 0.02 | pass |
| SLEEP when !A rise_power | 13 | +0.002 fJ | -10.247 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 13 | +0.049 fJ | 15.811 fJ | 0.06 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.882 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 22.261 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 9.058 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | +0.000 pW | 27.280 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.592 ps | 79.705 ps | 0.40 | pass |
| A->X cell_fall | 48 | -2.909 ps | 396.246 ps | 0.15 | pass |
| A->X rise_transition | 48 | +1.217 ps | 67.460 ps | 0.36 | pass |
| A->X fall_transition | 48 | -0.705 ps | 55.100 ps | 0.26 | pass |
| A->X rise_power | 48 | -0.038 fJ | 4.707 fJ | 0.08 | pass |
| A->X fall_power | 48 | -0.024 fJ | 7.931 fJ | 0.05 | pass |
| SLEEP->X cell_rise | 48 | -1.688 ps | 85.891 ps | 0.39 | pass |
| SLEEP->X cell_fall | 48 | -1.502 ps | 218.651 ps | 0.14 | pass |
| SLEEP->X rise_transition | 48 | +1.163 ps | 65.390 ps | 0.36 | pass |
| SLEEP->X fall_transition | 48 | -0.436 ps | 47.700 ps | 0.18 | pass |
| SLEEP->X rise_power | 48 | -0.028 fJ | 5.132 fJ | 0.06 | pass |
| SLEEP->X fall_power | 48 | -0.028 fJ | 8.741 fJ | 0.06 | pass |
| A when SLEEP rise_power | 8 | +0.000 fJ | -0.517 fJ | 0.00 | pass |
| A when SLEEP fall_power | 8 | -0.001 fJ | 0.741 fJ | 0.00 | pass |
| SLEEP when A rise_power | 8 | +0.003 fJ | -1.316 fJ | 0.01 | pass |
| SLEEP when A fall_power | 8 | +0.001 fJ | 1.387 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.879 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 0.427 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 4.298 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 4.298 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.702 ps | 96.283 ps | 0.35 | pass |
| A->X cell_fall | 48 | -1.913 ps | 142.166 ps | 0.27 | pass |
| A->X rise_transition | 48 | +0.974 ps | 64.542 ps | 0.30 | pass |
| A->X fall_transition | 48 | +2.024 ps | 149.030 ps | 0.27 | pass |
| A->X rise_power | 48 | -0.026 fJ | 4.839 fJ | 0.05 | pass |
| A->X fall_power | 48 | +0.034 fJ | 7.985 fJ | 0.07 | pass |
| SLEEP_B->X cell_rise | 48 | -1.503 ps | 95.744 ps | 0.31 | pass |
| SLEEP_B->X cell_fall | 48 | -1.111 ps | 156.609 ps | 0.14 | pass |
| SLEEP_B->X rise_transition | 48 | +0.839 ps | 69.540 ps | 0.24 | pass |
| SLEEP_B->X fall_transition | 48 | +0.522 ps | 16.166 ps | 0.26 | pass |
| SLEEP_B->X rise_power | 48 | -0.030 fJ | 4.901 fJ | 0.06 | pass |
| SLEEP_B->X fall_power | 48 | -0.029 fJ | 9.522 fJ | 0.06 | pass |
| A when !SLEEP_B rise_power | 8 | +0.002 fJ | -1.382 fJ | 0.00 | pass |
| A when !SLEEP_B fall_power | 8 | +0.000 fJ | 1.722 fJ | 0.00 | pass |
| SLEEP_B when !A rise_power | 8 | +0.000 fJ | -1.385 fJ | 0.00 | pass |
| SLEEP_B when !A fall_power | 8 | +0.002 fJ | 1.382 fJ | 0.00 | pass |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 2.771 pW | 0.00 | pass |
| leakage when !A&SLEEP_B | 1 | +0.000 pW | 2.803 pW | 0.00 | pass |
| leakage when A&!SLEEP_B | 1 | +0.000 pW | 2.830 pW | 0.00 | pass |
| leakage when A&SLEEP_B | 1 | +0.000 pW | 8.371 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -2.684 ps | 239.361 ps | 0.22 | pass |
| A->X cell_fall | 36 | -5.657 ps | 388.191 ps | 0.29 | pass |
| A->X rise_transition | 36 | +0.381 ps | 62.741 ps | 0.12 | pass |
| A->X fall_transition | 36 | -0.317 ps | 29.763 ps | 0.16 | pass |
| A->X rise_power | 36 | -0.788 fJ | 66.471 fJ | 0.24 | pass |
| A->X fall_power | 36 | +0.201 fJ | 58.320 fJ | 0.07 | pass |
| leakage when !A | 1 | +0.000 pW | 14.577 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 9.122 pW | 0.00 | pass |

## sky130_fd_sc_hd__mux2_4 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 56 | -2.344 ps | 167.927 ps | 0.28 | pass |
| A0->X cell_fall | 56 | -3.193 ps | 317.657 ps | 0.20 | pass |
| A0->X rise_transition | 56 | +3.255 ps | 214.570 ps | 0.30 | pass |
| A0->X fall_transition | 56 | +4.233 ps | 295.180 ps | 0.29 | pass |
| A0->X rise_power | 56 | -0.185 fJ | 21.570 fJ | 0.17 | pass |
| A0->X fall_power | 56 | -0.155 fJ | 29.156 fJ | 0.11 | pass |
| A1->X cell_rise | 56 | -2.345 ps | 167.938 ps | 0.28 | pass |
| A1->X cell_fall | 56 | -3.203 ps | 317.652 ps | 0.20 | pass |
| A1->X rise_transition | 56 | +3.258 ps | 214.570 ps | 0.30 | pass |
| A1->X fall_transition | 56 | +4.225 ps | 295.190 ps | 0.29 | pass |
| A1->X rise_power | 56 | -0.181 fJ | 21.399 fJ | 0.17 | pass |
| A1->X fall_power | 56 | -0.155 fJ | 29.153 fJ | 0.11 | pass |
| S->X when !A0&A1 cell_rise | 56 | -3.359 ps | 295.827 ps | 0.23 | pass |
| S->X when !A0&A1 cell_fall | 56 | -3.291 ps | 324.975 ps | 0.20 | pass |
| S->X when !A0&A1 rise_transition | 56 | +2.108 ps | 211.370 ps | 0.20 | pass |
| S->X when !A0&A1 fall_transition | 56 | +3.332 ps | 282.460 ps | 0.24 | pass |
| S->X when !A0&A1 rise_power | 56 | -0.146 fJ | 21.921 fJ | 0.13 | pass |
| S->X when !A0&A1 fall_power | 56 | -0.155 fJ | 37.801 fJ | 0.08 | pass |
| S->X when A0&!A1 cell_rise | 56 | -2.308 ps | 216.665 ps | 0.21 | pass |
| S->X when A0&!A1 cell_fall | 56 | -4.088 ps | 370.958 ps | 0.22 | pass |
| S->X when A0&!A1 rise_transition | 56 | +0.732 ps | 206.450 ps | 0.07 | pass |
| S->X when A0&!A1 fall_transition | 56 | -0.521 ps | 46.222 ps | 0.23 | pass |
| S->X when A0&!A1 rise_power | 56 | -0.170 fJ | 35.207 fJ | 0.10 | pass |
| S->X when A0&!A1 fall_power | 56 | -0.174 fJ | 25.561 fJ | 0.14 | pass |
| A0 when !A1&S rise_power | 8 | +0.003 fJ | -3.064 fJ | 0.01 | pass |
| A0 when !A1&S fall_power | 8 | +0.002 fJ | 3.756 fJ | 0.00 | pass |
| A0 when A1&S rise_power | 8 | +0.001 fJ | -1.245 fJ | 0.00 | pass |
| A0 when A1&S fall_power | 8 | -0.002 fJ | 1.749 fJ | 0.00 | pass |
| A1 when !A0&!S rise_power | 8 | +0.008 fJ | -3.182 fJ | 0.02 | pass |
| A1 when !A0&!S fall_power | 8 | +0.002 fJ | 3.762 fJ | 0.00 | pass |
| A1 when A0&!S rise_power | 8 | +0.001 fJ | -1.284 fJ | 0.00 | pass |
| A1 when A0&!S fall_power | 8 | -0.002 fJ | 1.884 fJ | 0.00 | pass |
| S when !A0&!A1 rise_power | 8 | +0.028 fJ | -2.093 fJ | 0.06 | pass |
| S when !A0&!A1 fall_power | 8 | +0.031 fJ | 10.905 fJ | 0.06 | pass |
| S when A0&A1 rise_power | 8 | +0.031 fJ | -1.917 fJ | 0.06 | pass |
| S when A0&A1 fall_power | 8 | +0.020 fJ | 10.942 fJ | 0.04 | pass |
| leakage when !A0&!A1&!S | 1 | -0.000 pW | 11.423 pW | 0.00 | pass |
| leakage when !A0&!A1&S | 1 | -0.000 pW | 13.925 pW | 0.00 | pass |
| leakage when !A0&A1&!S | 1 | +0.000 pW | 11.577 pW | 0.00 | pass |
| leakage when !A0&A1&S | 1 | +0.000 pW | 6.534 pW | 0.00 | pass |
| leakage when A0&!A1&!S | 1 | +0.000 pW | 4.031 pW | 0.00 | pass |
| leakage when A0&!A1&S | 1 | +0.000 pW | 14.080 pW | 0.00 | pass |
| leakage when A0&A1&!S | 1 | +0.000 pW | 6.578 pW | 0.00 | pass |
| leakage when A0&A1&S | 1 | +0.000 pW | 9.081 pW | 0.00 | pass |

## sky130_fd_sc_hd__inv_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 120 | -0.643 ps | 24.791 ps | 0.32 | pass |
| A->Y cell_fall | 120 | -1.271 ps | 6.817 ps | 0.64 | pass |
| A->Y rise_transition | 120 | +0.703 ps | 21.741 ps | 0.35 | pass |
| A->Y fall_transition | 120 | +0.590 ps | 21.540 ps | 0.30 | pass |
| A->Y rise_power | 120 | +0.052 fJ | 10.328 fJ | 0.10 | pass |
| A->Y fall_power | 120 | +0.059 fJ | -2.972 fJ | 0.12 | pass |
| leakage when !A | 1 | +0.000 pW | 0.450 pW | 0.00 | pass |
| leakage when A | 1 | +0.000 pW | 5.456 pW | 0.00 | pass |

## sky130_fd_sc_hd__nand2_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 120 | -6.829 ps | 710.297 ps | 0.19 | pass |
| A->Y cell_fall | 120 | -1.204 ps | 40.222 ps | 0.60 | pass |
| A->Y rise_transition | 120 | +0.672 ps | 18.751 ps | 0.34 | pass |
| A->Y fall_transition | 120 | +0.622 ps | 24.704 ps | 0.31 | pass |
| A->Y rise_power | 120 | +0.028 fJ | 5.136 fJ | 0.06 | pass |
| A->Y fall_power | 120 | +0.025 fJ | -0.938 fJ | 0.05 | pass |
| B->Y cell_rise | 120 | -6.648 ps | 722.757 ps | 0.18 | pass |
| B->Y cell_fall | 120 | -1.249 ps | 53.567 ps | 0.47 | pass |
| B->Y rise_transition | 120 | +0.453 ps | 21.403 ps | 0.23 | pass |
| B->Y fall_transition | 120 | +0.359 ps | 24.562 ps | 0.18 | pass |
| B->Y rise_power | 120 | -0.029 fJ | 7.956 fJ | 0.06 | pass |
| B->Y fall_power | 120 | +0.023 fJ | -1.071 fJ | 0.05 | pass |
| A when !B rise_power | 10 | +0.004 fJ | -3.253 fJ | 0.01 | pass |
| A when !B fall_power | 10 | +0.001 fJ | 3.767 fJ | 0.00 | pass |
| B when !A rise_power | 10 | -0.000 fJ | -3.249 fJ | 0.00 | pass |
| B when !A fall_power | 10 | +0.001 fJ | 3.238 fJ | 0.00 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 0.062 pW | 0.00 | pass, below the floor |
| leakage when !A&B | 1 | +0.000 pW | 0.225 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 0.217 pW | 0.00 | pass |
| leakage when A&B | 1 | +0.000 pW | 5.456 pW | 0.00 | pass |

## sky130_fd_sc_hd__and2_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.702 ps | 96.283 ps | 0.35 | pass |
| A->X cell_fall | 48 | -1.913 ps | 142.166 ps | 0.27 | pass |
| A->X rise_transition | 48 | +0.974 ps | 64.542 ps | 0.30 | pass |
| A->X fall_transition | 48 | +2.024 ps | 149.030 ps | 0.27 | pass |
| A->X rise_power | 48 | -0.026 fJ | 4.839 fJ | 0.05 | pass |
| A->X fall_power | 48 | +0.034 fJ | 7.985 fJ | 0.07 | pass |
| B->X cell_rise | 48 | -1.503 ps | 95.744 ps | 0.31 | pass |
| B->X cell_fall | 48 | -1.111 ps | 156.609 ps | 0.14 | pass |
| B->X rise_transition | 48 | +0.839 ps | 69.540 ps | 0.24 | pass |
| B->X fall_transition | 48 | +0.522 ps | 16.166 ps | 0.26 | pass |
| B->X rise_power | 48 | -0.030 fJ | 4.901 fJ | 0.06 | pass |
| B->X fall_power | 48 | -0.029 fJ | 9.522 fJ | 0.06 | pass |
| A when !B rise_power | 8 | +0.002 fJ | -1.382 fJ | 0.00 | pass |
| A when !B fall_power | 8 | +0.000 fJ | 1.722 fJ | 0.00 | pass |
| B when !A rise_power | 8 | +0.000 fJ | -1.385 fJ | 0.00 | pass |
| B when !A fall_power | 8 | +0.002 fJ | 1.382 fJ | 0.00 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 2.771 pW | 0.00 | pass |
| leakage when !A&B | 1 | +0.000 pW | 2.803 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 2.830 pW | 0.00 | pass |
| leakage when A&B | 1 | +0.000 pW | 8.371 pW | 0.00 | pass |

## sky130_fd_sc_hd__buf_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.920 ps | 98.736 ps | 0.39 | pass |
| A->X cell_fall | 48 | -1.614 ps | 146.164 ps | 0.22 | pass |
| A->X rise_transition | 48 | +2.242 ps | 108.160 ps | 0.41 | pass |
| A->X fall_transition | 48 | +2.346 ps | 131.980 ps | 0.36 | pass |
| A->X rise_power | 48 | -0.076 fJ | 9.384 fJ | 0.15 | pass |
| A->X fall_power | 48 | -0.064 fJ | 13.237 fJ | 0.10 | pass |
| leakage when !A | 1 | +0.000 pW | 5.531 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 3.053 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 121 | -17.888 ps | 990.640 ps | 0.36 | pass |
| A->Y cell_fall | 121 | -3.650 ps | 173.850 ps | 0.42 | pass |
| A->Y rise_transition | 121 | +0.799 ps | 43.521 ps | 0.37 | pass |
| A->Y fall_transition | 121 | +0.874 ps | 48.769 ps | 0.36 | pass |
| A->Y rise_power | 121 | +0.064 fJ | 10.243 fJ | 0.12 | pass |
| A->Y fall_power | 121 | -0.199 fJ | -3.193 fJ | 0.40 | pass |
| leakage when !A | 1 | -0.000 pW | 0.341 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 3.406 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 132 | -4.682 ps | 348.030 ps | 0.27 | pass |
| A->X cell_fall | 132 | -6.494 ps | 886.430 ps | 0.15 | pass |
| A->X rise_transition | 132 | +1.279 ps | 161.530 ps | 0.16 | pass |
| A->X fall_transition | 132 | +0.522 ps | 25.254 ps | 0.26 | pass |
| A->X rise_power | 132 | +0.020 fJ | 4.431 fJ | 0.04 | pass |
| A->X fall_power | 132 | +0.016 fJ | 6.255 fJ | 0.03 | pass |
| SLEEP->X cell_rise | 132 | -2.909 ps | 285.735 ps | 0.20 | pass |
| SLEEP->X cell_fall | 132 | -3.461 ps | 153.090 ps | 0.45 | pass |
| SLEEP->X rise_transition | 132 | -2.449 ps | 252.760 ps | 0.19 | pass |
| SLEEP->X fall_transition | 132 | +2.004 ps | 140.138 ps | 0.29 | pass |
| SLEEP->X rise_power | 132 | +0.030 fJ | 6.206 fJ | 0.06 | pass |
| SLEEP->X fall_power | 132 | -0.028 fJ | -0.118 fJ | 0.06 | pass |
| A when SLEEP rise_power | 12 | +0.005 fJ | 0.918 fJ | 0.01 | pass |
| A when SLEEP fall_power | 12 | +0.014 fJ | 4.187 fJ | 0.03 | pass |
| SLEEP when !A rise_power | 12 | +0.009 fJ | -2.350 fJ | 0.02 | pass |
| SLEEP when !A fall_power | 12 | +0.002 fJ | 2.544 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.306 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 0.787 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 10.128 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 1.754 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 169 | -2.017 ps | 281.948 ps | 0.14 | pass |
| A->X cell_fall | 169 | -2.655 ps | 378.502 ps | 0.14 | pass |
| A->X rise_transition | 169 | +1.161 ps | 239.790 ps | 0.10 | pass |
| A->X fall_transition | 169 | +0.376 ps | 26.425 ps | 0.19 | pass |
| A->X rise_power | 169 | -0.409 fJ | 49.887 fJ | 0.16 | pass |
| A->X fall_power | 169 | +0.115 fJ | 45.240 fJ | 0.05 | pass |
| SLEEP->X cell_rise | 169 | +0.486 ps | 40.314 ps | 0.24 | pass |
| SLEEP->X cell_fall | 169 | -1.267 ps | 20.400 ps | 0.63 | pass |
| SLEEP->X rise_transition | 169 | -1.066 ps | 64.292 ps | 0.33 | pass |
| SLEEP->X fall_transition | 169 | +0.843 ps | 47.654 ps | 0.35 | pass |
| SLEEP->X rise_power | 169 | +0.243 fJ | 36.337 fJ | 0.13 | pass |
| SLEEP->X fall_power | 169 | +0.179 fJ | -3.891 fJ | 0.36 | pass |
| A when SLEEP rise_power | 13 | +0.022 fJ | 17.339 fJ | 0.02 | pass |
| A when SLEEP fall_power | 13 | +0.068 fJ | 24.926 fJ | 0.05 | pass |
| SLEEP when !A rise_power | 13 | +0.002 fJ | -8.259 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 13 | -0.054 fJ | 12.251 fJ | 0.09 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 14.464 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | -0.001 pW | 13.985 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 74.678 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 11.352 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 77 | -9.104 ps | 412.020 ps | 0.44 | pass |
| A->X cell_fall | 77 | -10.925 ps | 1054.820 ps | 0.21 | pass |
| A->X rise_transition | 77 | +2.974 ps | 121.480 ps | 0.49 | pass |
| A->X fall_transition | 77 | +7.184 ps | 410.110 ps | 0.35 | pass |
| A->X rise_power | 77 | -0.077 fJ | 3.637 fJ | 0.15 | pass |
| A->X fall_power | 77 | -0.022 fJ | 5.990 fJ | 0.04 | pass |
| SLEEP->X cell_rise | 77 | -9.185 ps | 467.400 ps | 0.39 | pass |
| SLEEP->X cell_fall | 77 | -12.396 ps | 1343.470 ps | 0.18 | pass |
| SLEEP->X rise_transition | 77 | +2.791 ps | 117.580 ps | 0.47 | pass |
| SLEEP->X fall_transition | 77 | +5.666 ps | 412.120 ps | 0.27 | pass |
| SLEEP->X rise_power | 77 | +0.061 fJ | 3.798 fJ | 0.12 | pass |
| SLEEP->X fall_power | 77 | -0.024 fJ | 6.659 fJ | 0.05 | pass |
| A when SLEEP rise_power | 11 | +0.000 fJ | -0.416 fJ | 0.00 | pass, below the floor |
| A when SLEEP fall_power | 11 | -0.003 fJ | 0.580 fJ | 0.01 | pass |
| SLEEP when A rise_power | 11 | +0.006 fJ | -0.921 fJ | 0.01 | pass |
| SLEEP when A fall_power | 11 | +0.000 fJ | 1.052 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 1.476 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 4.717 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 5.603 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 5.540 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 63 | -11.036 ps | 546.830 ps | 0.40 | pass |
| A->X cell_fall | 63 | -9.363 ps | 893.290 ps | 0.21 | pass |
| A->X rise_transition | 63 | +2.623 ps | 126.760 ps | 0.41 | pass |
| A->X fall_transition | 63 | +6.483 ps | 378.420 ps | 0.34 | pass |
| A->X rise_power | 63 | -0.074 fJ | 3.840 fJ | 0.15 | pass |
| A->X fall_power | 63 | +0.030 fJ | 6.093 fJ | 0.06 | pass |
| SLEEP_B->X cell_rise | 63 | -11.068 ps | 595.270 ps | 0.37 | pass |
| SLEEP_B->X cell_fall | 63 | -12.860 ps | 1309.390 ps | 0.20 | pass |
| SLEEP_B->X rise_transition | 63 | +2.050 ps | 123.810 ps | 0.33 | pass |
| SLEEP_B->X fall_transition | 63 | +5.420 ps | 374.910 ps | 0.29 | pass |
| SLEEP_B->X rise_power | 63 | -0.068 fJ | 3.645 fJ | 0.14 | pass |
| SLEEP_B->X fall_power | 63 | -0.026 fJ | 7.001 fJ | 0.05 | pass |
| A when !SLEEP_B rise_power | 9 | -0.001 fJ | -1.076 fJ | 0.00 | pass |
| A when !SLEEP_B fall_power | 9 | +0.000 fJ | 1.304 fJ | 0.00 | pass |
| SLEEP_B when !A rise_power | 9 | +0.000 fJ | -1.047 fJ | 0.00 | pass |
| SLEEP_B when !A fall_power | 9 | +0.006 fJ | 1.046 fJ | 0.01 | pass |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 1.190 pW | 0.00 | pass |
| leakage when !A&SLEEP_B | 1 | -0.000 pW | 1.306 pW | 0.00 | pass |
| leakage when A&!SLEEP_B | 1 | -0.000 pW | 1.308 pW | 0.00 | pass |
| leakage when A&SLEEP_B | 1 | -0.000 pW | 6.680 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -5.130 ps | 355.789 ps | 0.29 | pass |
| A->X cell_fall | 48 | -6.928 ps | 380.449 ps | 0.36 | pass |
| A->X rise_transition | 48 | +0.751 ps | 123.380 ps | 0.12 | pass |
| A->X fall_transition | 48 | -0.504 ps | 46.837 ps | 0.22 | pass |
| A->X rise_power | 48 | -0.766 fJ | 48.284 fJ | 0.32 | pass |
| A->X fall_power | 48 | +0.233 fJ | 46.374 fJ | 0.10 | pass |
| leakage when !A | 1 | +0.000 pW | 38.278 pW | 0.00 | pass |
| leakage when A | 1 | +0.000 pW | 32.591 pW | 0.00 | pass |

## sky130_fd_sc_hd__mux2_4 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 81 | -9.706 ps | 798.610 ps | 0.24 | pass |
| A0->X cell_fall | 81 | -19.356 ps | 1735.750 ps | 0.22 | pass |
| A0->X rise_transition | 81 | +9.677 ps | 495.810 ps | 0.39 | pass |
| A0->X fall_transition | 81 | +5.698 ps | 335.410 ps | 0.34 | pass |
| A0->X rise_power | 81 | -0.134 fJ | 16.510 fJ | 0.16 | pass |
| A0->X fall_power | 81 | -0.141 fJ | 22.529 fJ | 0.12 | pass |
| A1->X cell_rise | 81 | -9.706 ps | 798.590 ps | 0.24 | pass |
| A1->X cell_fall | 81 | -19.355 ps | 1735.780 ps | 0.22 | pass |
| A1->X rise_transition | 81 | +9.671 ps | 495.810 ps | 0.39 | pass |
| A1->X fall_transition | 81 | +5.706 ps | 335.410 ps | 0.34 | pass |
| A1->X rise_power | 81 | -0.139 fJ | 16.409 fJ | 0.17 | pass |
| A1->X fall_power | 81 | -0.141 fJ | 22.529 fJ | 0.12 | pass |
| S->X when !A0&A1 cell_rise | 81 | -9.027 ps | 776.810 ps | 0.23 | pass |
| S->X when !A0&A1 cell_fall | 81 | -17.570 ps | 1664.800 ps | 0.21 | pass |
| S->X when !A0&A1 rise_transition | 81 | +5.866 ps | 489.730 ps | 0.24 | pass |
| S->X when !A0&A1 fall_transition | 81 | +8.740 ps | 800.390 ps | 0.22 | pass |
| S->X when !A0&A1 rise_power | 81 | +0.208 fJ | 18.689 fJ | 0.22 | pass |
| S->X when !A0&A1 fall_power | 81 | -0.147 fJ | 29.858 fJ | 0.10 | pass |
| S->X when A0&!A1 cell_rise | 81 | -1.552 ps | 291.684 ps | 0.11 | pass |
| S->X when A0&!A1 cell_fall | 81 | -7.987 ps | 760.640 ps | 0.21 | pass |
| S->X when A0&!A1 rise_transition | 81 | +0.381 ps | 130.640 ps | 0.06 | pass |
| S->X when A0&!A1 fall_transition | 81 | +2.211 ps | 255.110 ps | 0.17 | pass |
| S->X when A0&!A1 rise_power | 81 | -0.136 fJ | 28.194 fJ | 0.10 | pass |
| S->X when A0&!A1 fall_power | 81 | -0.143 fJ | 20.172 fJ | 0.14 | pass |
| A0 when !A1&S rise_power | 9 | +0.013 fJ | -2.355 fJ | 0.03 | pass |
| A0 when !A1&S fall_power | 9 | +0.000 fJ | 2.925 fJ | 0.00 | pass |
| A0 when A1&S rise_power | 9 | -0.001 fJ | -1.012 fJ | 0.00 | pass |
| A0 when A1&S fall_power | 9 | -0.004 fJ | 1.480 fJ | 0.01 | pass |
| A1 when !A0&!S rise_power | 9 | -0.007 fJ | -2.448 fJ | 0.01 | pass |
| A1 when !A0&!S fall_power | 9 | +0.001 fJ | 2.925 fJ | 0.00 | pass |
| A1 when A0&!S rise_power | 9 | -0.001 fJ | -1.041 fJ | 0.00 | pass |
| A1 when A0&!S fall_power | 9 | -0.004 fJ | 1.590 fJ | 0.01 | pass |
| S when !A0&!A1 rise_power | 9 | +0.027 fJ | -1.618 fJ | 0.05 | pass |
| S when !A0&!A1 fall_power | 9 | +0.031 fJ | 8.610 fJ | 0.06 | pass |
| S when A0&A1 rise_power | 9 | +0.036 fJ | -1.465 fJ | 0.07 | pass |
| S when A0&A1 fall_power | 9 | +0.022 fJ | 8.452 fJ | 0.04 | pass |
| leakage when !A0&!A1&!S | 1 | -0.000 pW | 14.224 pW | 0.00 | pass |
| leakage when !A0&!A1&S | 1 | -0.000 pW | 10.834 pW | 0.00 | pass |
| leakage when !A0&A1&!S | 1 | -0.000 pW | 17.061 pW | 0.00 | pass |
| leakage when !A0&A1&S | 1 | -0.000 pW | 21.050 pW | 0.00 | pass |
| leakage when A0&!A1&!S | 1 | -0.000 pW | 24.441 pW | 0.00 | pass |
| leakage when A0&!A1&S | 1 | -0.000 pW | 13.671 pW | 0.00 | pass |
| leakage when A0&A1&!S | 1 | +0.000 pW | 24.380 pW | 0.00 | pass |
| leakage when A0&A1&S | 1 | +0.000 pW | 20.990 pW | 0.00 | pass |

## sky130_fd_sc_hd__inv_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 169 | -23.310 ps | 1768.510 ps | 0.26 | pass |
| A->Y cell_fall | 169 | -1.183 ps | 23.840 ps | 0.59 | pass |
| A->Y rise_transition | 169 | +2.050 ps | 122.849 ps | 0.33 | pass |
| A->Y fall_transition | 169 | +1.105 ps | 59.486 ps | 0.37 | pass |
| A->Y rise_power | 169 | +0.070 fJ | 9.206 fJ | 0.14 | pass |
| A->Y fall_power | 169 | +0.074 fJ | -1.386 fJ | 0.15 | pass |
| leakage when !A | 1 | -0.000 pW | 9.051 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 2.270 pW | 0.00 | pass |

## sky130_fd_sc_hd__nand2_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 169 | -9.597 ps | 720.670 ps | 0.27 | pass |
| A->Y cell_fall | 169 | -1.162 ps | 13.360 ps | 0.58 | pass |
| A->Y rise_transition | 169 | +0.653 ps | 41.394 ps | 0.32 | pass |
| A->Y fall_transition | 169 | +0.709 ps | 51.168 ps | 0.28 | pass |
| A->Y rise_power | 169 | +0.029 fJ | 4.706 fJ | 0.06 | pass |
| A->Y fall_power | 169 | +0.026 fJ | -0.026 fJ | 0.05 | pass |
| B->Y cell_rise | 169 | -9.236 ps | 741.360 ps | 0.25 | pass |
| B->Y cell_fall | 169 | -3.967 ps | 232.250 ps | 0.34 | pass |
| B->Y rise_transition | 169 | +10.289 ps | 701.540 ps | 0.29 | pass |
| B->Y fall_transition | 169 | +0.430 ps | 48.998 ps | 0.18 | pass |
| B->Y rise_power | 169 | -0.030 fJ | 6.267 fJ | 0.06 | pass |
| B->Y fall_power | 169 | -0.021 fJ | -0.550 fJ | 0.04 | pass |
| A when !B rise_power | 13 | +0.004 fJ | -2.543 fJ | 0.01 | pass |
| A when !B fall_power | 13 | +0.000 fJ | 2.930 fJ | 0.00 | pass |
| B when !A rise_power | 13 | -0.000 fJ | -2.533 fJ | 0.00 | pass |
| B when !A fall_power | 13 | +0.004 fJ | 2.520 fJ | 0.01 | pass |
| leakage when !A&!B | 1 | -0.000 pW | 0.632 pW | 0.00 | pass |
| leakage when !A&B | 1 | +0.000 pW | 4.526 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 3.469 pW | 0.00 | pass |
| leakage when A&B | 1 | -0.000 pW | 2.270 pW | 0.00 | pass |

## sky130_fd_sc_hd__and2_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 63 | -11.036 ps | 546.830 ps | 0.40 | pass |
| A->X cell_fall | 63 | -9.363 ps | 893.290 ps | 0.21 | pass |
| A->X rise_transition | 63 | +2.623 ps | 126.760 ps | 0.41 | pass |
| A->X fall_transition | 63 | +6.483 ps | 378.420 ps | 0.34 | pass |
| A->X rise_power | 63 | -0.074 fJ | 3.840 fJ | 0.15 | pass |
| A->X fall_power | 63 | +0.030 fJ | 6.093 fJ | 0.06 | pass |
| B->X cell_rise | 63 | -11.068 ps | 595.270 ps | 0.37 | pass |
| B->X cell_fall | 63 | -12.860 ps | 1309.390 ps | 0.20 | pass |
| B->X rise_transition | 63 | +2.050 ps | 123.810 ps | 0.33 | pass |
| B->X fall_transition | 63 | +5.420 ps | 374.910 ps | 0.29 | pass |
| B->X rise_power | 63 | -0.068 fJ | 3.645 fJ | 0.14 | pass |
| B->X fall_power | 63 | -0.026 fJ | 7.001 fJ | 0.05 | pass |
| A when !B rise_power | 9 | -0.001 fJ | -1.076 fJ | 0.00 | pass |
| A when !B fall_power | 9 | +0.000 fJ | 1.304 fJ | 0.00 | pass |
| B when !A rise_power | 9 | +0.000 fJ | -1.047 fJ | 0.00 | pass |
| B when !A fall_power | 9 | +0.006 fJ | 1.046 fJ | 0.01 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 1.190 pW | 0.00 | pass |
| leakage when !A&B | 1 | -0.000 pW | 1.306 pW | 0.00 | pass |
| leakage when A&!B | 1 | -0.000 pW | 1.308 pW | 0.00 | pass |
| leakage when A&B | 1 | -0.000 pW | 6.680 pW | 0.00 | pass |

## sky130_fd_sc_hd__buf_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 72 | -11.914 ps | 646.330 ps | 0.37 | pass |
| A->X cell_fall | 72 | -9.608 ps | 808.850 ps | 0.24 | pass |
| A->X rise_transition | 72 | -1.785 ps | 104.860 ps | 0.34 | pass |
| A->X fall_transition | 72 | -2.274 ps | 125.500 ps | 0.36 | pass |
| A->X rise_power | 72 | +0.060 fJ | 6.822 fJ | 0.12 | pass |
| A->X fall_power | 72 | -0.067 fJ | 10.258 fJ | 0.13 | pass |
| leakage when !A | 1 | -0.000 pW | 2.441 pW | 0.00 | pass |
| leakage when A | 1 | +0.000 pW | 10.251 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 130 | -6.637 ps | 530.977 ps | 0.25 | pass |
| A->Y cell_fall | 130 | -2.973 ps | 121.417 ps | 0.49 | pass |
| A->Y rise_transition | 130 | +0.554 ps | 28.819 ps | 0.28 | pass |
| A->Y fall_transition | 130 | +0.603 ps | 34.497 ps | 0.30 | pass |
| A->Y rise_power | 130 | +0.191 fJ | 17.479 fJ | 0.22 | pass |
| A->Y fall_power | 130 | +0.237 fJ | -2.557 fJ | 0.47 | pass |
| leakage when !A | 1 | +0.000 pW | 0.052 pW | 0.00 | pass, below the floor |
| leakage when A | 1 | +0.000 pW | 29.699 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 110 | -0.806 ps | 41.790 ps | 0.39 | pass |
| A->X cell_fall | 110 | -0.786 ps | 135.274 ps | 0.12 | pass |
| A->X rise_transition | 110 | +0.499 ps | 52.566 ps | 0.19 | pass |
| A->X fall_transition | 110 | -0.319 ps | 31.573 ps | 0.16 | pass |
| A->X rise_power | 110 | +0.064 fJ | 6.509 fJ | 0.13 | pass |
| A->X fall_power | 110 | +0.057 fJ | 9.627 fJ | 0.11 | pass |
| SLEEP->X cell_rise | 110 | -1.280 ps | 138.649 ps | 0.18 | pass |
| SLEEP->X cell_fall | 110 | -1.103 ps | -0.824 ps | 0.55 | pass |
| SLEEP->X rise_transition | 110 | -0.741 ps | 99.114 ps | 0.15 | pass |
| SLEEP->X fall_transition | 110 | +0.571 ps | 31.344 ps | 0.29 | pass |
| SLEEP->X rise_power | 110 | +0.042 fJ | 9.733 fJ | 0.08 | pass |
| SLEEP->X fall_power | 110 | +0.041 fJ | 0.581 fJ | 0.08 | pass |
| A when SLEEP rise_power | 11 | +0.011 fJ | 1.721 fJ | 0.02 | pass |
| A when SLEEP fall_power | 11 | +0.020 fJ | 6.331 fJ | 0.04 | pass |
| SLEEP when !A rise_power | 11 | -0.000 fJ | -3.765 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 11 | +0.002 fJ | 3.835 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | -0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 9.366 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | +0.000 pW | 9.606 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 169 | -0.683 ps | 101.647 ps | 0.13 | pass |
| A->X cell_fall | 169 | -1.012 ps | 193.894 ps | 0.10 | pass |
| A->X rise_transition | 169 | +0.174 ps | 40.468 ps | 0.09 | pass |
| A->X fall_transition | 169 | +0.417 ps | 36.150 ps | 0.21 | pass |
| A->X rise_power | 169 | -0.187 fJ | 75.009 fJ | 0.05 | pass |
| A->X fall_power | 169 | +0.161 fJ | 66.241 fJ | 0.05 | pass |
| SLEEP->X cell_rise | 169 | -0.449 ps | 36.246 ps | 0.22 | pass |
| SLEEP->X cell_fall | 169 | -0.779 ps | -15.180 ps | 0.39 | pass |
| SLEEP->X rise_transition | 169 | -0.910 ps | 49.427 ps | 0.37 | pass |
| SLEEP->X fall_transition | 169 | +2.061 ps | 182.215 ps | 0.23 | pass |
| SLEEP->X rise_power | 169 | +0.254 fJ | 61.854 fJ | 0.08 | pass |
| SLEEP->X fall_power | 169 | +0.234 fJ | -0.911 fJ | 0.47 | pass |
| A when SLEEP rise_power | 13 | +0.036 fJ | 26.111 fJ | 0.03 | pass |
| A when SLEEP fall_power | 13 | +0.034 fJ | 38.005 fJ | 0.02 | pass |
| SLEEP when !A rise_power | 13 | +0.002 fJ | -11.784 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 13 | +0.032 fJ | 17.914 fJ | 0.04 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.451 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 79.258 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 20.273 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | +0.001 pW | 98.999 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.962 ps | 31.387 ps | 0.48 | pass |
| A->X cell_fall | 80 | -2.118 ps | 264.701 ps | 0.16 | pass |
| A->X rise_transition | 80 | +1.864 ps | 146.440 ps | 0.25 | pass |
| A->X fall_transition | 80 | +2.042 ps | 144.600 ps | 0.28 | pass |
| A->X rise_power | 80 | +0.060 fJ | 5.810 fJ | 0.12 | pass |
| A->X fall_power | 80 | -0.033 fJ | 9.256 fJ | 0.07 | pass |
| SLEEP->X cell_rise | 80 | -0.978 ps | 45.460 ps | 0.43 | pass |
| SLEEP->X cell_fall | 80 | -1.232 ps | 162.277 ps | 0.15 | pass |
| SLEEP->X rise_transition | 80 | +1.547 ps | 145.500 ps | 0.21 | pass |
| SLEEP->X fall_transition | 80 | +1.402 ps | 144.750 ps | 0.19 | pass |
| SLEEP->X rise_power | 80 | -0.041 fJ | 6.024 fJ | 0.08 | pass |
| SLEEP->X fall_power | 80 | -0.038 fJ | 10.417 fJ | 0.07 | pass |
| A when SLEEP rise_power | 10 | +0.000 fJ | -0.598 fJ | 0.00 | pass |
| A when SLEEP fall_power | 10 | -0.001 fJ | 0.842 fJ | 0.00 | pass |
| SLEEP when A rise_power | 10 | +0.000 fJ | -1.629 fJ | 0.00 | pass |
| SLEEP when A fall_power | 10 | +0.001 fJ | 1.684 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 9.952 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | -0.000 pW | 0.364 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 9.336 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 9.336 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.963 ps | 57.322 ps | 0.34 | pass |
| A->X cell_fall | 80 | -2.179 ps | 308.125 ps | 0.14 | pass |
| A->X rise_transition | 80 | +1.973 ps | 145.110 ps | 0.27 | pass |
| A->X fall_transition | 80 | +2.246 ps | 130.550 ps | 0.34 | pass |
| A->X rise_power | 80 | +0.048 fJ | 5.687 fJ | 0.10 | pass |
| A->X fall_power | 80 | +0.043 fJ | 9.574 fJ | 0.09 | pass |
| SLEEP_B->X cell_rise | 80 | -0.974 ps | 58.551 ps | 0.33 | pass |
| SLEEP_B->X cell_fall | 80 | -2.275 ps | 335.897 ps | 0.14 | pass |
| SLEEP_B->X rise_transition | 80 | +1.807 ps | 145.190 ps | 0.25 | pass |
| SLEEP_B->X fall_transition | 80 | +2.120 ps | 129.340 ps | 0.33 | pass |
| SLEEP_B->X rise_power | 80 | -0.043 fJ | 5.616 fJ | 0.09 | pass |
| SLEEP_B->X fall_power | 80 | -0.031 fJ | 10.714 fJ | 0.06 | pass |
| A when !SLEEP_B rise_power | 10 | +0.002 fJ | -1.688 fJ | 0.00 | pass |
| A when !SLEEP_B fall_power | 10 | +0.000 fJ | 2.093 fJ | 0.00 | pass |
| SLEEP_B when !A rise_power | 10 | +0.000 fJ | -1.684 fJ | 0.00 | pass |
| SLEEP_B when !A fall_power | 10 | +0.001 fJ | 1.681 fJ | 0.00 | pass |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 9.925 pW | 0.00 | pass |
| leakage when !A&SLEEP_B | 1 | +0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when A&!SLEEP_B | 1 | +0.000 pW | 9.970 pW | 0.00 | pass |
| leakage when A&SLEEP_B | 1 | -0.000 pW | 18.643 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -1.696 ps | 155.491 ps | 0.22 | pass |
| A->X cell_fall | 36 | -2.692 ps | 203.715 ps | 0.26 | pass |
| A->X rise_transition | 36 | +0.233 ps | 25.243 ps | 0.12 | pass |
| A->X fall_transition | 36 | -0.400 ps | 24.920 ps | 0.20 | pass |
| A->X rise_power | 36 | -0.770 fJ | 81.246 fJ | 0.19 | pass |
| A->X fall_power | 36 | +0.616 fJ | 75.512 fJ | 0.16 | pass |
| leakage when !A | 1 | +0.000 pW | 48.186 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 26.961 pW | 0.00 | pass |

## sky130_fd_sc_hd__mux2_4 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 56 | -2.346 ps | 111.645 ps | 0.42 | pass |
| A0->X cell_fall | 56 | -2.855 ps | 257.842 ps | 0.22 | pass |
| A0->X rise_transition | 56 | -1.191 ps | 61.140 ps | 0.39 | pass |
| A0->X fall_transition | 56 | +5.184 ps | 267.810 ps | 0.39 | pass |
| A0->X rise_power | 56 | -0.238 fJ | 25.143 fJ | 0.19 | pass |
| A0->X fall_power | 56 | +0.471 fJ | 38.728 fJ | 0.24 | pass |
| A1->X cell_rise | 56 | -2.344 ps | 111.647 ps | 0.42 | pass |
| A1->X cell_fall | 56 | -2.861 ps | 257.836 ps | 0.22 | pass |
| A1->X rise_transition | 56 | -1.190 ps | 61.140 ps | 0.39 | pass |
| A1->X fall_transition | 56 | +5.185 ps | 267.810 ps | 0.39 | pass |
| A1->X rise_power | 56 | -0.237 fJ | 24.975 fJ | 0.19 | pass |
| A1->X fall_power | 56 | +0.471 fJ | 38.728 fJ | 0.24 | pass |
| S->X when !A0&A1 cell_rise | 56 | -2.057 ps | 120.329 ps | 0.34 | pass |
| S->X when !A0&A1 cell_fall | 56 | -2.907 ps | 264.165 ps | 0.22 | pass |
| S->X when !A0&A1 rise_transition | 56 | -0.732 ps | 51.690 ps | 0.28 | pass |
| S->X when !A0&A1 fall_transition | 56 | +3.796 ps | 254.070 ps | 0.30 | pass |
| S->X when !A0&A1 rise_power | 56 | -0.174 fJ | 25.850 fJ | 0.13 | pass |
| S->X when !A0&A1 fall_power | 56 | +0.463 fJ | 52.235 fJ | 0.18 | pass |
| S->X when A0&!A1 cell_rise | 56 | -1.708 ps | 167.086 ps | 0.20 | pass |
| S->X when A0&!A1 cell_fall | 56 | -3.117 ps | 238.227 ps | 0.26 | pass |
| S->X when A0&!A1 rise_transition | 56 | +0.207 ps | 65.020 ps | 0.06 | pass |
| S->X when A0&!A1 fall_transition | 56 | -0.577 ps | 39.386 ps | 0.29 | pass |
| S->X when A0&!A1 rise_power | 56 | -0.207 fJ | 41.344 fJ | 0.10 | pass |
| S->X when A0&!A1 fall_power | 56 | +0.254 fJ | 29.206 fJ | 0.17 | pass |
| A0 when !A1&S rise_power | 8 | +0.005 fJ | -3.752 fJ | 0.01 | pass |
| A0 when !A1&S fall_power | 8 | +0.002 fJ | 4.448 fJ | 0.00 | pass |
| A0 when A1&S rise_power | 8 | -0.000 fJ | -1.428 fJ | 0.00 | pass |
| A0 when A1&S fall_power | 8 | -0.002 fJ | 1.977 fJ | 0.00 | pass |
| A1 when !A0&!S rise_power | 8 | +0.007 fJ | -3.817 fJ | 0.01 | pass |
| A1 when !A0&!S fall_power | 8 | +0.002 fJ | 4.448 fJ | 0.00 | pass |
| A1 when A0&!S rise_power | 8 | -0.000 fJ | -1.480 fJ | 0.00 | pass |
| A1 when A0&!S fall_power | 8 | -0.002 fJ | 2.142 fJ | 0.00 | pass |
| S when !A0&!A1 rise_power | 8 | +0.043 fJ | -2.479 fJ | 0.09 | pass |
| S when !A0&!A1 fall_power | 8 | +0.035 fJ | 12.714 fJ | 0.06 | pass |
| S when A0&A1 rise_power | 8 | +0.043 fJ | -2.341 fJ | 0.09 | pass |
| S when A0&A1 fall_power | 8 | +0.027 fJ | 12.732 fJ | 0.04 | pass |
| leakage when !A0&!A1&!S | 1 | +0.000 pW | 39.686 pW | 0.00 | pass |
| leakage when !A0&!A1&S | 1 | +0.000 pW | 49.556 pW | 0.00 | pass |
| leakage when !A0&A1&!S | 1 | +0.000 pW | 39.730 pW | 0.00 | pass |
| leakage when !A0&A1&S | 1 | +0.000 pW | 20.216 pW | 0.00 | pass |
| leakage when A0&!A1&!S | 1 | +0.000 pW | 10.346 pW | 0.00 | pass |
| leakage when A0&!A1&S | 1 | +0.000 pW | 49.601 pW | 0.00 | pass |
| leakage when A0&A1&!S | 1 | +0.000 pW | 19.946 pW | 0.00 | pass |
| leakage when A0&A1&S | 1 | +0.000 pW | 29.817 pW | 0.00 | pass |

## sky130_fd_sc_hd__inv_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 143 | -0.429 ps | 21.332 ps | 0.21 | pass |
| A->Y cell_fall | 143 | -0.914 ps | 24.223 ps | 0.46 | pass |
| A->Y rise_transition | 143 | +0.581 ps | 26.083 ps | 0.29 | pass |
| A->Y fall_transition | 143 | +6.969 ps | 496.942 ps | 0.28 | pass |
| A->Y rise_power | 143 | +0.138 fJ | 13.646 fJ | 0.20 | pass |
| A->Y fall_power | 143 | +0.108 fJ | -0.653 fJ | 0.22 | pass |
| leakage when !A | 1 | +0.000 pW | 0.059 pW | 0.00 | pass, below the floor |
| leakage when A | 1 | +0.000 pW | 19.800 pW | 0.00 | pass |

## sky130_fd_sc_hd__nand2_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 143 | -0.481 ps | 26.012 ps | 0.24 | pass |
| A->Y cell_fall | 143 | -0.972 ps | 15.378 ps | 0.49 | pass |
| A->Y rise_transition | 143 | +0.596 ps | 33.428 ps | 0.30 | pass |
| A->Y fall_transition | 143 | +0.596 ps | 36.672 ps | 0.30 | pass |
| A->Y rise_power | 143 | +0.056 fJ | 7.864 fJ | 0.11 | pass |
| A->Y fall_power | 143 | +0.067 fJ | 0.436 fJ | 0.13 | pass |
| B->Y cell_rise | 143 | -3.959 ps | 435.976 ps | 0.18 | pass |
| B->Y cell_fall | 143 | -1.005 ps | 21.714 ps | 0.50 | pass |
| B->Y rise_transition | 143 | +0.576 ps | 20.943 ps | 0.29 | pass |
| B->Y fall_transition | 143 | +0.355 ps | 36.633 ps | 0.18 | pass |
| B->Y rise_power | 143 | +0.055 fJ | 10.224 fJ | 0.11 | pass |
| B->Y fall_power | 143 | +0.059 fJ | -0.240 fJ | 0.12 | pass |
| A when !B rise_power | 11 | +0.002 fJ | -3.825 fJ | 0.00 | pass |
| A when !B fall_power | 11 | +0.001 fJ | 4.459 fJ | 0.00 | pass |
| B when !A rise_power | 11 | -0.001 fJ | -3.829 fJ | 0.00 | pass |
| B when !A fall_power | 11 | +0.002 fJ | 3.820 fJ | 0.00 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 0.029 pW | 0.00 | pass, below the floor |
| leakage when !A&B | 1 | +0.000 pW | 0.029 pW | 0.00 | pass, below the floor |
| leakage when A&!B | 1 | +0.000 pW | 0.073 pW | 0.00 | pass, below the floor |
| leakage when A&B | 1 | +0.000 pW | 19.799 pW | 0.00 | pass |

## sky130_fd_sc_hd__and2_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.963 ps | 57.322 ps | 0.34 | pass |
| A->X cell_fall | 80 | -2.179 ps | 308.125 ps | 0.14 | pass |
| A->X rise_transition | 80 | +1.973 ps | 145.110 ps | 0.27 | pass |
| A->X fall_transition | 80 | +2.246 ps | 130.550 ps | 0.34 | pass |
| A->X rise_power | 80 | +0.048 fJ | 5.687 fJ | 0.10 | pass |
| A->X fall_power | 80 | +0.043 fJ | 9.574 fJ | 0.09 | pass |
| B->X cell_rise | 80 | -0.974 ps | 58.551 ps | 0.33 | pass |
| B->X cell_fall | 80 | -2.275 ps | 335.897 ps | 0.14 | pass |
| B->X rise_transition | 80 | +1.807 ps | 145.190 ps | 0.25 | pass |
| B->X fall_transition | 80 | +2.120 ps | 129.340 ps | 0.33 | pass |
| B->X rise_power | 80 | -0.043 fJ | 5.616 fJ | 0.09 | pass |
| B->X fall_power | 80 | -0.031 fJ | 10.714 fJ | 0.06 | pass |
| A when !B rise_power | 10 | +0.002 fJ | -1.688 fJ | 0.00 | pass |
| A when !B fall_power | 10 | +0.000 fJ | 2.093 fJ | 0.00 | pass |
| B when !A rise_power | 10 | +0.000 fJ | -1.684 fJ | 0.00 | pass |
| B when !A fall_power | 10 | +0.001 fJ | 1.681 fJ | 0.00 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 9.925 pW | 0.00 | pass |
| leakage when !A&B | 1 | +0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 9.970 pW | 0.00 | pass |
| leakage when A&B | 1 | -0.000 pW | 18.643 pW | 0.00 | pass |

## sky130_fd_sc_hd__buf_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 28dd234, 2026-12-21 02:30 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 72 | -1.559 ps | 65.677 ps | 0.47 | pass |
| A->X cell_fall | 72 | -0.766 ps | 116.389 ps | 0.13 | pass |
| A->X rise_transition | 72 | -0.570 ps | 41.960 ps | 0.27 | pass |
| A->X fall_transition | 72 | +2.375 ps | 115.670 ps | 0.41 | pass |
| A->X rise_power | 72 | -0.076 fJ | 11.580 fJ | 0.13 | pass |
| A->X fall_power | 72 | +0.091 fJ | 16.556 fJ | 0.11 | pass |
| leakage when !A | 1 | +0.000 pW | 19.825 pW | 0.00 | pass |
| leakage when A | 1 | +0.000 pW | 7.427 pW | 0.00 | pass |
