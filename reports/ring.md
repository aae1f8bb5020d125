# Ring solve against direct delays

Each gate is solved from the ring periods of its own configurations. The inverting ring uses the four-vector solution (T1 - T2 + T3 - T4) / 4 with helpers j = i - 1 and k = i - 2 around the ring, and a non-inverting ring the two-vector solution (T1 - T2) / 2 with every stage selected in T1. The solved delay holds the residual of Mux1, its A0-to-X delay less its A1-to-X delay, which is measured from Mux1's own crossings in the configurations of that solution. The corrected delay, the solved delay less the residual, is held against the direct delay, the mean of the cell's input-to-output rise and fall delays with every stage selected, within 5% of the direct delay or 2 ps, whichever is larger. The spread is the range of a gate's solutions over the six helper pairs of the other four stages, or over every base run that selects the gate and whose partner was run. The least-squares delay fits T/2 = K + the sum of the selected delays over every configuration run, and holds the residual as the solved delay does.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at c8bd48f, 2026-12-21 08:18 UTC, 16 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95.json. Its session simulated 185 ns in 438 CPU seconds, 2.37 s a simulated ns and 27.4 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 17.24 | -7.85 | 25.09 | 25.02 | +0.07 | 2.00 | 0.03 | 0.01 (6 solutions, 17.23 to 17.24) | 17.25 | pass |
| 2 | 20.13 | -0.59 | 20.72 | 20.74 | -0.02 | 2.00 | 0.01 | 0.01 (6 solutions, 20.13 to 20.14) | 20.16 | pass |
| 3 | 20.14 | -0.59 | 20.74 | 20.74 | -0.01 | 2.00 | 0.00 | 0.01 (6 solutions, 20.14 to 20.15) | 20.16 | pass |
| 4 | 20.14 | -0.62 | 20.76 | 20.73 | +0.04 | 2.00 | 0.02 | 0.01 (6 solutions, 20.13 to 20.14) | 20.17 | pass |
| 5 | 20.13 | -0.59 | 20.73 | 20.74 | -0.01 | 2.00 | 0.00 | 0.02 (6 solutions, 20.13 to 20.14) | 20.16 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at c8bd48f, 2026-12-21 08:18 UTC, 16 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_100C_1v60.json. Its session simulated 391 ns in 731 CPU seconds, 1.87 s a simulated ns and 45.7 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 42.45 | -20.82 | 63.27 | 63.27 | +0.00 | 3.16 | 0.00 | 0.09 (6 solutions, 42.37 to 42.45) | 42.46 | pass |
| 2 | 44.49 | -2.52 | 47.00 | 46.96 | +0.05 | 2.35 | 0.02 | 0.09 (6 solutions, 44.40 to 44.49) | 44.50 | pass |
| 3 | 44.40 | -2.58 | 46.98 | 47.01 | -0.03 | 2.35 | 0.01 | 0.17 (6 solutions, 44.40 to 44.57) | 44.49 | pass |
| 4 | 44.57 | -2.52 | 47.09 | 46.96 | +0.13 | 2.35 | 0.06 | 0.09 (6 solutions, 44.48 to 44.57) | 44.49 | pass |
| 5 | 44.40 | -2.58 | 46.98 | 47.00 | -0.02 | 2.35 | 0.01 | 0.09 (6 solutions, 44.40 to 44.49) | 44.41 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at c8bd48f, 2026-12-21 08:18 UTC, 16 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80.json. Its session simulated 240 ns in 521 CPU seconds, 2.17 s a simulated ns and 32.5 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 24.83 | -12.97 | 37.80 | 37.80 | -0.00 | 2.00 | 0.00 | 0.01 (6 solutions, 24.82 to 24.83) | 24.83 | pass |
| 2 | 27.51 | -1.65 | 29.16 | 29.13 | +0.03 | 2.00 | 0.01 | 0.01 (6 solutions, 27.50 to 27.51) | 27.50 | pass |
| 3 | 27.49 | -1.61 | 29.11 | 29.12 | -0.01 | 2.00 | 0.00 | 0.01 (6 solutions, 27.49 to 27.50) | 27.48 | pass |
| 4 | 27.51 | -1.62 | 29.12 | 29.10 | +0.02 | 2.00 | 0.01 | 0.01 (6 solutions, 27.50 to 27.51) | 27.50 | pass |
| 5 | 27.51 | -1.66 | 29.16 | 29.11 | +0.05 | 2.00 | 0.03 | 0.01 (6 solutions, 27.50 to 27.51) | 27.51 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso0n_1/ff_n40C_1v95.json. Its session simulated 395 ns in 909 CPU seconds, 2.30 s a simulated ns and 28.4 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 59.38 | -14.99 | 74.38 | 74.40 | -0.02 | 3.72 | 0.01 | 0.21 (16 solutions, 59.32 to 59.53) | 59.38 | pass |
| 2 | 61.09 | -7.23 | 68.32 | 68.25 | +0.08 | 3.41 | 0.02 | 0.30 (16 solutions, 61.04 to 61.35) | 61.17 | pass |
| 3 | 61.10 | -7.20 | 68.30 | 68.25 | +0.05 | 3.41 | 0.02 | 0.32 (16 solutions, 61.05 to 61.36) | 61.16 | pass |
| 4 | 61.10 | -7.24 | 68.34 | 68.25 | +0.09 | 3.41 | 0.03 | 0.31 (16 solutions, 61.03 to 61.34) | 61.18 | pass |
| 5 | 61.10 | -7.25 | 68.35 | 68.28 | +0.08 | 3.41 | 0.02 | 0.28 (16 solutions, 61.03 to 61.31) | 61.18 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso0n_1/ss_100C_1v60.json. Its session simulated 831 ns in 1717 CPU seconds, 2.07 s a simulated ns and 53.7 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 137.56 | -32.90 | 170.46 | 170.52 | -0.06 | 8.53 | 0.01 | 0.02 (16 solutions, 137.54 to 137.56) | 137.55 | pass |
| 2 | 138.61 | -12.85 | 151.46 | 151.33 | +0.13 | 7.57 | 0.02 | 0.04 (16 solutions, 138.58 to 138.61) | 138.59 | pass |
| 3 | 138.61 | -12.92 | 151.53 | 151.35 | +0.18 | 7.57 | 0.02 | 0.04 (16 solutions, 138.58 to 138.61) | 138.59 | pass |
| 4 | 138.61 | -12.90 | 151.51 | 151.35 | +0.16 | 7.57 | 0.02 | 0.04 (16 solutions, 138.58 to 138.61) | 138.59 | pass |
| 5 | 138.61 | -12.95 | 151.56 | 151.38 | +0.18 | 7.57 | 0.02 | 0.04 (16 solutions, 138.58 to 138.61) | 138.59 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80.json. Its session simulated 522 ns in 1077 CPU seconds, 2.06 s a simulated ns and 33.6 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 83.20 | -20.84 | 104.04 | 104.05 | -0.01 | 5.20 | 0.00 | 0.01 (16 solutions, 83.20 to 83.21) | 83.20 | pass |
| 2 | 84.94 | -8.84 | 93.78 | 93.69 | +0.09 | 4.68 | 0.02 | 0.02 (16 solutions, 84.92 to 84.94) | 84.93 | pass |
| 3 | 84.94 | -8.82 | 93.76 | 93.69 | +0.07 | 4.68 | 0.01 | 0.03 (16 solutions, 84.92 to 84.95) | 84.93 | pass |
| 4 | 84.94 | -8.82 | 93.75 | 93.72 | +0.03 | 4.69 | 0.01 | 0.01 (16 solutions, 84.92 to 84.94) | 84.93 | pass |
| 5 | 84.94 | -8.84 | 93.78 | 93.69 | +0.09 | 4.68 | 0.02 | 0.02 (16 solutions, 84.92 to 84.95) | 84.93 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95.json. Its session simulated 412 ns in 948 CPU seconds, 2.30 s a simulated ns and 29.6 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 74.95 | -14.81 | 89.76 | 89.64 | +0.12 | 4.48 | 0.03 | 0.25 (16 solutions, 74.87 to 75.12) | 74.96 | pass |
| 2 | 77.46 | -7.16 | 84.63 | 84.52 | +0.11 | 4.23 | 0.03 | 0.37 (16 solutions, 77.43 to 77.79) | 77.55 | pass |
| 3 | 77.54 | -7.16 | 84.70 | 84.52 | +0.19 | 4.23 | 0.04 | 0.28 (16 solutions, 77.39 to 77.66) | 77.53 | pass |
| 4 | 77.53 | -7.12 | 84.65 | 84.50 | +0.15 | 4.22 | 0.04 | 0.37 (16 solutions, 77.40 to 77.76) | 77.54 | pass |
| 5 | 77.53 | -7.17 | 84.70 | 84.51 | +0.20 | 4.23 | 0.05 | 0.30 (16 solutions, 77.43 to 77.74) | 77.54 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60.json. Its session simulated 922 ns in 1885 CPU seconds, 2.04 s a simulated ns and 58.9 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 179.93 | -31.45 | 211.38 | 211.42 | -0.03 | 10.57 | 0.00 | 0.02 (16 solutions, 179.92 to 179.93) | 179.93 | pass |
| 2 | 183.14 | -12.03 | 195.18 | 195.03 | +0.14 | 9.75 | 0.01 | 0.02 (16 solutions, 183.12 to 183.14) | 183.14 | pass |
| 3 | 183.14 | -11.97 | 195.11 | 195.00 | +0.11 | 9.75 | 0.01 | 0.02 (16 solutions, 183.12 to 183.14) | 183.14 | pass |
| 4 | 183.14 | -11.98 | 195.13 | 195.00 | +0.13 | 9.75 | 0.01 | 0.02 (16 solutions, 183.12 to 183.14) | 183.13 | pass |
| 5 | 183.14 | -11.90 | 195.04 | 194.95 | +0.09 | 9.75 | 0.01 | 0.03 (16 solutions, 183.11 to 183.14) | 183.13 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80.json. Its session simulated 549 ns in 1137 CPU seconds, 2.07 s a simulated ns and 35.5 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 106.96 | -20.50 | 127.46 | 127.25 | +0.21 | 6.36 | 0.03 | 0.03 (16 solutions, 106.94 to 106.97) | 106.96 | pass |
| 2 | 109.86 | -8.79 | 118.65 | 118.40 | +0.25 | 5.92 | 0.04 | 0.03 (16 solutions, 109.84 to 109.87) | 109.85 | pass |
| 3 | 109.86 | -8.76 | 118.62 | 118.40 | +0.22 | 5.92 | 0.04 | 0.03 (16 solutions, 109.84 to 109.87) | 109.85 | pass |
| 4 | 109.86 | -8.77 | 118.64 | 118.35 | +0.29 | 5.92 | 0.05 | 0.03 (16 solutions, 109.84 to 109.87) | 109.85 | pass |
| 5 | 109.86 | -8.79 | 118.65 | 118.40 | +0.25 | 5.92 | 0.04 | 0.03 (16 solutions, 109.84 to 109.87) | 109.85 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_1/ff_n40C_1v95.json. Its session simulated 412 ns in 905 CPU seconds, 2.20 s a simulated ns and 28.3 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 77.31 | -8.15 | 85.46 | 85.29 | +0.17 | 4.26 | 0.04 | 0.07 (16 solutions, 77.30 to 77.37) | 77.33 | pass |
| 2 | 79.87 | -0.38 | 80.25 | 80.07 | +0.17 | 4.00 | 0.04 | 0.09 (16 solutions, 79.82 to 79.90) | 79.86 | pass |
| 3 | 79.86 | -0.37 | 80.23 | 79.99 | +0.23 | 4.00 | 0.06 | 0.08 (16 solutions, 79.83 to 79.91) | 79.86 | pass |
| 4 | 79.87 | -0.41 | 80.28 | 80.04 | +0.25 | 4.00 | 0.06 | 0.08 (16 solutions, 79.81 to 79.89) | 79.86 | pass |
| 5 | 79.90 | -0.37 | 80.27 | 80.01 | +0.26 | 4.00 | 0.06 | 0.07 (16 solutions, 79.83 to 79.90) | 79.86 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_1/ss_100C_1v60.json. Its session simulated 861 ns in 1677 CPU seconds, 1.95 s a simulated ns and 52.4 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 171.57 | -14.50 | 186.06 | 185.45 | +0.62 | 9.27 | 0.07 | 0.03 (16 solutions, 171.54 to 171.57) | 171.55 | pass |
| 2 | 173.35 | +5.58 | 167.77 | 166.95 | +0.82 | 8.35 | 0.10 | 0.04 (16 solutions, 173.31 to 173.35) | 173.33 | pass |
| 3 | 173.35 | +5.60 | 167.75 | 166.95 | +0.80 | 8.35 | 0.10 | 0.05 (16 solutions, 173.30 to 173.35) | 173.32 | pass |
| 4 | 173.35 | +5.62 | 167.73 | 166.95 | +0.78 | 8.35 | 0.09 | 0.05 (16 solutions, 173.30 to 173.35) | 173.32 | pass |
| 5 | 173.35 | +5.65 | 167.69 | 166.95 | +0.74 | 8.35 | 0.09 | 0.05 (16 solutions, 173.30 to 173.35) | 173.32 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_1/tt_025C_1v80.json. Its session simulated 545 ns in 1091 CPU seconds, 2.00 s a simulated ns and 34.1 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 107.24 | -9.90 | 117.14 | 116.81 | +0.33 | 5.84 | 0.06 | 0.07 (16 solutions, 107.21 to 107.28) | 107.24 | pass |
| 2 | 109.67 | +2.11 | 107.56 | 107.15 | +0.40 | 5.36 | 0.08 | 0.09 (16 solutions, 109.64 to 109.72) | 109.67 | pass |
| 3 | 109.67 | +2.10 | 107.57 | 107.14 | +0.42 | 5.36 | 0.08 | 0.08 (16 solutions, 109.63 to 109.71) | 109.67 | pass |
| 4 | 109.67 | +2.06 | 107.61 | 107.16 | +0.45 | 5.36 | 0.08 | 0.10 (16 solutions, 109.62 to 109.72) | 109.66 | pass |
| 5 | 109.67 | +2.10 | 107.57 | 107.15 | +0.42 | 5.36 | 0.08 | 0.10 (16 solutions, 109.62 to 109.71) | 109.66 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_8/ff_n40C_1v95.json. Its session simulated 428 ns in 1650 CPU seconds, 3.85 s a simulated ns and 51.6 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 68.52 | -26.12 | 94.64 | 94.71 | -0.07 | 4.74 | 0.01 | 0.14 (16 solutions, 68.40 to 68.55) | 68.47 | pass |
| 2 | 69.84 | -13.95 | 83.78 | 83.71 | +0.07 | 4.19 | 0.02 | 0.19 (16 solutions, 69.64 to 69.84) | 69.75 | pass |
| 3 | 69.81 | -13.91 | 83.71 | 83.66 | +0.06 | 4.18 | 0.01 | 0.18 (16 solutions, 69.63 to 69.81) | 69.73 | pass |
| 4 | 69.76 | -13.96 | 83.71 | 83.66 | +0.05 | 4.18 | 0.01 | 0.19 (16 solutions, 69.62 to 69.81) | 69.73 | pass |
| 5 | 69.80 | -13.89 | 83.69 | 83.61 | +0.08 | 4.18 | 0.02 | 0.21 (16 solutions, 69.60 to 69.81) | 69.72 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_100C_1v60.json. Its session simulated 875 ns in 3152 CPU seconds, 3.60 s a simulated ns and 98.5 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 136.26 | -59.38 | 195.64 | 196.00 | -0.36 | 9.80 | 0.04 | 0.14 (16 solutions, 136.12 to 136.26) | 136.20 | pass |
| 2 | 136.78 | -26.27 | 163.05 | 163.10 | -0.05 | 8.15 | 0.01 | 0.15 (16 solutions, 136.63 to 136.78) | 136.71 | pass |
| 3 | 136.77 | -26.32 | 163.09 | 163.05 | +0.04 | 8.15 | 0.00 | 0.16 (16 solutions, 136.61 to 136.77) | 136.70 | pass |
| 4 | 136.75 | -26.38 | 163.14 | 163.07 | +0.07 | 8.15 | 0.01 | 0.16 (16 solutions, 136.59 to 136.75) | 136.68 | pass |
| 5 | 136.73 | -26.37 | 163.10 | 163.05 | +0.05 | 8.15 | 0.01 | 0.17 (16 solutions, 136.56 to 136.73) | 136.66 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80.json. Its session simulated 560 ns in 2054 CPU seconds, 3.67 s a simulated ns and 64.2 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 89.79 | -37.23 | 127.01 | 127.24 | -0.23 | 6.36 | 0.04 | 0.08 (16 solutions, 89.71 to 89.79) | 89.76 | pass |
| 2 | 90.70 | -17.75 | 108.45 | 108.47 | -0.01 | 5.42 | 0.00 | 0.10 (16 solutions, 90.60 to 90.70) | 90.66 | pass |
| 3 | 90.69 | -17.76 | 108.45 | 108.45 | -0.00 | 5.42 | 0.00 | 0.11 (16 solutions, 90.59 to 90.69) | 90.65 | pass |
| 4 | 90.67 | -17.74 | 108.42 | 108.44 | -0.02 | 5.42 | 0.00 | 0.09 (16 solutions, 90.58 to 90.67) | 90.64 | pass |
| 5 | 90.67 | -17.75 | 108.41 | 108.45 | -0.04 | 5.42 | 0.01 | 0.10 (16 solutions, 90.57 to 90.67) | 90.63 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ff_n40C_1v95.json. Its session simulated 477 ns in 1269 CPU seconds, 2.66 s a simulated ns and 39.7 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 104.50 | -35.41 | 139.91 | 139.98 | -0.07 | 7.00 | 0.01 | 0.05 (16 solutions, 104.50 to 104.56) | 104.53 | pass |
| 2 | 108.50 | -20.61 | 129.11 | 129.09 | +0.02 | 6.45 | 0.00 | 0.07 (16 solutions, 108.48 to 108.55) | 108.51 | pass |
| 3 | 108.50 | -20.58 | 129.08 | 129.08 | +0.00 | 6.45 | 0.00 | 0.07 (16 solutions, 108.48 to 108.55) | 108.51 | pass |
| 4 | 108.50 | -20.60 | 129.10 | 129.07 | +0.02 | 6.45 | 0.00 | 0.07 (16 solutions, 108.47 to 108.53) | 108.50 | pass |
| 5 | 108.50 | -20.59 | 129.09 | 129.10 | -0.01 | 6.45 | 0.00 | 0.06 (16 solutions, 108.47 to 108.53) | 108.50 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ss_100C_1v60.json. Its session simulated 1018 ns in 2332 CPU seconds, 2.29 s a simulated ns and 72.9 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 211.80 | -79.00 | 290.80 | 290.70 | +0.10 | 14.54 | 0.01 | 0.01 (16 solutions, 211.80 to 211.81) | 211.81 | pass |
| 2 | 219.25 | -38.95 | 258.20 | 257.92 | +0.28 | 12.90 | 0.02 | 0.01 (16 solutions, 219.25 to 219.26) | 219.26 | pass |
| 3 | 219.25 | -39.00 | 258.25 | 257.93 | +0.32 | 12.90 | 0.02 | 0.01 (16 solutions, 219.25 to 219.26) | 219.26 | pass |
| 4 | 219.25 | -38.95 | 258.20 | 257.92 | +0.28 | 12.90 | 0.02 | 0.01 (16 solutions, 219.25 to 219.26) | 219.26 | pass |
| 5 | 219.25 | -39.00 | 258.25 | 257.93 | +0.31 | 12.90 | 0.02 | 0.01 (16 solutions, 219.24 to 219.25) | 219.25 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at c8bd48f, 2026-12-21 08:18 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_025C_1v80.json. Its session simulated 655 ns in 1517 CPU seconds, 2.32 s a simulated ns and 47.4 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 139.30 | -50.27 | 189.56 | 189.55 | +0.01 | 9.48 | 0.00 | 0.03 (16 solutions, 139.29 to 139.32) | 139.30 | pass |
| 2 | 144.61 | -26.30 | 170.92 | 170.80 | +0.12 | 8.54 | 0.01 | 0.03 (16 solutions, 144.61 to 144.63) | 144.62 | pass |
| 3 | 144.61 | -26.27 | 170.88 | 170.80 | +0.08 | 8.54 | 0.01 | 0.03 (16 solutions, 144.61 to 144.64) | 144.62 | pass |
| 4 | 144.61 | -26.27 | 170.88 | 170.82 | +0.06 | 8.54 | 0.01 | 0.03 (16 solutions, 144.61 to 144.63) | 144.62 | pass |
| 5 | 144.61 | -26.27 | 170.88 | 170.82 | +0.07 | 8.54 | 0.01 | 0.03 (16 solutions, 144.61 to 144.63) | 144.62 | pass |

Over the 90 gates the spreads lie between 0.01 and 0.37 ps, and 90 of them are within the 0.64 ps to which the paper's 22 gates, each solved with 6 configurations, agreed (Within-Die Gate Delay Variability Measurement using Re-configurable Ring Oscillator, section III).

## Maximum time step

The candidate trap4ps runs at a 4 ps maximum step with method=trap, and the reference at 1 ps with method=gear. Each gate's solved, corrected and direct delay at the candidate must lie within 0.2 ps or 0.2% of its reference figure, whichever is larger. Both hold only the configurations that those figures read: every stage selected and the ten two-stage bypasses for the inverting ring, every stage selected and each stage bypassed alone for the others, 123 in all. The runs are egris probe-ring-step 1ps ff_n40C_1v95 at f66f2be, 2026-12-21 06:07 UTC; egris probe-ring-step 1ps ss_100C_1v60 at f66f2be, 2026-12-21 06:07 UTC; egris probe-ring-step 1ps tt_025C_1v80 at f66f2be, 2026-12-21 06:07 UTC; egris probe-ring-step trap4ps ff_n40C_1v95 at fa93cce, 2026-12-21 07:55 UTC; egris probe-ring-step trap4ps ss_100C_1v60 at fa93cce, 2026-12-21 07:30 UTC; egris probe-ring-step trap4ps ss_100C_1v60 at fa93cce, 2026-12-21 07:55 UTC; egris probe-ring-step trap4ps tt_025C_1v80 at fa93cce, 2026-12-21 07:30 UTC. Their sessions took 5329 CPU seconds at the candidate and 18339 at the reference. scripts/probe_ring_step.py wrote this section.

| corner | worst gate and figure | error (ps) | limit (ps) | share of the limit | figures over the limit |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | lpflow_isobufsrc_1 stage 4 corrected | +0.087 | 0.215 | 0.40 | 0 |
| ss_100C_1v60 | lpflow_inputiso0n_1 stage 5 corrected | +0.127 | 0.303 | 0.42 | 0 |
| ff_n40C_1v95 | lpflow_clkinvkapwr_2 stage 1 solved | +0.147 | 0.200 | 0.74 | 0 |

| cell | corner | stage | solved at 1 ps (ps) | error / limit (ps) | corrected at 1 ps (ps) | error / limit (ps) | direct at 1 ps (ps) | error / limit (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 1 | 24.79 | +0.035 / 0.200 | 37.78 | +0.023 / 0.200 | 37.83 | -0.025 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 2 | 27.46 | +0.045 / 0.200 | 29.11 | +0.048 / 0.200 | 29.08 | +0.057 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 3 | 27.45 | +0.038 / 0.200 | 29.12 | -0.013 / 0.200 | 29.08 | +0.033 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 4 | 27.46 | +0.045 / 0.200 | 29.11 | +0.016 / 0.200 | 29.09 | +0.010 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 5 | 27.46 | +0.053 / 0.200 | 29.12 | +0.046 / 0.200 | 29.08 | +0.027 / 0.200 | pass |
| lpflow_isobufsrc_1 | tt_025C_1v80 | 1 | 107.24 | +0.000 / 0.214 | 117.10 | +0.037 / 0.234 | 116.77 | +0.038 / 0.234 | pass |
| lpflow_isobufsrc_1 | tt_025C_1v80 | 2 | 109.65 | +0.015 / 0.219 | 107.55 | +0.010 / 0.215 | 107.12 | +0.035 / 0.214 | pass |
| lpflow_isobufsrc_1 | tt_025C_1v80 | 3 | 109.65 | +0.015 / 0.219 | 107.55 | +0.018 / 0.215 | 107.14 | +0.003 / 0.214 | pass |
| lpflow_isobufsrc_1 | tt_025C_1v80 | 4 | 109.65 | +0.015 / 0.219 | 107.52 | +0.087 / 0.215 | 107.14 | +0.018 / 0.214 | pass |
| lpflow_isobufsrc_1 | tt_025C_1v80 | 5 | 109.66 | +0.010 / 0.219 | 107.55 | +0.018 / 0.215 | 107.13 | +0.017 / 0.214 | pass |
| lpflow_isobufsrc_8 | tt_025C_1v80 | 1 | 89.77 | +0.015 / 0.200 | 127.04 | -0.027 / 0.254 | 127.25 | -0.005 / 0.254 | pass |
| lpflow_isobufsrc_8 | tt_025C_1v80 | 2 | 90.69 | +0.015 / 0.200 | 108.46 | -0.012 / 0.217 | 108.46 | +0.008 / 0.217 | pass |
| lpflow_isobufsrc_8 | tt_025C_1v80 | 3 | 90.67 | +0.015 / 0.200 | 108.46 | -0.013 / 0.217 | 108.45 | -0.008 / 0.217 | pass |
| lpflow_isobufsrc_8 | tt_025C_1v80 | 4 | 90.67 | +0.010 / 0.200 | 108.43 | -0.007 / 0.217 | 108.43 | +0.010 / 0.217 | pass |
| lpflow_isobufsrc_8 | tt_025C_1v80 | 5 | 90.65 | +0.015 / 0.200 | 108.40 | +0.007 / 0.217 | 108.42 | +0.033 / 0.217 | pass |
| lpflow_inputiso1p_1 | tt_025C_1v80 | 1 | 106.96 | +0.000 / 0.214 | 127.42 | +0.037 / 0.255 | 127.25 | -0.008 / 0.255 | pass |
| lpflow_inputiso1p_1 | tt_025C_1v80 | 2 | 109.85 | +0.010 / 0.220 | 118.64 | +0.008 / 0.237 | 118.36 | +0.040 / 0.237 | pass |
| lpflow_inputiso1p_1 | tt_025C_1v80 | 3 | 109.85 | +0.010 / 0.220 | 118.59 | +0.027 / 0.237 | 118.36 | +0.038 / 0.237 | pass |
| lpflow_inputiso1p_1 | tt_025C_1v80 | 4 | 109.85 | +0.015 / 0.220 | 118.61 | +0.022 / 0.237 | 118.35 | -0.000 / 0.237 | pass |
| lpflow_inputiso1p_1 | tt_025C_1v80 | 5 | 109.85 | +0.010 / 0.220 | 118.62 | +0.032 / 0.237 | 118.38 | +0.017 / 0.237 | pass |
| lpflow_inputiso0n_1 | tt_025C_1v80 | 1 | 83.19 | +0.005 / 0.200 | 104.05 | -0.008 / 0.208 | 104.04 | +0.012 / 0.208 | pass |
| lpflow_inputiso0n_1 | tt_025C_1v80 | 2 | 84.92 | +0.015 / 0.200 | 93.74 | +0.047 / 0.200 | 93.65 | +0.037 / 0.200 | pass |
| lpflow_inputiso0n_1 | tt_025C_1v80 | 3 | 84.92 | +0.015 / 0.200 | 93.76 | +0.002 / 0.200 | 93.67 | +0.023 / 0.200 | pass |
| lpflow_inputiso0n_1 | tt_025C_1v80 | 4 | 84.92 | +0.010 / 0.200 | 93.71 | +0.045 / 0.200 | 93.65 | +0.072 / 0.200 | pass |
| lpflow_inputiso0n_1 | tt_025C_1v80 | 5 | 84.92 | +0.015 / 0.200 | 93.75 | +0.035 / 0.200 | 93.65 | +0.037 / 0.200 | pass |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 1 | 139.23 | +0.065 / 0.278 | 189.48 | +0.083 / 0.379 | 189.47 | +0.083 / 0.379 | pass |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 2 | 144.55 | +0.070 / 0.289 | 170.83 | +0.087 / 0.342 | 170.75 | +0.050 / 0.342 | pass |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 3 | 144.55 | +0.065 / 0.289 | 170.85 | +0.032 / 0.342 | 170.75 | +0.050 / 0.341 | pass |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 4 | 144.55 | +0.065 / 0.289 | 170.83 | +0.048 / 0.342 | 170.75 | +0.067 / 0.341 | pass |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 5 | 144.55 | +0.070 / 0.289 | 170.84 | +0.037 / 0.342 | 170.77 | +0.050 / 0.342 | pass |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | 1 | 42.43 | +0.017 / 0.200 | 63.26 | +0.016 / 0.200 | 63.24 | +0.032 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | 2 | 44.46 | +0.027 / 0.200 | 47.00 | +0.001 / 0.200 | 46.94 | +0.022 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | 3 | 44.38 | +0.022 / 0.200 | 46.98 | +0.002 / 0.200 | 46.96 | +0.048 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | 4 | 44.54 | +0.025 / 0.200 | 47.05 | +0.042 / 0.200 | 46.96 | +0.003 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | 5 | 44.38 | +0.022 / 0.200 | 46.99 | -0.003 / 0.200 | 46.97 | +0.033 / 0.200 | pass |
| lpflow_isobufsrc_1 | ss_100C_1v60 | 1 | 171.55 | +0.010 / 0.343 | 186.09 | -0.023 / 0.372 | 185.45 | -0.000 / 0.371 | pass |
| lpflow_isobufsrc_1 | ss_100C_1v60 | 2 | 173.34 | +0.015 / 0.347 | 167.72 | +0.048 / 0.335 | 166.95 | -0.000 / 0.334 | pass |
| lpflow_isobufsrc_1 | ss_100C_1v60 | 3 | 173.33 | +0.020 / 0.347 | 167.73 | +0.020 / 0.335 | 166.95 | -0.000 / 0.334 | pass |
| lpflow_isobufsrc_1 | ss_100C_1v60 | 4 | 173.33 | +0.015 / 0.347 | 167.70 | +0.032 / 0.335 | 166.95 | -0.000 / 0.334 | pass |
| lpflow_isobufsrc_1 | ss_100C_1v60 | 5 | 173.34 | +0.010 / 0.347 | 167.70 | -0.007 / 0.335 | 166.92 | +0.033 / 0.334 | pass |
| lpflow_isobufsrc_8 | ss_100C_1v60 | 1 | 136.26 | +0.005 / 0.273 | 195.67 | -0.028 / 0.391 | 196.02 | -0.017 / 0.392 | pass |
| lpflow_isobufsrc_8 | ss_100C_1v60 | 2 | 136.78 | +0.010 / 0.274 | 163.09 | -0.040 / 0.326 | 163.08 | +0.017 / 0.326 | pass |
| lpflow_isobufsrc_8 | ss_100C_1v60 | 3 | 136.76 | +0.015 / 0.274 | 163.07 | +0.015 / 0.326 | 163.05 | -0.000 / 0.326 | pass |
| lpflow_isobufsrc_8 | ss_100C_1v60 | 4 | 136.74 | +0.015 / 0.273 | 163.04 | +0.098 / 0.326 | 163.05 | +0.017 / 0.326 | pass |
| lpflow_isobufsrc_8 | ss_100C_1v60 | 5 | 136.72 | +0.010 / 0.273 | 163.04 | +0.060 / 0.326 | 163.02 | +0.033 / 0.326 | pass |
| lpflow_inputiso1p_1 | ss_100C_1v60 | 1 | 179.93 | +0.010 / 0.360 | 211.43 | -0.040 / 0.423 | 211.40 | +0.017 / 0.423 | pass |
| lpflow_inputiso1p_1 | ss_100C_1v60 | 2 | 183.15 | -0.000 / 0.366 | 195.10 | +0.083 / 0.390 | 194.98 | +0.050 / 0.390 | pass |
| lpflow_inputiso1p_1 | ss_100C_1v60 | 3 | 183.14 | +0.005 / 0.366 | 195.14 | -0.028 / 0.390 | 194.95 | +0.050 / 0.390 | pass |
| lpflow_inputiso1p_1 | ss_100C_1v60 | 4 | 183.14 | +0.010 / 0.366 | 195.10 | +0.027 / 0.390 | 195.00 | -0.000 / 0.390 | pass |
| lpflow_inputiso1p_1 | ss_100C_1v60 | 5 | 183.14 | +0.010 / 0.366 | 195.07 | -0.023 / 0.390 | 195.00 | -0.050 / 0.390 | pass |
| lpflow_inputiso0n_1 | ss_100C_1v60 | 1 | 137.55 | +0.010 / 0.275 | 170.48 | -0.023 / 0.341 | 170.52 | -0.000 / 0.341 | pass |
| lpflow_inputiso0n_1 | ss_100C_1v60 | 2 | 138.60 | +0.010 / 0.277 | 151.50 | -0.040 / 0.303 | 151.32 | +0.017 / 0.303 | pass |
| lpflow_inputiso0n_1 | ss_100C_1v60 | 3 | 138.60 | +0.010 / 0.277 | 151.43 | +0.093 / 0.303 | 151.32 | +0.033 / 0.303 | pass |
| lpflow_inputiso0n_1 | ss_100C_1v60 | 4 | 138.60 | +0.010 / 0.277 | 151.45 | +0.060 / 0.303 | 151.33 | +0.017 / 0.303 | pass |
| lpflow_inputiso0n_1 | ss_100C_1v60 | 5 | 138.60 | +0.010 / 0.277 | 151.43 | +0.127 / 0.303 | 151.33 | +0.050 / 0.303 | pass |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 1 | 211.76 | +0.040 / 0.424 | 290.79 | +0.007 / 0.582 | 290.67 | +0.033 / 0.581 | pass |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 2 | 219.21 | +0.035 / 0.438 | 258.18 | +0.018 / 0.516 | 257.87 | +0.050 / 0.516 | pass |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 3 | 219.21 | +0.035 / 0.438 | 258.20 | +0.052 / 0.516 | 257.90 | +0.033 / 0.516 | pass |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 4 | 219.21 | +0.035 / 0.438 | 258.22 | -0.015 / 0.516 | 257.88 | +0.033 / 0.516 | pass |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 5 | 219.20 | +0.040 / 0.438 | 258.20 | +0.040 / 0.516 | 257.90 | +0.033 / 0.516 | pass |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 1 | 17.10 | +0.147 / 0.200 | 24.95 | +0.136 / 0.200 | 25.00 | +0.022 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 2 | 20.09 | +0.040 / 0.200 | 20.71 | +0.012 / 0.200 | 20.70 | +0.037 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 3 | 20.09 | +0.055 / 0.200 | 20.71 | +0.028 / 0.200 | 20.70 | +0.040 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 4 | 20.09 | +0.055 / 0.200 | 20.71 | +0.053 / 0.200 | 20.70 | +0.020 / 0.200 | pass |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 5 | 20.09 | +0.048 / 0.200 | 20.71 | +0.023 / 0.200 | 20.70 | +0.030 / 0.200 | pass |
| lpflow_isobufsrc_1 | ff_n40C_1v95 | 1 | 77.33 | -0.020 / 0.200 | 85.42 | +0.045 / 0.200 | 85.24 | +0.052 / 0.200 | pass |
| lpflow_isobufsrc_1 | ff_n40C_1v95 | 2 | 79.85 | +0.015 / 0.200 | 80.20 | +0.043 / 0.200 | 79.99 | +0.087 / 0.200 | pass |
| lpflow_isobufsrc_1 | ff_n40C_1v95 | 3 | 79.85 | +0.005 / 0.200 | 80.20 | +0.027 / 0.200 | 79.99 | +0.005 / 0.200 | pass |
| lpflow_isobufsrc_1 | ff_n40C_1v95 | 4 | 79.84 | +0.025 / 0.200 | 80.19 | +0.093 / 0.200 | 79.99 | +0.050 / 0.200 | pass |
| lpflow_isobufsrc_1 | ff_n40C_1v95 | 5 | 79.85 | +0.050 / 0.200 | 80.21 | +0.062 / 0.200 | 80.00 | +0.020 / 0.200 | pass |
| lpflow_isobufsrc_8 | ff_n40C_1v95 | 1 | 68.47 | +0.050 / 0.200 | 94.59 | +0.053 / 0.200 | 94.73 | -0.020 / 0.200 | pass |
| lpflow_isobufsrc_8 | ff_n40C_1v95 | 2 | 69.74 | +0.095 / 0.200 | 83.65 | +0.137 / 0.200 | 83.63 | +0.077 / 0.200 | pass |
| lpflow_isobufsrc_8 | ff_n40C_1v95 | 3 | 69.73 | +0.070 / 0.200 | 83.65 | +0.062 / 0.200 | 83.65 | +0.012 / 0.200 | pass |
| lpflow_isobufsrc_8 | ff_n40C_1v95 | 4 | 69.72 | +0.030 / 0.200 | 83.65 | +0.067 / 0.200 | 83.64 | +0.023 / 0.200 | pass |
| lpflow_isobufsrc_8 | ff_n40C_1v95 | 5 | 69.72 | +0.080 / 0.200 | 83.66 | +0.028 / 0.200 | 83.61 | -0.000 / 0.200 | pass |
| lpflow_inputiso1p_1 | ff_n40C_1v95 | 1 | 74.96 | -0.010 / 0.200 | 89.70 | +0.055 / 0.200 | 89.60 | +0.038 / 0.200 | pass |
| lpflow_inputiso1p_1 | ff_n40C_1v95 | 2 | 77.52 | -0.050 / 0.200 | 84.63 | -0.008 / 0.200 | 84.49 | +0.022 / 0.200 | pass |
| lpflow_inputiso1p_1 | ff_n40C_1v95 | 3 | 77.51 | +0.030 / 0.200 | 84.62 | +0.087 / 0.200 | 84.46 | +0.057 / 0.200 | pass |
| lpflow_inputiso1p_1 | ff_n40C_1v95 | 4 | 77.51 | +0.025 / 0.200 | 84.59 | +0.060 / 0.200 | 84.46 | +0.038 / 0.200 | pass |
| lpflow_inputiso1p_1 | ff_n40C_1v95 | 5 | 77.51 | +0.020 / 0.200 | 84.63 | +0.078 / 0.200 | 84.46 | +0.050 / 0.200 | pass |
| lpflow_inputiso0n_1 | ff_n40C_1v95 | 1 | 59.43 | -0.045 / 0.200 | 74.36 | +0.023 / 0.200 | 74.34 | +0.065 / 0.200 | pass |
| lpflow_inputiso0n_1 | ff_n40C_1v95 | 2 | 61.13 | -0.035 / 0.200 | 68.29 | +0.037 / 0.200 | 68.23 | +0.018 / 0.200 | pass |
| lpflow_inputiso0n_1 | ff_n40C_1v95 | 3 | 61.13 | -0.025 / 0.200 | 68.32 | -0.012 / 0.200 | 68.24 | +0.015 / 0.200 | pass |
| lpflow_inputiso0n_1 | ff_n40C_1v95 | 4 | 61.13 | -0.020 / 0.200 | 68.29 | +0.047 / 0.200 | 68.22 | +0.032 / 0.200 | pass |
| lpflow_inputiso0n_1 | ff_n40C_1v95 | 5 | 61.13 | -0.020 / 0.200 | 68.31 | +0.040 / 0.200 | 68.22 | +0.058 / 0.200 | pass |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 1 | 104.41 | +0.095 / 0.209 | 139.85 | +0.060 / 0.280 | 139.90 | +0.082 / 0.280 | pass |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 2 | 108.41 | +0.095 / 0.217 | 128.98 | +0.127 / 0.258 | 128.96 | +0.127 / 0.258 | pass |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 3 | 108.41 | +0.095 / 0.217 | 128.94 | +0.140 / 0.258 | 128.96 | +0.123 / 0.258 | pass |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 4 | 108.41 | +0.095 / 0.217 | 128.98 | +0.120 / 0.258 | 128.96 | +0.117 / 0.258 | pass |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 5 | 108.41 | +0.090 / 0.217 | 128.99 | +0.102 / 0.258 | 128.99 | +0.108 / 0.258 | pass |
