# Power check of the written Liberty

OpenSTA's total power for one sky130_fd_sc_hd__lpflow_isobufsrc_1 instance, read from build/lib/egris__tt_025C_1v80.lib, is compared with the mean supply power of an ngspice run of the same cell at tt_025C_1v80. A toggles once each way per period with SLEEP held at 0, so every A edge switches the output.

OpenSTA weights each input-pin internal_power group by the probability of its `when`. An input group whose `when` is false while SLEEP is held at 0 therefore adds nothing, and the output table carries the whole energy of each A edge. The low input is held with set_case_analysis and with a power activity of no transitions at duty 0, because OpenSTA's power analysis does not take the case value into account. The ngspice deck drives A as a periodic ramp of the same 20 to 80% slew and averages V times I over every supply with a voltage, across 4 periods after 1 settling period.

| Point | Value |
| --- | --- |
| load on the output | 0.005 pF |
| input slew (20 to 80%) | 0.1 ns |
| period | 4 ns |
| transition density | 0.5 per ns |

| Figure | Power (µW) |
| --- | --- |
| OpenSTA internal | 3.1270 |
| OpenSTA switching | 4.0500 |
| OpenSTA leakage | 0.000004 |
| OpenSTA total | 7.1770 |
| ngspice mean supply power | 7.1751 |

The error of OpenSTA against ngspice is +0.03%, against a bound of 5%, so the check passes.

Run: `python -m egris.powercheck --corner tt_025C_1v80 --cell sky130_fd_sc_hd__lpflow_isobufsrc_1 --lib build/lib/egris__tt_025C_1v80.lib --report reports/power_check.md` at 4d0d519, 2026-12-21 06:50 UTC. The ngspice log was build/runs/powercheck-11060/power.log.
