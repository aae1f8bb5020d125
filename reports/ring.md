# Ring solve against direct delays

Each gate is solved from the ring periods of its own configurations. The inverting ring uses the four-vector solution (T1 - T2 + T3 - T4) / 4 with helpers j = i - 1 and k = i - 2 around the ring, and a non-inverting ring the two-vector solution (T1 - T2) / 2 with every stage selected in T1. The solved delay holds the residual of Mux1, its A0-to-X delay less its A1-to-X delay, which is measured from Mux1's own crossings in the configurations of that solution. The corrected delay, the solved delay less the residual, is held against the direct delay, the mean of the cell's input-to-output rise and fall delays with every stage selected, within 5% of the direct delay or 2 ps, whichever is larger. The spread is the range of a gate's solutions over the six helper pairs of the other four stages, or over every base run that selects the gate and whose partner was run. The least-squares delay fits T/2 = K + the sum of the selected delays over every configuration run, and holds the residual as the solved delay does.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at 0f671f8, 2026-12-20 18:53 UTC, 16 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95.json. Its session simulated 186 ns in 103 CPU seconds, 0.56 s a simulated ns and 6.5 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 18.78 | -7.52 | 26.30 | 25.05 | +1.25 | 2.00 | 0.62 | 1.12 (6 solutions, 17.85 to 18.98) | 18.05 | pass |
| 2 | 21.50 | -0.38 | 21.88 | 21.24 | +0.64 | 2.00 | 0.32 | 0.97 (6 solutions, 20.67 to 21.64) | 20.88 | pass |
| 3 | 21.32 | -0.33 | 21.65 | 21.27 | +0.38 | 2.00 | 0.19 | 0.88 (6 solutions, 20.44 to 21.32) | 20.68 | pass |
| 4 | 20.97 | -0.41 | 21.38 | 21.15 | +0.23 | 2.00 | 0.12 | 0.93 (6 solutions, 20.34 to 21.28) | 20.60 | pass |
| 5 | 20.69 | -0.36 | 21.05 | 21.12 | -0.08 | 2.00 | 0.04 | 0.93 (6 solutions, 20.44 to 21.38) | 20.76 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at 0f671f8, 2026-12-20 18:50 UTC, 16 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_100C_1v60.json. Its session simulated 384 ns in 132 CPU seconds, 0.34 s a simulated ns and 8.3 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 42.46 | -20.50 | 62.96 | 63.06 | -0.11 | 3.15 | 0.03 | 0.28 (6 solutions, 42.26 to 42.54) | 42.46 | pass |
| 2 | 44.90 | -2.41 | 47.31 | 47.21 | +0.10 | 2.36 | 0.04 | 0.21 (6 solutions, 44.73 to 44.94) | 44.83 | pass |
| 3 | 44.61 | -2.47 | 47.09 | 47.24 | -0.15 | 2.36 | 0.06 | 0.29 (6 solutions, 44.61 to 44.90) | 44.74 | pass |
| 4 | 44.94 | -2.42 | 47.35 | 47.24 | +0.11 | 2.36 | 0.05 | 0.21 (6 solutions, 44.85 to 45.06) | 44.92 | pass |
| 5 | 44.71 | -2.48 | 47.18 | 47.23 | -0.05 | 2.36 | 0.02 | 0.20 (6 solutions, 44.63 to 44.84) | 44.70 | pass |

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at 0f671f8, 2026-12-20 18:50 UTC, 16 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80.json. Its session simulated 239 ns in 93 CPU seconds, 0.39 s a simulated ns and 5.8 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 25.02 | -12.56 | 37.59 | 37.61 | -0.02 | 2.00 | 0.01 | 0.33 (6 solutions, 24.74 to 25.07) | 24.94 | pass |
| 2 | 27.84 | -1.49 | 29.33 | 29.39 | -0.06 | 2.00 | 0.03 | 0.29 (6 solutions, 27.84 to 28.12) | 28.01 | pass |
| 3 | 28.01 | -1.50 | 29.52 | 29.39 | +0.13 | 2.00 | 0.06 | 0.20 (6 solutions, 27.82 to 28.01) | 27.92 | pass |
| 4 | 28.19 | -1.42 | 29.61 | 29.41 | +0.20 | 2.00 | 0.10 | 0.29 (6 solutions, 27.91 to 28.19) | 28.07 | pass |
| 5 | 27.74 | -1.47 | 29.21 | 29.44 | -0.23 | 2.00 | 0.12 | 0.29 (6 solutions, 27.64 to 27.93) | 27.82 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at 0f671f8, 2026-12-20 18:58 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso0n_1/ff_n40C_1v95.json. Its session simulated 400 ns in 151 CPU seconds, 0.38 s a simulated ns and 4.7 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 61.19 | -15.32 | 76.51 | 75.89 | +0.63 | 3.79 | 0.16 | 2.48 (16 solutions, 59.50 to 61.98) | 60.51 | pass |
| 2 | 62.95 | -7.66 | 70.61 | 70.11 | +0.49 | 3.51 | 0.14 | 3.69 (16 solutions, 60.05 to 63.73) | 62.22 | pass |
| 3 | 62.88 | -7.64 | 70.51 | 70.26 | +0.25 | 3.51 | 0.07 | 3.68 (16 solutions, 60.00 to 63.68) | 62.19 | pass |
| 4 | 62.89 | -7.58 | 70.48 | 70.27 | +0.21 | 3.51 | 0.06 | 3.60 (16 solutions, 59.53 to 63.13) | 62.09 | pass |
| 5 | 63.04 | -7.56 | 70.59 | 70.23 | +0.37 | 3.51 | 0.10 | 3.69 (16 solutions, 60.05 to 63.74) | 62.26 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at 0f671f8, 2026-12-20 18:57 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso0n_1/ss_100C_1v60.json. Its session simulated 864 ns in 318 CPU seconds, 0.37 s a simulated ns and 9.9 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 137.56 | -33.07 | 170.63 | 170.82 | -0.19 | 8.54 | 0.02 | 0.36 (16 solutions, 137.51 to 137.86) | 137.74 | pass |
| 2 | 138.73 | -13.10 | 151.83 | 151.72 | +0.11 | 7.59 | 0.01 | 0.42 (16 solutions, 138.58 to 139.00) | 138.79 | pass |
| 3 | 138.76 | -13.05 | 151.81 | 151.68 | +0.13 | 7.58 | 0.02 | 0.40 (16 solutions, 138.60 to 138.99) | 138.82 | pass |
| 4 | 138.74 | -13.10 | 151.83 | 151.73 | +0.10 | 7.59 | 0.01 | 0.38 (16 solutions, 138.57 to 138.94) | 138.79 | pass |
| 5 | 138.71 | -13.10 | 151.81 | 151.73 | +0.08 | 7.59 | 0.01 | 0.39 (16 solutions, 138.60 to 138.99) | 138.82 | pass |

## sky130_fd_sc_hd__lpflow_inputiso0n_1 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at 0f671f8, 2026-12-20 18:51 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso0n_1/tt_025C_1v80.json. Its session simulated 550 ns in 209 CPU seconds, 0.38 s a simulated ns and 6.5 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 83.32 | -21.06 | 104.38 | 104.78 | -0.39 | 5.24 | 0.08 | 1.03 (16 solutions, 83.09 to 84.11) | 83.68 | pass |
| 2 | 85.48 | -9.25 | 94.72 | 94.72 | +0.00 | 4.74 | 0.00 | 1.07 (16 solutions, 85.27 to 86.34) | 85.61 | pass |
| 3 | 85.49 | -9.22 | 94.70 | 94.61 | +0.10 | 4.73 | 0.02 | 0.92 (16 solutions, 85.29 to 86.21) | 85.65 | pass |
| 4 | 85.48 | -9.19 | 94.67 | 94.71 | -0.04 | 4.74 | 0.01 | 0.60 (16 solutions, 85.43 to 86.03) | 85.74 | pass |
| 5 | 85.46 | -9.22 | 94.68 | 94.66 | +0.02 | 4.73 | 0.00 | 1.01 (16 solutions, 85.07 to 86.09) | 85.64 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at 0f671f8, 2026-12-20 18:56 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95.json. Its session simulated 417 ns in 160 CPU seconds, 0.38 s a simulated ns and 5.0 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 75.00 | -15.28 | 90.28 | 90.68 | -0.41 | 4.53 | 0.09 | 1.79 (16 solutions, 74.97 to 76.77) | 75.92 | pass |
| 2 | 78.23 | -7.73 | 85.95 | 86.29 | -0.34 | 4.31 | 0.08 | 3.93 (16 solutions, 76.07 to 80.00) | 78.16 | pass |
| 3 | 78.50 | -7.81 | 86.31 | 85.66 | +0.64 | 4.28 | 0.15 | 4.57 (16 solutions, 75.48 to 80.05) | 78.10 | pass |
| 4 | 78.53 | -7.82 | 86.35 | 85.77 | +0.58 | 4.29 | 0.13 | 4.57 (16 solutions, 75.47 to 80.05) | 78.18 | pass |
| 5 | 78.40 | -7.74 | 86.14 | 86.23 | -0.10 | 4.31 | 0.02 | 3.46 (16 solutions, 76.52 to 79.98) | 78.32 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at 0f671f8, 2026-12-20 18:56 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60.json. Its session simulated 910 ns in 325 CPU seconds, 0.36 s a simulated ns and 10.2 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 180.18 | -31.42 | 211.59 | 211.73 | -0.14 | 10.59 | 0.01 | 0.12 (16 solutions, 180.14 to 180.26) | 180.19 | pass |
| 2 | 183.37 | -11.92 | 195.29 | 195.52 | -0.23 | 9.78 | 0.02 | 0.55 (16 solutions, 183.33 to 183.88) | 183.60 | pass |
| 3 | 183.64 | -11.95 | 195.59 | 195.52 | +0.08 | 9.78 | 0.01 | 0.44 (16 solutions, 183.50 to 183.94) | 183.66 | pass |
| 4 | 183.52 | -11.93 | 195.45 | 195.48 | -0.03 | 9.77 | 0.00 | 0.38 (16 solutions, 183.48 to 183.86) | 183.61 | pass |
| 5 | 183.34 | -11.83 | 195.17 | 195.52 | -0.35 | 9.78 | 0.04 | 0.55 (16 solutions, 183.30 to 183.85) | 183.55 | pass |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at 0f671f8, 2026-12-20 18:52 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80.json. Its session simulated 576 ns in 211 CPU seconds, 0.37 s a simulated ns and 6.6 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 107.03 | -20.70 | 127.73 | 127.82 | -0.09 | 6.39 | 0.01 | 0.71 (16 solutions, 106.94 to 107.64) | 107.34 | pass |
| 2 | 110.02 | -9.21 | 119.23 | 119.26 | -0.03 | 5.96 | 0.00 | 1.39 (16 solutions, 109.68 to 111.07) | 110.54 | pass |
| 3 | 110.02 | -9.10 | 119.12 | 119.63 | -0.51 | 5.98 | 0.09 | 1.22 (16 solutions, 109.62 to 110.83) | 110.38 | pass |
| 4 | 110.09 | -9.17 | 119.26 | 119.13 | +0.12 | 5.96 | 0.02 | 1.12 (16 solutions, 109.86 to 110.97) | 110.46 | pass |
| 5 | 110.77 | -9.26 | 120.02 | 119.63 | +0.39 | 5.98 | 0.06 | 1.03 (16 solutions, 110.03 to 111.06) | 110.55 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at 0f671f8, 2026-12-20 18:56 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_1/ff_n40C_1v95.json. Its session simulated 418 ns in 157 CPU seconds, 0.38 s a simulated ns and 4.9 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 80.00 | -8.72 | 88.72 | 86.85 | +1.86 | 4.34 | 0.43 | 3.36 (16 solutions, 76.63 to 80.00) | 77.93 | pass |
| 2 | 82.70 | -1.17 | 83.87 | 82.32 | +1.55 | 4.12 | 0.38 | 3.58 (16 solutions, 79.66 to 83.24) | 81.08 | pass |
| 3 | 81.80 | -1.11 | 82.91 | 81.70 | +1.21 | 4.09 | 0.30 | 2.63 (16 solutions, 80.01 to 82.64) | 81.43 | pass |
| 4 | 82.52 | -1.06 | 83.58 | 82.10 | +1.48 | 4.10 | 0.36 | 3.20 (16 solutions, 79.95 to 83.15) | 81.46 | pass |
| 5 | 82.93 | -0.71 | 83.63 | 82.39 | +1.24 | 4.12 | 0.30 | 2.95 (16 solutions, 79.98 to 82.93) | 81.13 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at 0f671f8, 2026-12-20 18:53 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_1/ss_100C_1v60.json. Its session simulated 893 ns in 312 CPU seconds, 0.35 s a simulated ns and 9.7 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 171.50 | -14.67 | 186.17 | 185.52 | +0.65 | 9.28 | 0.07 | 0.15 (16 solutions, 171.35 to 171.50) | 171.44 | pass |
| 2 | 173.39 | +5.48 | 167.91 | 167.23 | +0.68 | 8.36 | 0.08 | 0.29 (16 solutions, 173.29 to 173.58) | 173.43 | pass |
| 3 | 173.36 | +5.35 | 168.01 | 167.28 | +0.73 | 8.36 | 0.09 | 0.31 (16 solutions, 173.29 to 173.60) | 173.42 | pass |
| 4 | 173.43 | +5.50 | 167.92 | 167.13 | +0.79 | 8.36 | 0.09 | 0.28 (16 solutions, 173.27 to 173.55) | 173.42 | pass |
| 5 | 173.35 | +5.38 | 167.97 | 167.30 | +0.67 | 8.37 | 0.08 | 0.35 (16 solutions, 173.24 to 173.58) | 173.40 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at 0f671f8, 2026-12-20 18:51 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_1/tt_025C_1v80.json. Its session simulated 572 ns in 210 CPU seconds, 0.37 s a simulated ns and 6.5 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 108.76 | -10.03 | 118.79 | 117.48 | +1.31 | 5.87 | 0.22 | 1.81 (16 solutions, 107.50 to 109.32) | 108.19 | pass |
| 2 | 111.02 | +1.88 | 109.14 | 108.23 | +0.91 | 5.41 | 0.17 | 1.54 (16 solutions, 109.59 to 111.13) | 110.44 | pass |
| 3 | 111.34 | +1.79 | 109.55 | 108.49 | +1.06 | 5.42 | 0.19 | 1.72 (16 solutions, 109.62 to 111.34) | 110.28 | pass |
| 4 | 111.01 | +1.90 | 109.11 | 107.90 | +1.21 | 5.39 | 0.22 | 1.59 (16 solutions, 109.59 to 111.18) | 110.36 | pass |
| 5 | 110.30 | +1.82 | 108.48 | 108.32 | +0.17 | 5.42 | 0.03 | 1.49 (16 solutions, 109.37 to 110.86) | 110.24 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at 0f671f8, 2026-12-20 18:59 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_8/ff_n40C_1v95.json. Its session simulated 434 ns in 328 CPU seconds, 0.76 s a simulated ns and 10.3 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 70.23 | -26.29 | 96.52 | 96.44 | +0.09 | 4.82 | 0.02 | 0.64 (16 solutions, 69.75 to 70.40) | 70.09 | pass |
| 2 | 71.56 | -14.32 | 85.88 | 85.74 | +0.14 | 4.29 | 0.03 | 0.52 (16 solutions, 71.16 to 71.67) | 71.45 | pass |
| 3 | 71.54 | -14.35 | 85.88 | 85.74 | +0.14 | 4.29 | 0.03 | 0.50 (16 solutions, 71.23 to 71.73) | 71.47 | pass |
| 4 | 71.56 | -14.34 | 85.90 | 85.77 | +0.13 | 4.29 | 0.03 | 0.50 (16 solutions, 71.16 to 71.66) | 71.43 | pass |
| 5 | 71.55 | -14.31 | 85.86 | 85.74 | +0.12 | 4.29 | 0.03 | 0.47 (16 solutions, 71.32 to 71.78) | 71.52 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at 0f671f8, 2026-12-20 18:59 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_100C_1v60.json. Its session simulated 908 ns in 593 CPU seconds, 0.65 s a simulated ns and 18.5 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 136.08 | -59.27 | 195.35 | 195.88 | -0.54 | 9.79 | 0.05 | 0.45 (16 solutions, 135.88 to 136.34) | 136.17 | pass |
| 2 | 136.89 | -26.32 | 163.21 | 163.10 | +0.11 | 8.15 | 0.01 | 0.54 (16 solutions, 136.53 to 137.07) | 136.81 | pass |
| 3 | 136.86 | -26.25 | 163.12 | 163.00 | +0.11 | 8.15 | 0.01 | 0.54 (16 solutions, 136.47 to 137.01) | 136.74 | pass |
| 4 | 136.95 | -26.28 | 163.24 | 163.07 | +0.17 | 8.15 | 0.02 | 0.60 (16 solutions, 136.44 to 137.03) | 136.73 | pass |
| 5 | 136.87 | -26.27 | 163.14 | 163.03 | +0.10 | 8.15 | 0.01 | 0.64 (16 solutions, 136.38 to 137.02) | 136.71 | pass |

## sky130_fd_sc_hd__lpflow_isobufsrc_8 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at 0f671f8, 2026-12-20 18:56 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80.json. Its session simulated 587 ns in 482 CPU seconds, 0.82 s a simulated ns and 15.1 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 89.89 | -37.01 | 126.91 | 127.60 | -0.69 | 6.38 | 0.11 | 0.96 (16 solutions, 89.85 to 90.82) | 90.26 | pass |
| 2 | 91.19 | -18.00 | 109.18 | 109.27 | -0.09 | 5.46 | 0.02 | 1.03 (16 solutions, 91.03 to 92.06) | 91.38 | pass |
| 3 | 91.14 | -17.78 | 108.92 | 109.09 | -0.18 | 5.45 | 0.03 | 1.08 (16 solutions, 90.93 to 92.01) | 91.35 | pass |
| 4 | 91.00 | -17.72 | 108.72 | 108.98 | -0.26 | 5.45 | 0.05 | 0.98 (16 solutions, 91.00 to 91.97) | 91.34 | pass |
| 5 | 90.66 | -17.96 | 108.62 | 109.27 | -0.65 | 5.46 | 0.12 | 1.08 (16 solutions, 90.56 to 91.63) | 91.23 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ff_n40C_1v95

Run: egris ring ff_n40C_1v95 at 0f671f8, 2026-12-20 18:59 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ff_n40C_1v95.json. Its session simulated 509 ns in 223 CPU seconds, 0.44 s a simulated ns and 7.0 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 106.31 | -35.29 | 141.60 | 141.62 | -0.02 | 7.08 | 0.00 | 2.14 (16 solutions, 105.21 to 107.35) | 106.66 | pass |
| 2 | 110.46 | -20.66 | 131.12 | 131.13 | -0.01 | 6.56 | 0.00 | 1.40 (16 solutions, 109.92 to 111.31) | 110.40 | pass |
| 3 | 110.63 | -20.53 | 131.16 | 131.23 | -0.07 | 6.56 | 0.01 | 1.66 (16 solutions, 110.01 to 111.67) | 110.61 | pass |
| 4 | 110.54 | -20.63 | 131.17 | 130.97 | +0.19 | 6.55 | 0.03 | 1.41 (16 solutions, 109.93 to 111.35) | 110.44 | pass |
| 5 | 110.79 | -20.60 | 131.39 | 130.96 | +0.43 | 6.55 | 0.07 | 1.46 (16 solutions, 109.97 to 111.43) | 110.49 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at ss_100C_1v60

Run: egris ring ss_100C_1v60 at 0f671f8, 2026-12-20 18:58 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ss_100C_1v60.json. Its session simulated 1005 ns in 395 CPU seconds, 0.39 s a simulated ns and 12.3 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 212.66 | -78.57 | 291.23 | 291.18 | +0.04 | 14.56 | 0.00 | 0.48 (16 solutions, 212.60 to 213.08) | 212.80 | pass |
| 2 | 220.14 | -38.58 | 258.73 | 258.60 | +0.13 | 12.93 | 0.01 | 0.43 (16 solutions, 220.14 to 220.58) | 220.34 | pass |
| 3 | 220.15 | -38.62 | 258.77 | 258.60 | +0.17 | 12.93 | 0.01 | 0.42 (16 solutions, 220.15 to 220.57) | 220.33 | pass |
| 4 | 220.14 | -38.58 | 258.73 | 258.65 | +0.08 | 12.93 | 0.01 | 0.44 (16 solutions, 220.14 to 220.58) | 220.34 | pass |
| 5 | 220.13 | -38.60 | 258.73 | 258.62 | +0.11 | 12.93 | 0.01 | 0.43 (16 solutions, 220.13 to 220.57) | 220.32 | pass |

## sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80

Run: egris ring tt_025C_1v80 at 0f671f8, 2026-12-20 18:53 UTC, 32 configurations, read from build/ring/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_025C_1v80.json. Its session simulated 652 ns in 293 CPU seconds, 0.45 s a simulated ns and 9.2 s a configuration.

| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) | ratio | spread (ps) | least squares (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 140.29 | -49.80 | 190.09 | 190.47 | -0.38 | 9.52 | 0.04 | 0.63 (16 solutions, 140.04 to 140.67) | 140.46 | pass |
| 2 | 146.08 | -25.97 | 172.05 | 172.00 | +0.05 | 8.60 | 0.01 | 0.50 (16 solutions, 145.91 to 146.41) | 146.18 | pass |
| 3 | 146.06 | -25.98 | 172.05 | 172.15 | -0.10 | 8.61 | 0.01 | 0.77 (16 solutions, 145.67 to 146.45) | 146.11 | pass |
| 4 | 146.07 | -25.97 | 172.04 | 172.03 | +0.00 | 8.60 | 0.00 | 0.54 (16 solutions, 145.90 to 146.44) | 146.16 | pass |
| 5 | 146.05 | -25.88 | 171.93 | 171.92 | +0.01 | 8.60 | 0.00 | 0.43 (16 solutions, 146.03 to 146.46) | 146.19 | pass |

Over the 90 gates the spreads lie between 0.12 and 4.57 ps, and 43 of them are within the 0.64 ps to which the paper's 22 gates, each solved with 6 configurations, agreed (Within-Die Gate Delay Variability Measurement using Re-configurable Ring Oscillator, section III).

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
