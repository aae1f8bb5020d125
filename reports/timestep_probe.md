# Maximum time step against a fine reference

Run: egris probe-timestep tt_025C_1v80 at be7d793, 2026-12-19 21:08 UTC, scripts/probe_timestep.py. Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, A to Y, every slew and load below, figures as characterisation measures them.

| rule | worst cell_rise error | worst cell_fall error | worst rise_transition error | worst rise_power error |
| --- | --- | --- | --- | --- |
| window/400 | 4.64 ps at 0.1224745 ns, 0.3955177 pF (0.4%) | 4.86 ps at 0.1224745 ns, 0.3955177 pF (0.5%) | 1.09 ps at 1.5 ns, 0.3955177 pF (0.1%) | 0.02 fJ at 0.1224745 ns, 0.3955177 pF (0.2%) |
| window/1600 | 0.69 ps at 0.01 ns, 0.3955177 pF (0.1%) | 0.59 ps at 0.01 ns, 0.3955177 pF (0.1%) | 0.07 ps at 1.5 ns, 0.3955177 pF (0.0%) | 0.00 fJ at 0.01 ns, 0.0140627 pF (0.0%) |
| window/6400 | 0.00 ps at 1.5 ns, 0.3955177 pF (0.0%) | 0.00 ps at 1.5 ns, 0.3955177 pF (0.0%) | 0.00 ps at 1.5 ns, 0.3955177 pF (0.0%) | 0.00 fJ at 1.5 ns, 0.3955177 pF (0.0%) |
| larger of ramp/10 and window/400 | 24.65 ps at 1.5 ns, 0.0140627 pF (6.2%) | 38.36 ps at 1.5 ns, 0.0140627 pF (17.6%) | 102.20 ps at 1.5 ns, 0.0005 pF (84.1%) | 1.11 fJ at 1.5 ns, 0.0140627 pF (7.5%) |
