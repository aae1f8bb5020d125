# Verification against direct ngspice runs

Each table of the written Liberty file, read back and interpolated as OpenSTA does, against a direct run at one point inside every rectangle of its grid (0.3 of each interval in log space) with a time step four times finer than characterisation over the window, and twice as fine across an output edge short enough to set the step. Leakage is compared with an operating-point deck of its own. The ratio is the worst error over the bound, which is 5% or 2 ps for delay and slew, 5% or 0.5 fJ for energy and 5% or 0.1 pW for leakage. A table whose simulated values all lie within the floor would pass a table of zeros, so it is marked as below the floor.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 99 | -0.878 ps | 43.627 ps | 0.40 | pass |
| A->Y cell_fall | 99 | -1.133 ps | 46.718 ps | 0.49 | pass |
| A->Y rise_transition | 99 | +1.086 ps | 40.717 ps | 0.53 | pass |
| A->Y fall_transition | 99 | +1.066 ps | 39.529 ps | 0.53 | pass |
| A->Y rise_power | 99 | +0.054 fJ | 12.919 fJ | 0.08 | pass |
| A->Y fall_power | 99 | +0.061 fJ | -5.979 fJ | 0.12 | pass |
| leakage when !A | 1 | -0.000 pW | 0.151 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 8.184 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 121 | -1.024 ps | 119.607 ps | 0.17 | pass |
| A->X cell_fall | 121 | -0.960 ps | 203.951 ps | 0.09 | pass |
| A->X rise_transition | 121 | +0.202 ps | 39.537 ps | 0.10 | pass |
| A->X fall_transition | 121 | +0.237 ps | 16.334 ps | 0.12 | pass |
| A->X rise_power | 121 | +0.048 fJ | 5.464 fJ | 0.10 | pass |
| A->X fall_power | 121 | +0.037 fJ | 8.065 fJ | 0.07 | pass |
| SLEEP->X cell_rise | 121 | -1.090 ps | 176.624 ps | 0.12 | pass |
| SLEEP->X cell_fall | 121 | -0.915 ps | 46.939 ps | 0.39 | pass |
| SLEEP->X rise_transition | 121 | +0.243 ps | 36.259 ps | 0.12 | pass |
| SLEEP->X fall_transition | 121 | +0.552 ps | 27.458 ps | 0.28 | pass |
| SLEEP->X rise_power | 121 | +0.018 fJ | 7.963 fJ | 0.04 | pass |
| SLEEP->X fall_power | 121 | -0.021 fJ | -0.229 fJ | 0.04 | pass |
| A when SLEEP rise_power | 11 | +0.013 fJ | 1.063 fJ | 0.03 | pass |
| A when SLEEP fall_power | 11 | +0.015 fJ | 5.359 fJ | 0.03 | pass |
| SLEEP when !A rise_power | 11 | +0.007 fJ | -3.137 fJ | 0.01 | pass |
| SLEEP when !A fall_power | 11 | -0.000 fJ | 3.251 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.804 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 2.802 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 4.523 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 4.252 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 156 | -1.316 ps | 210.243 ps | 0.13 | pass |
| A->X cell_fall | 156 | -2.120 ps | 424.186 ps | 0.10 | pass |
| A->X rise_transition | 156 | +0.557 ps | 164.200 ps | 0.07 | pass |
| A->X fall_transition | 156 | +0.325 ps | 19.503 ps | 0.16 | pass |
| A->X rise_power | 156 | -0.223 fJ | 63.771 fJ | 0.07 | pass |
| A->X fall_power | 156 | +0.235 fJ | 57.541 fJ | 0.08 | pass |
| SLEEP->X cell_rise | 156 | -5.308 ps | 503.156 ps | 0.21 | pass |
| SLEEP->X cell_fall | 156 | -0.971 ps | 25.525 ps | 0.49 | pass |
| SLEEP->X rise_transition | 156 | -0.510 ps | 33.753 ps | 0.26 | pass |
| SLEEP->X fall_transition | 156 | +2.449 ps | 181.431 ps | 0.27 | pass |
| SLEEP->X rise_power | 156 | +0.163 fJ | 45.222 fJ | 0.07 | pass |
| SLEEP->X fall_power | 156 | +0.167 fJ | -10.091 fJ | 0.33 | pass |
| A when SLEEP rise_power | 13 | +0.023 fJ | 22.563 fJ | 0.02 | pass |
| A when SLEEP fall_power | 13 | +0.017 fJ | 31.976 fJ | 0.01 | pass |
| SLEEP when !A rise_power | 13 | -0.000 fJ | -10.266 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 13 | -0.191 fJ | 15.656 fJ | 0.24 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.882 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 22.261 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 9.058 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | +0.000 pW | 27.280 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.592 ps | 79.705 ps | 0.40 | pass |
| A->X cell_fall | 48 | -2.909 ps | 396.246 ps | 0.15 | pass |
| A->X rise_transition | 48 | +1.217 ps | 67.460 ps | 0.36 | pass |
| A->X fall_transition | 48 | -0.705 ps | 55.100 ps | 0.26 | pass |
| A->X rise_power | 48 | -0.040 fJ | 4.710 fJ | 0.08 | pass |
| A->X fall_power | 48 | -0.022 fJ | 8.413 fJ | 0.04 | pass |
| SLEEP->X cell_rise | 48 | -1.688 ps | 85.891 ps | 0.39 | pass |
| SLEEP->X cell_fall | 48 | -1.502 ps | 218.651 ps | 0.14 | pass |
| SLEEP->X rise_transition | 48 | +1.153 ps | 65.400 ps | 0.35 | pass |
| SLEEP->X fall_transition | 48 | -0.436 ps | 47.700 ps | 0.18 | pass |
| SLEEP->X rise_power | 48 | -0.028 fJ | 5.147 fJ | 0.06 | pass |
| SLEEP->X fall_power | 48 | -0.026 fJ | 8.741 fJ | 0.05 | pass |
| A when SLEEP rise_power | 8 | -0.000 fJ | -0.517 fJ | 0.00 | pass |
| A when SLEEP fall_power | 8 | +0.008 fJ | 0.769 fJ | 0.02 | pass |
| SLEEP when A rise_power | 8 | +0.002 fJ | -1.316 fJ | 0.00 | pass |
| SLEEP when A fall_power | 8 | +0.000 fJ | 1.387 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.879 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 0.427 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 4.298 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 4.298 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.703 ps | 96.284 ps | 0.35 | pass |
| A->X cell_fall | 48 | -1.913 ps | 142.166 ps | 0.27 | pass |
| A->X rise_transition | 48 | +0.974 ps | 64.542 ps | 0.30 | pass |
| A->X fall_transition | 48 | +2.024 ps | 149.030 ps | 0.27 | pass |
| A->X rise_power | 48 | -0.027 fJ | 4.841 fJ | 0.05 | pass |
| A->X fall_power | 48 | +0.034 fJ | 7.996 fJ | 0.07 | pass |
| SLEEP_B->X cell_rise | 48 | -1.503 ps | 95.744 ps | 0.31 | pass |
| SLEEP_B->X cell_fall | 48 | -1.110 ps | 156.608 ps | 0.14 | pass |
| SLEEP_B->X rise_transition | 48 | +0.829 ps | 69.550 ps | 0.24 | pass |
| SLEEP_B->X fall_transition | 48 | +0.522 ps | 16.166 ps | 0.26 | pass |
| SLEEP_B->X rise_power | 48 | -0.030 fJ | 4.903 fJ | 0.06 | pass |
| SLEEP_B->X fall_power | 48 | -0.032 fJ | 9.582 fJ | 0.06 | pass |
| A when !SLEEP_B rise_power | 8 | -0.014 fJ | -1.365 fJ | 0.03 | pass |
| A when !SLEEP_B fall_power | 8 | -0.000 fJ | 1.722 fJ | 0.00 | pass |
| SLEEP_B when !A rise_power | 8 | +0.000 fJ | -1.387 fJ | 0.00 | pass |
| SLEEP_B when !A fall_power | 8 | +0.004 fJ | 1.396 fJ | 0.01 | pass |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 2.771 pW | 0.00 | pass |
| leakage when !A&SLEEP_B | 1 | +0.000 pW | 2.803 pW | 0.00 | pass |
| leakage when A&!SLEEP_B | 1 | +0.000 pW | 2.830 pW | 0.00 | pass |
| leakage when A&SLEEP_B | 1 | +0.000 pW | 8.371 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -2.684 ps | 239.361 ps | 0.22 | pass |
| A->X cell_fall | 36 | -5.657 ps | 388.191 ps | 0.29 | pass |
| A->X rise_transition | 36 | +0.381 ps | 62.741 ps | 0.12 | pass |
| A->X fall_transition | 36 | -0.317 ps | 29.763 ps | 0.16 | pass |
| A->X rise_power | 36 | -0.786 fJ | 66.473 fJ | 0.24 | pass |
| A->X fall_power | 36 | +0.203 fJ | 58.347 fJ | 0.07 | pass |
| leakage when !A | 1 | +0.000 pW | 14.577 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 9.122 pW | 0.00 | pass |

## sky130_fd_sc_hd__mux2_4 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 56 | -2.344 ps | 167.927 ps | 0.28 | pass |
| A0->X cell_fall | 56 | -3.193 ps | 317.657 ps | 0.20 | pass |
| A0->X rise_transition | 56 | +3.255 ps | 214.570 ps | 0.30 | pass |
| A0->X fall_transition | 56 | +4.233 ps | 295.180 ps | 0.29 | pass |
| A0->X rise_power | 56 | -0.189 fJ | 21.591 fJ | 0.18 | pass |
| A0->X fall_power | 56 | -0.175 fJ | 29.194 fJ | 0.12 | pass |
| A1->X cell_rise | 56 | -2.345 ps | 167.938 ps | 0.28 | pass |
| A1->X cell_fall | 56 | -3.203 ps | 317.652 ps | 0.20 | pass |
| A1->X rise_transition | 56 | +3.258 ps | 214.570 ps | 0.30 | pass |
| A1->X fall_transition | 56 | +4.225 ps | 295.190 ps | 0.29 | pass |
| A1->X rise_power | 56 | -0.186 fJ | 21.458 fJ | 0.17 | pass |
| A1->X fall_power | 56 | -0.175 fJ | 29.191 fJ | 0.12 | pass |
| S->X when !A0&A1 cell_rise | 56 | -3.349 ps | 295.817 ps | 0.23 | pass |
| S->X when !A0&A1 cell_fall | 56 | -3.291 ps | 324.975 ps | 0.20 | pass |
| S->X when !A0&A1 rise_transition | 56 | +2.108 ps | 211.370 ps | 0.20 | pass |
| S->X when !A0&A1 fall_transition | 56 | +3.332 ps | 282.460 ps | 0.24 | pass |
| S->X when !A0&A1 rise_power | 56 | -0.144 fJ | 21.935 fJ | 0.13 | pass |
| S->X when !A0&A1 fall_power | 56 | -0.160 fJ | 37.826 fJ | 0.08 | pass |
| S->X when A0&!A1 cell_rise | 56 | -2.308 ps | 216.665 ps | 0.21 | pass |
| S->X when A0&!A1 cell_fall | 56 | -4.088 ps | 370.958 ps | 0.22 | pass |
| S->X when A0&!A1 rise_transition | 56 | +0.732 ps | 206.450 ps | 0.07 | pass |
| S->X when A0&!A1 fall_transition | 56 | -0.521 ps | 46.222 ps | 0.23 | pass |
| S->X when A0&!A1 rise_power | 56 | -0.165 fJ | 35.224 fJ | 0.09 | pass |
| S->X when A0&!A1 fall_power | 56 | -0.168 fJ | 25.419 fJ | 0.13 | pass |
| A0 when !A1&S rise_power | 8 | +0.005 fJ | -3.069 fJ | 0.01 | pass |
| A0 when !A1&S fall_power | 8 | +0.001 fJ | 3.768 fJ | 0.00 | pass |
| A0 when A1&S rise_power | 8 | -0.005 fJ | -1.244 fJ | 0.01 | pass |
| A0 when A1&S fall_power | 8 | -0.021 fJ | 1.828 fJ | 0.04 | pass |
| A1 when !A0&!S rise_power | 8 | +0.006 fJ | -3.179 fJ | 0.01 | pass |
| A1 when !A0&!S fall_power | 8 | +0.001 fJ | 3.768 fJ | 0.00 | pass |
| A1 when A0&!S rise_power | 8 | -0.005 fJ | -1.283 fJ | 0.01 | pass |
| A1 when A0&!S fall_power | 8 | +0.008 fJ | 1.886 fJ | 0.02 | pass |
| S when !A0&!A1 rise_power | 8 | +0.030 fJ | -2.088 fJ | 0.06 | pass |
| S when !A0&!A1 fall_power | 8 | +0.028 fJ | 10.879 fJ | 0.05 | pass |
| S when A0&A1 rise_power | 8 | +0.032 fJ | -1.920 fJ | 0.06 | pass |
| S when A0&A1 fall_power | 8 | +0.021 fJ | 10.956 fJ | 0.04 | pass |
| leakage when !A0&!A1&!S | 1 | -0.000 pW | 11.423 pW | 0.00 | pass |
| leakage when !A0&!A1&S | 1 | -0.000 pW | 13.925 pW | 0.00 | pass |
| leakage when !A0&A1&!S | 1 | +0.000 pW | 11.577 pW | 0.00 | pass |
| leakage when !A0&A1&S | 1 | +0.000 pW | 6.534 pW | 0.00 | pass |
| leakage when A0&!A1&!S | 1 | +0.000 pW | 4.031 pW | 0.00 | pass |
| leakage when A0&!A1&S | 1 | +0.000 pW | 14.080 pW | 0.00 | pass |
| leakage when A0&A1&!S | 1 | +0.000 pW | 6.578 pW | 0.00 | pass |
| leakage when A0&A1&S | 1 | +0.000 pW | 9.081 pW | 0.00 | pass |

## sky130_fd_sc_hd__inv_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 120 | -0.643 ps | 24.791 ps | 0.32 | pass |
| A->Y cell_fall | 120 | -1.271 ps | 6.817 ps | 0.64 | pass |
| A->Y rise_transition | 120 | +0.703 ps | 21.741 ps | 0.35 | pass |
| A->Y fall_transition | 120 | +0.590 ps | 21.540 ps | 0.30 | pass |
| A->Y rise_power | 120 | +0.052 fJ | 10.329 fJ | 0.10 | pass |
| A->Y fall_power | 120 | +0.059 fJ | -2.972 fJ | 0.12 | pass |
| leakage when !A | 1 | +0.000 pW | 0.450 pW | 0.00 | pass |
| leakage when A | 1 | +0.000 pW | 5.456 pW | 0.00 | pass |

## sky130_fd_sc_hd__nand2_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 120 | -6.829 ps | 710.297 ps | 0.19 | pass |
| A->Y cell_fall | 120 | -1.204 ps | 40.222 ps | 0.60 | pass |
| A->Y rise_transition | 120 | +0.672 ps | 18.751 ps | 0.34 | pass |
| A->Y fall_transition | 120 | +0.622 ps | 24.704 ps | 0.31 | pass |
| A->Y rise_power | 120 | +0.027 fJ | 5.138 fJ | 0.05 | pass |
| A->Y fall_power | 120 | +0.025 fJ | -0.938 fJ | 0.05 | pass |
| B->Y cell_rise | 120 | -6.648 ps | 722.757 ps | 0.18 | pass |
| B->Y cell_fall | 120 | -1.249 ps | 53.567 ps | 0.47 | pass |
| B->Y rise_transition | 120 | +0.453 ps | 21.403 ps | 0.23 | pass |
| B->Y fall_transition | 120 | +0.359 ps | 24.562 ps | 0.18 | pass |
| B->Y rise_power | 120 | +0.047 fJ | 7.941 fJ | 0.09 | pass |
| B->Y fall_power | 120 | +0.023 fJ | -1.070 fJ | 0.05 | pass |
| A when !B rise_power | 10 | -0.021 fJ | -3.220 fJ | 0.04 | pass |
| A when !B fall_power | 10 | -0.000 fJ | 3.770 fJ | 0.00 | pass |
| B when !A rise_power | 10 | -0.000 fJ | -3.250 fJ | 0.00 | pass |
| B when !A fall_power | 10 | +0.006 fJ | 3.266 fJ | 0.01 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 0.062 pW | 0.00 | pass, below the floor |
| leakage when !A&B | 1 | +0.000 pW | 0.225 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 0.217 pW | 0.00 | pass |
| leakage when A&B | 1 | +0.000 pW | 5.456 pW | 0.00 | pass |

## sky130_fd_sc_hd__and2_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -1.703 ps | 96.284 ps | 0.35 | pass |
| A->X cell_fall | 48 | -1.913 ps | 142.166 ps | 0.27 | pass |
| A->X rise_transition | 48 | +0.974 ps | 64.542 ps | 0.30 | pass |
| A->X fall_transition | 48 | +2.024 ps | 149.030 ps | 0.27 | pass |
| A->X rise_power | 48 | -0.027 fJ | 4.841 fJ | 0.05 | pass |
| A->X fall_power | 48 | +0.034 fJ | 7.996 fJ | 0.07 | pass |
| B->X cell_rise | 48 | -1.503 ps | 95.744 ps | 0.31 | pass |
| B->X cell_fall | 48 | -1.110 ps | 156.608 ps | 0.14 | pass |
| B->X rise_transition | 48 | +0.829 ps | 69.550 ps | 0.24 | pass |
| B->X fall_transition | 48 | +0.522 ps | 16.166 ps | 0.26 | pass |
| B->X rise_power | 48 | -0.030 fJ | 4.903 fJ | 0.06 | pass |
| B->X fall_power | 48 | -0.032 fJ | 9.582 fJ | 0.06 | pass |
| A when !B rise_power | 8 | -0.014 fJ | -1.365 fJ | 0.03 | pass |
| A when !B fall_power | 8 | -0.000 fJ | 1.722 fJ | 0.00 | pass |
| B when !A rise_power | 8 | +0.000 fJ | -1.387 fJ | 0.00 | pass |
| B when !A fall_power | 8 | +0.004 fJ | 1.396 fJ | 0.01 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 2.771 pW | 0.00 | pass |
| leakage when !A&B | 1 | +0.000 pW | 2.803 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 2.830 pW | 0.00 | pass |
| leakage when A&B | 1 | +0.000 pW | 8.371 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 121 | -17.888 ps | 990.640 ps | 0.36 | pass |
| A->Y cell_fall | 121 | -3.650 ps | 173.850 ps | 0.42 | pass |
| A->Y rise_transition | 121 | +0.799 ps | 43.521 ps | 0.37 | pass |
| A->Y fall_transition | 121 | +0.874 ps | 48.769 ps | 0.36 | pass |
| A->Y rise_power | 121 | +0.063 fJ | 10.245 fJ | 0.12 | pass |
| A->Y fall_power | 121 | +0.072 fJ | -3.770 fJ | 0.14 | pass |
| leakage when !A | 1 | -0.000 pW | 0.341 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 3.406 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 132 | -4.682 ps | 348.030 ps | 0.27 | pass |
| A->X cell_fall | 132 | -6.504 ps | 886.440 ps | 0.15 | pass |
| A->X rise_transition | 132 | +1.279 ps | 161.530 ps | 0.16 | pass |
| A->X fall_transition | 132 | +0.523 ps | 25.253 ps | 0.26 | pass |
| A->X rise_power | 132 | -0.019 fJ | 4.557 fJ | 0.04 | pass |
| A->X fall_power | 132 | +0.014 fJ | 6.271 fJ | 0.03 | pass |
| SLEEP->X cell_rise | 132 | -2.909 ps | 285.735 ps | 0.20 | pass |
| SLEEP->X cell_fall | 132 | -3.451 ps | 153.080 ps | 0.45 | pass |
| SLEEP->X rise_transition | 132 | -2.449 ps | 252.760 ps | 0.19 | pass |
| SLEEP->X fall_transition | 132 | +2.002 ps | 140.140 ps | 0.29 | pass |
| SLEEP->X rise_power | 132 | +0.030 fJ | 6.206 fJ | 0.06 | pass |
| SLEEP->X fall_power | 132 | +0.034 fJ | -0.126 fJ | 0.07 | pass |
| A when SLEEP rise_power | 12 | +0.010 fJ | 0.923 fJ | 0.02 | pass |
| A when SLEEP fall_power | 12 | +0.012 fJ | 4.192 fJ | 0.02 | pass |
| SLEEP when !A rise_power | 12 | +0.015 fJ | -2.337 fJ | 0.03 | pass |
| SLEEP when !A fall_power | 12 | -0.000 fJ | 2.539 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.306 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 0.787 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 10.128 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 1.754 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 169 | -2.017 ps | 281.948 ps | 0.14 | pass |
| A->X cell_fall | 169 | -2.655 ps | 378.502 ps | 0.14 | pass |
| A->X rise_transition | 169 | +1.161 ps | 239.790 ps | 0.10 | pass |
| A->X fall_transition | 169 | +0.379 ps | 26.422 ps | 0.19 | pass |
| A->X rise_power | 169 | -0.121 fJ | 50.433 fJ | 0.05 | pass |
| A->X fall_power | 169 | +0.313 fJ | 43.344 fJ | 0.14 | pass |
| SLEEP->X cell_rise | 169 | +0.486 ps | 40.314 ps | 0.24 | pass |
| SLEEP->X cell_fall | 169 | -1.267 ps | 20.400 ps | 0.63 | pass |
| SLEEP->X rise_transition | 169 | -1.066 ps | 64.292 ps | 0.33 | pass |
| SLEEP->X fall_transition | 169 | +0.843 ps | 47.654 ps | 0.35 | pass |
| SLEEP->X rise_power | 169 | +0.237 fJ | 36.372 fJ | 0.13 | pass |
| SLEEP->X fall_power | 169 | +0.179 fJ | -3.892 fJ | 0.36 | pass |
| A when SLEEP rise_power | 13 | +0.021 fJ | 17.235 fJ | 0.02 | pass |
| A when SLEEP fall_power | 13 | +0.017 fJ | 25.019 fJ | 0.01 | pass |
| SLEEP when !A rise_power | 13 | -0.001 fJ | -8.270 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 13 | +0.052 fJ | 12.255 fJ | 0.09 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 14.464 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | -0.001 pW | 13.985 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 74.678 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 11.352 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 77 | -9.094 ps | 412.010 ps | 0.44 | pass |
| A->X cell_fall | 77 | -10.925 ps | 1054.820 ps | 0.21 | pass |
| A->X rise_transition | 77 | +2.974 ps | 121.480 ps | 0.49 | pass |
| A->X fall_transition | 77 | +7.184 ps | 410.110 ps | 0.35 | pass |
| A->X rise_power | 77 | -0.035 fJ | 3.804 fJ | 0.07 | pass |
| A->X fall_power | 77 | -0.021 fJ | 5.992 fJ | 0.04 | pass |
| SLEEP->X cell_rise | 77 | -9.185 ps | 467.400 ps | 0.39 | pass |
| SLEEP->X cell_fall | 77 | -12.396 ps | 1343.470 ps | 0.18 | pass |
| SLEEP->X rise_transition | 77 | +2.791 ps | 117.580 ps | 0.47 | pass |
| SLEEP->X fall_transition | 77 | +5.666 ps | 412.120 ps | 0.27 | pass |
| SLEEP->X rise_power | 77 | -0.029 fJ | 4.018 fJ | 0.06 | pass |
| SLEEP->X fall_power | 77 | -0.023 fJ | 6.660 fJ | 0.05 | pass |
| A when SLEEP rise_power | 11 | -0.000 fJ | -0.416 fJ | 0.00 | pass, below the floor |
| A when SLEEP fall_power | 11 | -0.011 fJ | 0.593 fJ | 0.02 | pass |
| SLEEP when A rise_power | 11 | +0.006 fJ | -0.917 fJ | 0.01 | pass |
| SLEEP when A fall_power | 11 | +0.000 fJ | 1.052 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 1.476 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 4.717 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 5.603 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 5.540 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 63 | -11.036 ps | 546.830 ps | 0.40 | pass |
| A->X cell_fall | 63 | -9.363 ps | 893.290 ps | 0.21 | pass |
| A->X rise_transition | 63 | +2.623 ps | 126.760 ps | 0.41 | pass |
| A->X fall_transition | 63 | +6.483 ps | 378.420 ps | 0.34 | pass |
| A->X rise_power | 63 | -0.029 fJ | 3.828 fJ | 0.06 | pass |
| A->X fall_power | 63 | -0.033 fJ | 6.138 fJ | 0.07 | pass |
| SLEEP_B->X cell_rise | 63 | -11.068 ps | 595.270 ps | 0.37 | pass |
| SLEEP_B->X cell_fall | 63 | -12.860 ps | 1309.390 ps | 0.20 | pass |
| SLEEP_B->X rise_transition | 63 | +2.050 ps | 123.810 ps | 0.33 | pass |
| SLEEP_B->X fall_transition | 63 | +5.420 ps | 374.910 ps | 0.29 | pass |
| SLEEP_B->X rise_power | 63 | -0.029 fJ | 3.801 fJ | 0.06 | pass |
| SLEEP_B->X fall_power | 63 | -0.029 fJ | 7.078 fJ | 0.06 | pass |
| A when !SLEEP_B rise_power | 9 | -0.015 fJ | -1.039 fJ | 0.03 | pass |
| A when !SLEEP_B fall_power | 9 | -0.000 fJ | 1.305 fJ | 0.00 | pass |
| SLEEP_B when !A rise_power | 9 | +0.000 fJ | -1.049 fJ | 0.00 | pass |
| SLEEP_B when !A fall_power | 9 | +0.007 fJ | 1.058 fJ | 0.01 | pass |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 1.190 pW | 0.00 | pass |
| leakage when !A&SLEEP_B | 1 | -0.000 pW | 1.306 pW | 0.00 | pass |
| leakage when A&!SLEEP_B | 1 | -0.000 pW | 1.308 pW | 0.00 | pass |
| leakage when A&SLEEP_B | 1 | -0.000 pW | 6.680 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 48 | -5.130 ps | 355.789 ps | 0.29 | pass |
| A->X cell_fall | 48 | -6.928 ps | 380.449 ps | 0.36 | pass |
| A->X rise_transition | 48 | +0.751 ps | 123.380 ps | 0.12 | pass |
| A->X fall_transition | 48 | -0.504 ps | 46.837 ps | 0.22 | pass |
| A->X rise_power | 48 | -0.765 fJ | 48.287 fJ | 0.32 | pass |
| A->X fall_power | 48 | +0.232 fJ | 46.393 fJ | 0.10 | pass |
| leakage when !A | 1 | +0.000 pW | 38.278 pW | 0.00 | pass |
| leakage when A | 1 | +0.000 pW | 32.591 pW | 0.00 | pass |

## sky130_fd_sc_hd__mux2_4 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 81 | -9.696 ps | 798.600 ps | 0.24 | pass |
| A0->X cell_fall | 81 | -19.356 ps | 1735.750 ps | 0.22 | pass |
| A0->X rise_transition | 81 | +9.677 ps | 495.810 ps | 0.39 | pass |
| A0->X fall_transition | 81 | +5.698 ps | 335.410 ps | 0.34 | pass |
| A0->X rise_power | 81 | -0.143 fJ | 17.396 fJ | 0.16 | pass |
| A0->X fall_power | 81 | -0.153 fJ | 23.151 fJ | 0.13 | pass |
| A1->X cell_rise | 81 | -9.696 ps | 798.580 ps | 0.24 | pass |
| A1->X cell_fall | 81 | -19.355 ps | 1735.780 ps | 0.22 | pass |
| A1->X rise_transition | 81 | +9.671 ps | 495.810 ps | 0.39 | pass |
| A1->X fall_transition | 81 | +5.706 ps | 335.410 ps | 0.34 | pass |
| A1->X rise_power | 81 | -0.142 fJ | 17.282 fJ | 0.16 | pass |
| A1->X fall_power | 81 | -0.154 fJ | 23.148 fJ | 0.13 | pass |
| S->X when !A0&A1 cell_rise | 81 | -9.037 ps | 776.820 ps | 0.23 | pass |
| S->X when !A0&A1 cell_fall | 81 | -17.570 ps | 1664.800 ps | 0.21 | pass |
| S->X when !A0&A1 rise_transition | 81 | +5.866 ps | 489.730 ps | 0.24 | pass |
| S->X when !A0&A1 fall_transition | 81 | +8.740 ps | 800.390 ps | 0.22 | pass |
| S->X when !A0&A1 rise_power | 81 | -0.126 fJ | 17.557 fJ | 0.14 | pass |
| S->X when !A0&A1 fall_power | 81 | -0.153 fJ | 29.883 fJ | 0.10 | pass |
| S->X when A0&!A1 cell_rise | 81 | -1.552 ps | 291.684 ps | 0.11 | pass |
| S->X when A0&!A1 cell_fall | 81 | -7.987 ps | 760.640 ps | 0.21 | pass |
| S->X when A0&!A1 rise_transition | 81 | +0.401 ps | 130.620 ps | 0.06 | pass |
| S->X when A0&!A1 fall_transition | 81 | +2.211 ps | 255.110 ps | 0.17 | pass |
| S->X when A0&!A1 rise_power | 81 | -0.133 fJ | 28.197 fJ | 0.09 | pass |
| S->X when A0&!A1 fall_power | 81 | -0.146 fJ | 20.192 fJ | 0.14 | pass |
| A0 when !A1&S rise_power | 9 | +0.015 fJ | -2.355 fJ | 0.03 | pass |
| A0 when !A1&S fall_power | 9 | +0.001 fJ | 2.929 fJ | 0.00 | pass |
| A0 when A1&S rise_power | 9 | -0.000 fJ | -1.006 fJ | 0.00 | pass |
| A0 when A1&S fall_power | 9 | -0.024 fJ | 1.473 fJ | 0.05 | pass |
| A1 when !A0&!S rise_power | 9 | -0.009 fJ | -2.444 fJ | 0.02 | pass |
| A1 when !A0&!S fall_power | 9 | +0.001 fJ | 2.929 fJ | 0.00 | pass |
| A1 when A0&!S rise_power | 9 | -0.000 fJ | -1.034 fJ | 0.00 | pass |
| A1 when A0&!S fall_power | 9 | +0.007 fJ | 1.535 fJ | 0.01 | pass |
| S when !A0&!A1 rise_power | 9 | +0.025 fJ | -1.392 fJ | 0.05 | pass |
| S when !A0&!A1 fall_power | 9 | +0.027 fJ | 8.591 fJ | 0.05 | pass |
| S when A0&A1 rise_power | 9 | +0.036 fJ | -1.465 fJ | 0.07 | pass |
| S when A0&A1 fall_power | 9 | +0.020 fJ | 8.334 fJ | 0.04 | pass |
| leakage when !A0&!A1&!S | 1 | -0.000 pW | 14.224 pW | 0.00 | pass |
| leakage when !A0&!A1&S | 1 | -0.000 pW | 10.834 pW | 0.00 | pass |
| leakage when !A0&A1&!S | 1 | -0.000 pW | 17.061 pW | 0.00 | pass |
| leakage when !A0&A1&S | 1 | -0.000 pW | 21.050 pW | 0.00 | pass |
| leakage when A0&!A1&!S | 1 | -0.000 pW | 24.441 pW | 0.00 | pass |
| leakage when A0&!A1&S | 1 | -0.000 pW | 13.671 pW | 0.00 | pass |
| leakage when A0&A1&!S | 1 | +0.000 pW | 24.380 pW | 0.00 | pass |
| leakage when A0&A1&S | 1 | +0.000 pW | 20.990 pW | 0.00 | pass |

## sky130_fd_sc_hd__inv_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 169 | -23.310 ps | 1768.510 ps | 0.26 | pass |
| A->Y cell_fall | 169 | -1.183 ps | 23.840 ps | 0.59 | pass |
| A->Y rise_transition | 169 | +2.050 ps | 122.849 ps | 0.33 | pass |
| A->Y fall_transition | 169 | +1.105 ps | 59.486 ps | 0.37 | pass |
| A->Y rise_power | 169 | +0.070 fJ | 9.207 fJ | 0.14 | pass |
| A->Y fall_power | 169 | +0.074 fJ | -1.386 fJ | 0.15 | pass |
| leakage when !A | 1 | -0.000 pW | 9.051 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 2.270 pW | 0.00 | pass |

## sky130_fd_sc_hd__nand2_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 169 | -9.597 ps | 720.670 ps | 0.27 | pass |
| A->Y cell_fall | 169 | -1.162 ps | 13.360 ps | 0.58 | pass |
| A->Y rise_transition | 169 | +0.653 ps | 41.394 ps | 0.32 | pass |
| A->Y fall_transition | 169 | +0.709 ps | 51.168 ps | 0.28 | pass |
| A->Y rise_power | 169 | +0.028 fJ | 4.708 fJ | 0.06 | pass |
| A->Y fall_power | 169 | +0.026 fJ | -0.026 fJ | 0.05 | pass |
| B->Y cell_rise | 169 | -9.236 ps | 741.360 ps | 0.25 | pass |
| B->Y cell_fall | 169 | -3.967 ps | 232.250 ps | 0.34 | pass |
| B->Y rise_transition | 169 | +10.289 ps | 701.540 ps | 0.29 | pass |
| B->Y fall_transition | 169 | +0.430 ps | 48.998 ps | 0.18 | pass |
| B->Y rise_power | 169 | +0.069 fJ | 7.411 fJ | 0.14 | pass |
| B->Y fall_power | 169 | +0.020 fJ | -0.283 fJ | 0.04 | pass |
| A when !B rise_power | 13 | -0.024 fJ | -2.507 fJ | 0.05 | pass |
| A when !B fall_power | 13 | +0.000 fJ | 2.930 fJ | 0.00 | pass |
| B when !A rise_power | 13 | -0.000 fJ | -2.534 fJ | 0.00 | pass |
| B when !A fall_power | 13 | +0.010 fJ | 2.553 fJ | 0.02 | pass |
| leakage when !A&!B | 1 | -0.000 pW | 0.632 pW | 0.00 | pass |
| leakage when !A&B | 1 | +0.000 pW | 4.526 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 3.469 pW | 0.00 | pass |
| leakage when A&B | 1 | -0.000 pW | 2.270 pW | 0.00 | pass |

## sky130_fd_sc_hd__and2_1 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 63 | -11.036 ps | 546.830 ps | 0.40 | pass |
| A->X cell_fall | 63 | -9.363 ps | 893.290 ps | 0.21 | pass |
| A->X rise_transition | 63 | +2.623 ps | 126.760 ps | 0.41 | pass |
| A->X fall_transition | 63 | +6.483 ps | 378.420 ps | 0.34 | pass |
| A->X rise_power | 63 | -0.029 fJ | 3.828 fJ | 0.06 | pass |
| A->X fall_power | 63 | -0.033 fJ | 6.138 fJ | 0.07 | pass |
| B->X cell_rise | 63 | -11.068 ps | 595.270 ps | 0.37 | pass |
| B->X cell_fall | 63 | -12.860 ps | 1309.390 ps | 0.20 | pass |
| B->X rise_transition | 63 | +2.050 ps | 123.810 ps | 0.33 | pass |
| B->X fall_transition | 63 | +5.420 ps | 374.910 ps | 0.29 | pass |
| B->X rise_power | 63 | -0.029 fJ | 3.801 fJ | 0.06 | pass |
| B->X fall_power | 63 | -0.029 fJ | 7.078 fJ | 0.06 | pass |
| A when !B rise_power | 9 | -0.015 fJ | -1.039 fJ | 0.03 | pass |
| A when !B fall_power | 9 | -0.000 fJ | 1.305 fJ | 0.00 | pass |
| B when !A rise_power | 9 | +0.000 fJ | -1.049 fJ | 0.00 | pass |
| B when !A fall_power | 9 | +0.007 fJ | 1.058 fJ | 0.01 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 1.190 pW | 0.00 | pass |
| leakage when !A&B | 1 | -0.000 pW | 1.306 pW | 0.00 | pass |
| leakage when A&!B | 1 | -0.000 pW | 1.308 pW | 0.00 | pass |
| leakage when A&B | 1 | -0.000 pW | 6.680 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 130 | -6.637 ps | 530.977 ps | 0.25 | pass |
| A->Y cell_fall | 130 | -2.973 ps | 121.417 ps | 0.49 | pass |
| A->Y rise_transition | 130 | +0.554 ps | 28.819 ps | 0.28 | pass |
| A->Y fall_transition | 130 | +0.603 ps | 34.497 ps | 0.30 | pass |
| A->Y rise_power | 130 | +0.181 fJ | 16.531 fJ | 0.22 | pass |
| A->Y fall_power | 130 | +0.237 fJ | -2.556 fJ | 0.47 | pass |
| leakage when !A | 1 | +0.000 pW | 0.052 pW | 0.00 | pass, below the floor |
| leakage when A | 1 | +0.000 pW | 29.699 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 110 | -0.806 ps | 41.790 ps | 0.39 | pass |
| A->X cell_fall | 110 | -0.786 ps | 135.274 ps | 0.12 | pass |
| A->X rise_transition | 110 | +0.499 ps | 52.566 ps | 0.19 | pass |
| A->X fall_transition | 110 | -0.319 ps | 31.573 ps | 0.16 | pass |
| A->X rise_power | 110 | +0.063 fJ | 6.511 fJ | 0.13 | pass |
| A->X fall_power | 110 | +0.057 fJ | 9.665 fJ | 0.11 | pass |
| SLEEP->X cell_rise | 110 | -1.280 ps | 138.649 ps | 0.18 | pass |
| SLEEP->X cell_fall | 110 | -1.108 ps | -0.819 ps | 0.55 | pass |
| SLEEP->X rise_transition | 110 | -0.741 ps | 99.114 ps | 0.15 | pass |
| SLEEP->X fall_transition | 110 | +0.571 ps | 31.344 ps | 0.29 | pass |
| SLEEP->X rise_power | 110 | +0.042 fJ | 9.733 fJ | 0.08 | pass |
| SLEEP->X fall_power | 110 | +0.050 fJ | 0.254 fJ | 0.10 | pass |
| A when SLEEP rise_power | 11 | +0.014 fJ | 0.999 fJ | 0.03 | pass |
| A when SLEEP fall_power | 11 | +0.019 fJ | 6.336 fJ | 0.04 | pass |
| SLEEP when !A rise_power | 11 | +0.000 fJ | -3.784 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 11 | -0.000 fJ | 3.831 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | -0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 9.366 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | +0.000 pW | 9.606 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 169 | -0.683 ps | 101.647 ps | 0.13 | pass |
| A->X cell_fall | 169 | -1.010 ps | 193.892 ps | 0.10 | pass |
| A->X rise_transition | 169 | +0.174 ps | 40.468 ps | 0.09 | pass |
| A->X fall_transition | 169 | +0.417 ps | 36.150 ps | 0.21 | pass |
| A->X rise_power | 169 | -0.180 fJ | 75.015 fJ | 0.05 | pass |
| A->X fall_power | 169 | +0.331 fJ | 78.372 fJ | 0.08 | pass |
| SLEEP->X cell_rise | 169 | -0.449 ps | 36.246 ps | 0.22 | pass |
| SLEEP->X cell_fall | 169 | -0.779 ps | -15.180 ps | 0.39 | pass |
| SLEEP->X rise_transition | 169 | -0.910 ps | 49.427 ps | 0.37 | pass |
| SLEEP->X fall_transition | 169 | +2.061 ps | 182.215 ps | 0.23 | pass |
| SLEEP->X rise_power | 169 | +0.276 fJ | 66.171 fJ | 0.08 | pass |
| SLEEP->X fall_power | 169 | +0.234 fJ | -0.912 fJ | 0.47 | pass |
| A when SLEEP rise_power | 13 | +0.036 fJ | 26.116 fJ | 0.03 | pass |
| A when SLEEP fall_power | 13 | +0.038 fJ | 37.986 fJ | 0.02 | pass |
| SLEEP when !A rise_power | 13 | -0.000 fJ | -11.805 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 13 | +0.056 fJ | 17.270 fJ | 0.06 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.451 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 79.258 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 20.273 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | +0.001 pW | 98.999 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.963 ps | 31.388 ps | 0.48 | pass |
| A->X cell_fall | 80 | -2.118 ps | 264.701 ps | 0.16 | pass |
| A->X rise_transition | 80 | +1.864 ps | 146.440 ps | 0.25 | pass |
| A->X fall_transition | 80 | +2.042 ps | 144.600 ps | 0.28 | pass |
| A->X rise_power | 80 | +0.059 fJ | 5.812 fJ | 0.12 | pass |
| A->X fall_power | 80 | -0.029 fJ | 9.254 fJ | 0.06 | pass |
| SLEEP->X cell_rise | 80 | -0.978 ps | 45.460 ps | 0.43 | pass |
| SLEEP->X cell_fall | 80 | -1.232 ps | 162.277 ps | 0.15 | pass |
| SLEEP->X rise_transition | 80 | +1.547 ps | 145.500 ps | 0.21 | pass |
| SLEEP->X fall_transition | 80 | +1.402 ps | 144.750 ps | 0.19 | pass |
| SLEEP->X rise_power | 80 | -0.041 fJ | 6.037 fJ | 0.08 | pass |
| SLEEP->X fall_power | 80 | +0.033 fJ | 10.142 fJ | 0.06 | pass |
| A when SLEEP rise_power | 10 | -0.000 fJ | -0.598 fJ | 0.00 | pass |
| A when SLEEP fall_power | 10 | -0.008 fJ | 0.851 fJ | 0.02 | pass |
| SLEEP when A rise_power | 10 | +0.000 fJ | -1.643 fJ | 0.00 | pass |
| SLEEP when A fall_power | 10 | -0.000 fJ | 1.685 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 9.952 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | -0.000 pW | 0.364 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 9.336 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 9.336 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.964 ps | 57.323 ps | 0.34 | pass |
| A->X cell_fall | 80 | -2.179 ps | 308.125 ps | 0.14 | pass |
| A->X rise_transition | 80 | +1.973 ps | 145.110 ps | 0.27 | pass |
| A->X fall_transition | 80 | +2.236 ps | 130.560 ps | 0.34 | pass |
| A->X rise_power | 80 | +0.046 fJ | 5.690 fJ | 0.09 | pass |
| A->X fall_power | 80 | +0.045 fJ | 9.394 fJ | 0.09 | pass |
| SLEEP_B->X cell_rise | 80 | -0.975 ps | 58.552 ps | 0.33 | pass |
| SLEEP_B->X cell_fall | 80 | -2.276 ps | 335.898 ps | 0.14 | pass |
| SLEEP_B->X rise_transition | 80 | +1.807 ps | 145.190 ps | 0.25 | pass |
| SLEEP_B->X fall_transition | 80 | +2.100 ps | 129.360 ps | 0.32 | pass |
| SLEEP_B->X rise_power | 80 | -0.042 fJ | 5.616 fJ | 0.08 | pass |
| SLEEP_B->X fall_power | 80 | -0.034 fJ | 11.339 fJ | 0.06 | pass |
| A when !SLEEP_B rise_power | 10 | -0.013 fJ | -1.695 fJ | 0.03 | pass |
| A when !SLEEP_B fall_power | 10 | -0.000 fJ | 2.093 fJ | 0.00 | pass |
| SLEEP_B when !A rise_power | 10 | -0.000 fJ | -1.685 fJ | 0.00 | pass |
| SLEEP_B when !A fall_power | 10 | +0.001 fJ | 1.690 fJ | 0.00 | pass |
| leakage when !A&!SLEEP_B | 1 | +0.000 pW | 9.925 pW | 0.00 | pass |
| leakage when !A&SLEEP_B | 1 | +0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when A&!SLEEP_B | 1 | +0.000 pW | 9.970 pW | 0.00 | pass |
| leakage when A&SLEEP_B | 1 | -0.000 pW | 18.643 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -1.696 ps | 155.491 ps | 0.22 | pass |
| A->X cell_fall | 36 | -2.692 ps | 203.715 ps | 0.26 | pass |
| A->X rise_transition | 36 | +0.233 ps | 25.243 ps | 0.12 | pass |
| A->X fall_transition | 36 | -0.400 ps | 24.920 ps | 0.20 | pass |
| A->X rise_power | 36 | -0.663 fJ | 70.079 fJ | 0.19 | pass |
| A->X fall_power | 36 | +0.616 fJ | 75.522 fJ | 0.16 | pass |
| leakage when !A | 1 | +0.000 pW | 48.186 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 26.961 pW | 0.00 | pass |

## sky130_fd_sc_hd__mux2_4 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A0->X cell_rise | 56 | -2.346 ps | 111.645 ps | 0.42 | pass |
| A0->X cell_fall | 56 | -2.855 ps | 257.842 ps | 0.22 | pass |
| A0->X rise_transition | 56 | -1.191 ps | 61.140 ps | 0.39 | pass |
| A0->X fall_transition | 56 | +5.184 ps | 267.810 ps | 0.39 | pass |
| A0->X rise_power | 56 | -0.242 fJ | 25.256 fJ | 0.19 | pass |
| A0->X fall_power | 56 | +0.506 fJ | 38.732 fJ | 0.26 | pass |
| A1->X cell_rise | 56 | -2.344 ps | 111.647 ps | 0.42 | pass |
| A1->X cell_fall | 56 | -2.861 ps | 257.836 ps | 0.22 | pass |
| A1->X rise_transition | 56 | -1.190 ps | 61.140 ps | 0.39 | pass |
| A1->X fall_transition | 56 | +5.185 ps | 267.810 ps | 0.39 | pass |
| A1->X rise_power | 56 | -0.240 fJ | 24.994 fJ | 0.19 | pass |
| A1->X fall_power | 56 | +0.506 fJ | 38.732 fJ | 0.26 | pass |
| S->X when !A0&A1 cell_rise | 56 | -2.057 ps | 120.329 ps | 0.34 | pass |
| S->X when !A0&A1 cell_fall | 56 | -2.907 ps | 264.165 ps | 0.22 | pass |
| S->X when !A0&A1 rise_transition | 56 | -0.732 ps | 51.690 ps | 0.28 | pass |
| S->X when !A0&A1 fall_transition | 56 | +3.796 ps | 254.070 ps | 0.30 | pass |
| S->X when !A0&A1 rise_power | 56 | -0.176 fJ | 25.869 fJ | 0.14 | pass |
| S->X when !A0&A1 fall_power | 56 | +0.501 fJ | 52.238 fJ | 0.19 | pass |
| S->X when A0&!A1 cell_rise | 56 | -1.708 ps | 167.086 ps | 0.20 | pass |
| S->X when A0&!A1 cell_fall | 56 | -3.117 ps | 238.227 ps | 0.26 | pass |
| S->X when A0&!A1 rise_transition | 56 | +0.207 ps | 65.020 ps | 0.06 | pass |
| S->X when A0&!A1 fall_transition | 56 | -0.577 ps | 39.386 ps | 0.29 | pass |
| S->X when A0&!A1 rise_power | 56 | -0.205 fJ | 41.359 fJ | 0.10 | pass |
| S->X when A0&!A1 fall_power | 56 | +0.295 fJ | 28.917 fJ | 0.20 | pass |
| A0 when !A1&S rise_power | 8 | +0.005 fJ | -3.746 fJ | 0.01 | pass |
| A0 when !A1&S fall_power | 8 | -0.000 fJ | 4.462 fJ | 0.00 | pass |
| A0 when A1&S rise_power | 8 | -0.000 fJ | -1.424 fJ | 0.00 | pass |
| A0 when A1&S fall_power | 8 | -0.019 fJ | 2.026 fJ | 0.04 | pass |
| A1 when !A0&!S rise_power | 8 | +0.006 fJ | -3.810 fJ | 0.01 | pass |
| A1 when !A0&!S fall_power | 8 | -0.000 fJ | 4.462 fJ | 0.00 | pass |
| A1 when A0&!S rise_power | 8 | -0.000 fJ | -1.476 fJ | 0.00 | pass |
| A1 when A0&!S fall_power | 8 | -0.024 fJ | 2.195 fJ | 0.05 | pass |
| S when !A0&!A1 rise_power | 8 | +0.041 fJ | -2.475 fJ | 0.08 | pass |
| S when !A0&!A1 fall_power | 8 | +0.058 fJ | 12.681 fJ | 0.09 | pass |
| S when A0&A1 rise_power | 8 | +0.042 fJ | -2.341 fJ | 0.08 | pass |
| S when A0&A1 fall_power | 8 | +0.028 fJ | 12.740 fJ | 0.04 | pass |
| leakage when !A0&!A1&!S | 1 | +0.000 pW | 39.686 pW | 0.00 | pass |
| leakage when !A0&!A1&S | 1 | +0.000 pW | 49.556 pW | 0.00 | pass |
| leakage when !A0&A1&!S | 1 | +0.000 pW | 39.730 pW | 0.00 | pass |
| leakage when !A0&A1&S | 1 | +0.000 pW | 20.216 pW | 0.00 | pass |
| leakage when A0&!A1&!S | 1 | +0.000 pW | 10.346 pW | 0.00 | pass |
| leakage when A0&!A1&S | 1 | +0.000 pW | 49.601 pW | 0.00 | pass |
| leakage when A0&A1&!S | 1 | +0.000 pW | 19.946 pW | 0.00 | pass |
| leakage when A0&A1&S | 1 | +0.000 pW | 29.817 pW | 0.00 | pass |

## sky130_fd_sc_hd__inv_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 143 | -0.429 ps | 21.332 ps | 0.21 | pass |
| A->Y cell_fall | 143 | -0.914 ps | 24.223 ps | 0.46 | pass |
| A->Y rise_transition | 143 | +0.581 ps | 26.083 ps | 0.29 | pass |
| A->Y fall_transition | 143 | +6.969 ps | 496.942 ps | 0.28 | pass |
| A->Y rise_power | 143 | +0.140 fJ | 13.645 fJ | 0.20 | pass |
| A->Y fall_power | 143 | +0.108 fJ | -0.653 fJ | 0.22 | pass |
| leakage when !A | 1 | +0.000 pW | 0.059 pW | 0.00 | pass, below the floor |
| leakage when A | 1 | +0.000 pW | 19.800 pW | 0.00 | pass |

## sky130_fd_sc_hd__nand2_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 143 | -0.481 ps | 26.012 ps | 0.24 | pass |
| A->Y cell_fall | 143 | -0.972 ps | 15.378 ps | 0.49 | pass |
| A->Y rise_transition | 143 | +0.596 ps | 33.428 ps | 0.30 | pass |
| A->Y fall_transition | 143 | +0.596 ps | 36.672 ps | 0.30 | pass |
| A->Y rise_power | 143 | +0.056 fJ | 7.865 fJ | 0.11 | pass |
| A->Y fall_power | 143 | +0.067 fJ | 0.436 fJ | 0.13 | pass |
| B->Y cell_rise | 143 | -3.959 ps | 435.976 ps | 0.18 | pass |
| B->Y cell_fall | 143 | -1.005 ps | 21.714 ps | 0.50 | pass |
| B->Y rise_transition | 143 | +0.576 ps | 20.943 ps | 0.29 | pass |
| B->Y fall_transition | 143 | +0.355 ps | 36.633 ps | 0.18 | pass |
| B->Y rise_power | 143 | +0.055 fJ | 10.255 fJ | 0.11 | pass |
| B->Y fall_power | 143 | +0.059 fJ | -0.240 fJ | 0.12 | pass |
| A when !B rise_power | 11 | -0.018 fJ | -3.807 fJ | 0.04 | pass |
| A when !B fall_power | 11 | -0.000 fJ | 4.462 fJ | 0.00 | pass |
| B when !A rise_power | 11 | -0.000 fJ | -3.831 fJ | 0.00 | pass |
| B when !A fall_power | 11 | +0.001 fJ | 3.837 fJ | 0.00 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 0.029 pW | 0.00 | pass, below the floor |
| leakage when !A&B | 1 | +0.000 pW | 0.029 pW | 0.00 | pass, below the floor |
| leakage when A&!B | 1 | +0.000 pW | 0.073 pW | 0.00 | pass, below the floor |
| leakage when A&B | 1 | +0.000 pW | 19.799 pW | 0.00 | pass |

## sky130_fd_sc_hd__and2_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at e5ef7cc, 2026-12-20 06:19 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 80 | -0.964 ps | 57.323 ps | 0.34 | pass |
| A->X cell_fall | 80 | -2.179 ps | 308.125 ps | 0.14 | pass |
| A->X rise_transition | 80 | +1.973 ps | 145.110 ps | 0.27 | pass |
| A->X fall_transition | 80 | +2.236 ps | 130.560 ps | 0.34 | pass |
| A->X rise_power | 80 | +0.046 fJ | 5.690 fJ | 0.09 | pass |
| A->X fall_power | 80 | +0.045 fJ | 9.394 fJ | 0.09 | pass |
| B->X cell_rise | 80 | -0.975 ps | 58.552 ps | 0.33 | pass |
| B->X cell_fall | 80 | -2.276 ps | 335.898 ps | 0.14 | pass |
| B->X rise_transition | 80 | +1.807 ps | 145.190 ps | 0.25 | pass |
| B->X fall_transition | 80 | +2.100 ps | 129.360 ps | 0.32 | pass |
| B->X rise_power | 80 | -0.042 fJ | 5.616 fJ | 0.08 | pass |
| B->X fall_power | 80 | -0.034 fJ | 11.339 fJ | 0.06 | pass |
| A when !B rise_power | 10 | -0.013 fJ | -1.695 fJ | 0.03 | pass |
| A when !B fall_power | 10 | -0.000 fJ | 2.093 fJ | 0.00 | pass |
| B when !A rise_power | 10 | -0.000 fJ | -1.685 fJ | 0.00 | pass |
| B when !A fall_power | 10 | +0.001 fJ | 1.690 fJ | 0.00 | pass |
| leakage when !A&!B | 1 | +0.000 pW | 9.925 pW | 0.00 | pass |
| leakage when !A&B | 1 | +0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when A&!B | 1 | +0.000 pW | 9.970 pW | 0.00 | pass |
| leakage when A&B | 1 | -0.000 pW | 18.643 pW | 0.00 | pass |
