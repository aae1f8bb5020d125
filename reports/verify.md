# Verification against direct ngspice runs

Each table of the written Liberty file, read back and interpolated as OpenSTA does, against a direct run at one point inside every rectangle of its grid (0.3 of each interval in log space) with a time step four times finer than characterisation. Leakage is compared with an operating-point deck of its own. The ratio is the worst error over the bound, which is 5% or 2 ps for delay and slew, 5% or 0.5 fJ for energy and 5% or 0.1 pW for leakage. A table whose simulated values all lie within the floor would pass a table of zeros, so it is marked as below the floor.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 3faa0d1, 2026-12-19 23:20 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 99 | -0.880 ps | 43.627 ps | 0.40 | pass |
| A->Y cell_fall | 99 | -1.136 ps | 46.718 ps | 0.49 | pass |
| A->Y rise_transition | 99 | +1.097 ps | 40.717 ps | 0.54 | pass |
| A->Y fall_transition | 99 | +1.070 ps | 39.529 ps | 0.54 | pass |
| A->Y rise_power | 99 | +0.054 fJ | 12.919 fJ | 0.08 | pass |
| A->Y fall_power | 99 | +0.063 fJ | -6.050 fJ | 0.13 | pass |
| leakage when !A | 1 | -0.000 pW | 0.151 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 8.184 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80

Run: egris verify tt_025C_1v80 at 3faa0d1, 2026-12-19 23:20 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 110 | -1.388 ps | 116.757 ps | 0.24 | pass |
| A->X cell_fall | 110 | -0.971 ps | 203.951 ps | 0.10 | pass |
| A->X rise_transition | 110 | +0.648 ps | 60.110 ps | 0.22 | pass |
| A->X fall_transition | 110 | +0.932 ps | 98.050 ps | 0.19 | pass |
| A->X rise_power | 110 | +0.048 fJ | 5.464 fJ | 0.10 | pass |
| A->X fall_power | 110 | +0.037 fJ | 8.065 fJ | 0.07 | pass |
| SLEEP->X cell_rise | 110 | -3.201 ps | 504.367 ps | 0.13 | pass |
| SLEEP->X cell_fall | 110 | -1.414 ps | 31.839 ps | 0.71 | pass |
| SLEEP->X rise_transition | 110 | +0.243 ps | 36.259 ps | 0.12 | pass |
| SLEEP->X fall_transition | 110 | +0.662 ps | 27.458 ps | 0.33 | pass |
| SLEEP->X rise_power | 110 | +0.026 fJ | 7.965 fJ | 0.05 | pass |
| SLEEP->X fall_power | 110 | +0.024 fJ | -0.243 fJ | 0.05 | pass |
| A when SLEEP rise_power | 10 | +0.013 fJ | 1.063 fJ | 0.03 | pass |
| A when SLEEP fall_power | 10 | +0.015 fJ | 5.359 fJ | 0.03 | pass |
| SLEEP when !A rise_power | 10 | +0.007 fJ | -3.137 fJ | 0.01 | pass |
| SLEEP when !A fall_power | 10 | -0.000 fJ | 3.251 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | +0.000 pW | 2.804 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 2.802 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | -0.000 pW | 4.523 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 4.252 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ss_100C_1v60

Run: egris verify ss_100C_1v60 at 3faa0d1, 2026-12-19 23:20 UTC.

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

Run: egris verify ss_100C_1v60 at 3faa0d1, 2026-12-19 23:20 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 120 | -4.753 ps | 348.030 ps | 0.27 | pass |
| A->X cell_fall | 120 | -5.145 ps | 615.480 ps | 0.17 | pass |
| A->X rise_transition | 120 | +1.652 ps | 105.340 ps | 0.31 | pass |
| A->X fall_transition | 120 | +0.618 ps | 25.253 ps | 0.31 | pass |
| A->X rise_power | 120 | -0.019 fJ | 4.557 fJ | 0.04 | pass |
| A->X fall_power | 120 | -0.016 fJ | 5.792 fJ | 0.03 | pass |
| SLEEP->X cell_rise | 120 | -6.583 ps | 440.490 ps | 0.30 | pass |
| SLEEP->X cell_fall | 120 | -6.032 ps | 206.230 ps | 0.59 | pass |
| SLEEP->X rise_transition | 120 | -3.733 ps | 299.560 ps | 0.25 | pass |
| SLEEP->X fall_transition | 120 | +1.372 ps | 42.661 ps | 0.64 | pass |
| SLEEP->X rise_power | 120 | +0.031 fJ | 6.162 fJ | 0.06 | pass |
| SLEEP->X fall_power | 120 | +0.037 fJ | -0.126 fJ | 0.07 | pass |
| A when SLEEP rise_power | 12 | +0.010 fJ | 0.923 fJ | 0.02 | pass |
| A when SLEEP fall_power | 12 | +0.012 fJ | 4.192 fJ | 0.02 | pass |
| SLEEP when !A rise_power | 12 | +0.015 fJ | -2.337 fJ | 0.03 | pass |
| SLEEP when !A fall_power | 12 | -0.000 fJ | 2.539 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 1.306 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | +0.000 pW | 0.787 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 10.128 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | -0.000 pW | 1.754 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 3faa0d1, 2026-12-19 23:20 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->Y cell_rise | 130 | -6.637 ps | 530.977 ps | 0.25 | pass |
| A->Y cell_fall | 130 | -2.973 ps | 121.417 ps | 0.49 | pass |
| A->Y rise_transition | 130 | +0.568 ps | 28.819 ps | 0.28 | pass |
| A->Y fall_transition | 130 | +0.635 ps | 34.497 ps | 0.32 | pass |
| A->Y rise_power | 130 | +0.181 fJ | 16.531 fJ | 0.22 | pass |
| A->Y fall_power | 130 | +0.237 fJ | -2.556 fJ | 0.47 | pass |
| leakage when !A | 1 | +0.000 pW | 0.052 pW | 0.00 | pass, below the floor |
| leakage when A | 1 | +0.000 pW | 29.699 pW | 0.00 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ff_n40C_1v95

Run: egris verify ff_n40C_1v95 at 3faa0d1, 2026-12-19 23:20 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 110 | -0.782 ps | 41.791 ps | 0.37 | pass |
| A->X cell_fall | 110 | -0.795 ps | 135.275 ps | 0.12 | pass |
| A->X rise_transition | 110 | +0.759 ps | 52.566 ps | 0.29 | pass |
| A->X fall_transition | 110 | +1.153 ps | 88.920 ps | 0.26 | pass |
| A->X rise_power | 110 | +0.063 fJ | 6.511 fJ | 0.13 | pass |
| A->X fall_power | 110 | +0.060 fJ | 9.512 fJ | 0.12 | pass |
| SLEEP->X cell_rise | 110 | -1.280 ps | 138.649 ps | 0.18 | pass |
| SLEEP->X cell_fall | 110 | -1.209 ps | -0.824 ps | 0.60 | pass |
| SLEEP->X rise_transition | 110 | -0.741 ps | 99.114 ps | 0.15 | pass |
| SLEEP->X fall_transition | 110 | +0.623 ps | 31.344 ps | 0.31 | pass |
| SLEEP->X rise_power | 110 | +0.042 fJ | 9.733 fJ | 0.08 | pass |
| SLEEP->X fall_power | 110 | +0.055 fJ | 0.254 fJ | 0.11 | pass |
| A when SLEEP rise_power | 11 | +0.014 fJ | 0.999 fJ | 0.03 | pass |
| A when SLEEP fall_power | 11 | +0.019 fJ | 6.336 fJ | 0.04 | pass |
| SLEEP when !A rise_power | 11 | +0.000 fJ | -3.784 fJ | 0.00 | pass |
| SLEEP when !A fall_power | 11 | -0.000 fJ | 3.831 fJ | 0.00 | pass |
| leakage when !A&!SLEEP | 1 | -0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when !A&SLEEP | 1 | -0.000 pW | 9.926 pW | 0.00 | pass |
| leakage when A&!SLEEP | 1 | +0.000 pW | 9.366 pW | 0.00 | pass |
| leakage when A&SLEEP | 1 | +0.000 pW | 9.606 pW | 0.00 | pass |
