# Verification against direct ngspice runs

Each table of the written Liberty file, read back and interpolated as OpenSTA does, against direct runs at one point inside every rectangle of its grid (0.3 of each interval in log space). A first run finds the point's window at half the characterisation's step count, and a second covers the input edge and the output edge with a time step four times finer than characterisation, and twice as fine across an output edge short enough to set the step. Leakage is compared with an operating-point deck of its own. The ratio is the worst error over the bound, which is 5% or 2 ps for delay and slew, 5% or 0.5 fJ for energy and 5% or 0.1 pW for leakage. A table whose simulated values all lie within the floor would pass a table of zeros, so it is marked as below the floor.

Each table's ratio is set beside the ratio of the same table in .ci/run on a clean clone of 8566450 (2026-12-21), in ngspice's default mode, read from /work/before/build. A table that the earlier run did not compare reads none.

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80_lowlv1v20

Run: egris verify tt_025C_1v80_lowlv1v20 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify tt_025C_1v80_lowlv1v20 at 8566450, 2026-12-21 04:50 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -0.939 ps | 253.220 ps | 0.07 | pass | 0.07 | +0.00 |
| A->X cell_fall | 36 | -10.306 ps | 835.741 ps | 0.25 | pass | 0.25 | +0.00 |
| A->X rise_transition | 36 | +0.396 ps | 62.760 ps | 0.13 | pass | 0.13 | +0.00 |
| A->X fall_transition | 36 | -0.316 ps | 29.819 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X rise_power | 36 | +0.721 fJ | 71.884 fJ | 0.20 | pass | 0.20 | +0.00 |
| A->X fall_power | 36 | +0.464 fJ | 62.173 fJ | 0.15 | pass | 0.15 | +0.00 |
| leakage when !A | 1 | +0.000 pW | 14.553 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | -0.000 pW | 6.359 pW | 0.00 | pass | 0.00 | -0.00 |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80_lowlv1v40

Run: egris verify tt_025C_1v80_lowlv1v40 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify tt_025C_1v80_lowlv1v40 at 8566450, 2026-12-21 04:50 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 42 | -1.908 ps | 232.894 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X cell_fall | 42 | -5.643 ps | 434.740 ps | 0.26 | pass | 0.26 | +0.00 |
| A->X rise_transition | 42 | +0.407 ps | 62.770 ps | 0.13 | pass | 0.13 | +0.00 |
| A->X fall_transition | 42 | -0.317 ps | 29.785 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X rise_power | 42 | -0.515 fJ | 53.035 fJ | 0.19 | pass | 0.19 | +0.00 |
| A->X fall_power | 42 | +0.292 fJ | 55.582 fJ | 0.11 | pass | 0.11 | +0.00 |
| leakage when !A | 1 | +0.000 pW | 14.560 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | +0.000 pW | 6.449 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80_lowlv1v60

Run: egris verify tt_025C_1v80_lowlv1v60 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify tt_025C_1v80_lowlv1v60 at 8566450, 2026-12-21 04:50 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -2.502 ps | 267.464 ps | 0.19 | pass | 0.19 | +0.00 |
| A->X cell_fall | 36 | -8.001 ps | 486.601 ps | 0.33 | pass | 0.33 | +0.00 |
| A->X rise_transition | 36 | +0.383 ps | 62.752 ps | 0.12 | pass | 0.12 | +0.00 |
| A->X fall_transition | 36 | -0.316 ps | 29.769 ps | 0.16 | pass | 0.16 | +0.00 |
| A->X rise_power | 36 | +0.802 fJ | 67.559 fJ | 0.24 | pass | 0.24 | +0.00 |
| A->X fall_power | 36 | -0.294 fJ | 63.802 fJ | 0.09 | pass | 0.09 | +0.00 |
| leakage when !A | 1 | +0.000 pW | 14.568 pW | 0.00 | pass | 0.00 | +0.00 |
| leakage when A | 1 | +0.000 pW | 6.948 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ss_100C_1v60_lowlv1v20

Run: egris verify ss_100C_1v60_lowlv1v20 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ss_100C_1v60_lowlv1v20 at 8566450, 2026-12-21 04:50 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 42 | -3.864 ps | 425.572 ps | 0.18 | pass | 0.18 | -0.00 |
| A->X cell_fall | 42 | -16.973 ps | 848.213 ps | 0.40 | pass | 0.40 | +0.00 |
| A->X rise_transition | 42 | +0.737 ps | 123.580 ps | 0.12 | pass | 0.12 | +0.00 |
| A->X fall_transition | 42 | -0.506 ps | 46.902 ps | 0.22 | pass | 0.22 | +0.00 |
| A->X rise_power | 42 | +0.854 fJ | 50.131 fJ | 0.34 | pass | 0.34 | +0.00 |
| A->X fall_power | 42 | +0.428 fJ | 47.966 fJ | 0.18 | pass | 0.18 | -0.00 |
| leakage when !A | 1 | +0.000 pW | 37.842 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A | 1 | -0.000 pW | 30.035 pW | 0.00 | pass | 0.00 | +0.00 |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ff_n40C_1v95_lowlv1v20

Run: egris verify ff_n40C_1v95_lowlv1v20 at 4d0662d, 2026-12-21 06:46 UTC.
Before: egris verify ff_n40C_1v95_lowlv1v20 at 8566450, 2026-12-21 04:50 UTC.

| table | points | worst error | simulated there | ratio | result | ratio before | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -0.882 ps | 209.849 ps | 0.08 | pass | 0.08 | +0.00 |
| A->X cell_fall | 36 | -8.696 ps | 811.361 ps | 0.21 | pass | 0.21 | +0.00 |
| A->X rise_transition | 36 | +0.257 ps | 24.720 ps | 0.13 | pass | 0.13 | -0.00 |
| A->X fall_transition | 36 | -0.399 ps | 25.027 ps | 0.20 | pass | 0.20 | -0.00 |
| A->X rise_power | 36 | -0.322 fJ | 58.916 fJ | 0.11 | pass | 0.11 | -0.00 |
| A->X fall_power | 36 | +0.554 fJ | 71.165 fJ | 0.16 | pass | 0.16 | -0.01 |
| leakage when !A | 1 | +0.000 pW | 46.443 pW | 0.00 | pass | 0.00 | -0.00 |
| leakage when A | 1 | +0.000 pW | 17.081 pW | 0.00 | pass | 0.00 | +0.00 |
