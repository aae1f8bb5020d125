# Verification against direct ngspice runs

Each table of the written Liberty file, read back and interpolated as OpenSTA does, against direct runs at one point inside every rectangle of its grid (0.3 of each interval in log space). A first run finds the point's window at half the characterisation's step count, and a second covers the input edge and the output edge with a time step four times finer than characterisation, and twice as fine across an output edge short enough to set the step. Leakage is compared with an operating-point deck of its own. The ratio is the worst error over the bound, which is 5% or 2 ps for delay and slew, 5% or 0.5 fJ for energy and 5% or 0.1 pW for leakage. A table whose simulated values all lie within the floor would pass a table of zeros, so it is marked as below the floor.

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80_lowlv1v20

Run: egris verify tt_025C_1v80_lowlv1v20 at 99a96ff, 2026-12-20 19:57 UTC.

| table | points | worst error | simulated there | ratio | result |
| --- | --- | --- | --- | --- | --- |
| A->X cell_rise | 36 | -0.939 ps | 253.220 ps | 0.07 | pass |
| A->X cell_fall | 36 | -10.306 ps | 835.741 ps | 0.25 | pass |
| A->X rise_transition | 36 | +0.396 ps | 62.760 ps | 0.13 | pass |
| A->X fall_transition | 36 | -0.316 ps | 29.819 ps | 0.16 | pass |
| A->X rise_power | 36 | +0.721 fJ | 71.884 fJ | 0.20 | pass |
| A->X fall_power | 36 | +0.464 fJ | 62.173 fJ | 0.15 | pass |
| leakage when !A | 1 | +0.000 pW | 14.553 pW | 0.00 | pass |
| leakage when A | 1 | -0.000 pW | 6.359 pW | 0.00 | pass |
