Design review
=============

Each finding against the design is kept here with its failing case, its severity, the fix that the design now carries, and the test or run that covers it. Findings 1 to 10 came from the first review of the plan. R1 to R4 came from a second review, which read the plan and the specification without simulating. E1 and E2 were found while the characterisation core was built. C1 to C11 came from the first review of the characterisation core, which read the code, ran small decks and drew fourteen single-site mutants with a fixed seed; C1, C2, C3, C4 and C8 are the design review's later findings L1 to L5. G1 to G5 were found while the seven further cells were added, G6 to G9 while the level shifter was, and G10 while the headers of the written libraries were checked. M1 to M6 came from the review of the ten-cell library at ce42edc, which ran .ci/run on a clean clone, tried the written files in a strict Liberty reader and drew single-site mutants with the seed 5220. M7 to M9 were found while the cost of verification was cut. B1 and B2 were found while the ring bench was built, V1 while the Verilog models were read into Yosys, and P1 while the timed paths were built. D1 to D7 came from the third review, which cloned 34cf361 into an empty folder, ran .ci/run on eight and on two cores and drew sixteen single-site mutants with the seed 20261221, half of them in the modules new since the last draw, and from the repairs that followed it. T1 and T2 came from the same review, which ran the CI library against ngspice in the kit's mode at points off its grids and a ring deck written apart from the project at a 1 ps step.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The first ring plan (176 configurations of 15.5 cycles at three CI corners, 2 to 10 ps steps) needs 9 to 14 CPU-hours against a 60 minute CI limit, and one 32-configuration ss deck runs past 30 minutes.
     - CI runs a fixed ring sample at tt only, 2 discarded and 3 measured cycles at a 10 ps step, one session a ring, each stopping at its last measured crossing. The full sweep runs outside CI.
     - ``make ring`` in ``make ci`` runs the sample and ``make check-ring`` holds it to the bound. A run stops less than a period past its last measured crossing, since its length comes from the period of the configuration before. tests/test_ring.py covers the configurations, the stage netlist, the log parser and a failing session, which writes nothing. The full run at 0f671f8 took 78 CPU-minutes (reports/ring.md).
   * - 2
     - high
     - clkinvkapwr_2 ring at ss_100C_1v60: the four-vector solution gives 44.27 ps against a direct 46.94 ps, 2.68 ps off against a 2.35 ps bound. The error is Mux1's A0/A1 residual.
     - The figure held to the bound is the solved delay less the residual measured from Mux1's own crossings in the same runs.
     - ``egris ring check``, run on the CI sample by ``make check-ring``. tests/test_ring_solve.py recovers known delays with their residuals from synthetic rings, and a copy with the T3 sign fault misses. tests/test_ring.py compares stage 3's direct delay and residual in the stored clkinvkapwr_2 sample at tt with a hand reading of its crossings. In the full run at 0f671f8, clkinvkapwr_2 at ss_100C_1v60 gave solved delays of 44.61 to 44.94 ps against direct ones of 47.21 to 47.24 ps, and residuals of -2.41 to -2.48 ps, which leave at most 0.15 ps.
   * - 3
     - high
     - OpenSTA's write_sdf leaves the typical field empty, so Icarus keeps the specify fallbacks without a word and the ring period comes out 65% slow.
     - SDF is written with -include_typ, Icarus runs with -gspecify -ginterconnect, sdf_cond is a Verilog expression, and the Icarus stage fails unless a probe instance shows an annotated delay.
     - ``make sdf`` and ``make check-icarus`` in ``make ci``. tests/test_icarus.py: test_an_sdf_without_typical_values_fails_on_the_probe (with the typical fields empty, Icarus ran xcut1 on its specify 99/90 ps and printed nothing, and the probe fails it), test_the_probe_must_show_the_annotated_delays, test_icarus_without_its_flags_fails (-gspecify, -ginterconnect), test_an_sdf_that_icarus_does_not_take_whole_fails, test_the_icarus_period_is_the_hand_sum_of_the_annotated_delays and test_the_held_conditions_are_the_select_paths_of_the_muxes; tests/test_sdf.py: test_the_open_sdf_becomes_the_closed_ring_sdf and test_a_garbled_open_sdf_fails (-include_typ, every value in whole ps because Icarus ignores the TIMESCALE). The Liberty writer gives each conditional arc its sdf_cond as a Verilog expression (tests/test_liberty.py, the mux2 case), and Icarus 13 still does not annotate COND, which the check accepts only on the select arcs held by constants. In the run at e9b74f2 all 18 rings came within 2.28 to 7.13% of ngspice.
   * - 4
     - high
     - Specify delays from the middle of the tt table fall below the smallest ss_100C_1v60 entry for 19 of 38 tables.
     - Each specify delay is chosen inside the intersection of the table ranges over the configuration's corners.
     - egris/verilog.py reads each delay at the first corner's kit middle slew and load and clips it into the intersection of the ranges over the corners that hold the cell, in whole picoseconds, and fails with the arc and both bounds named where the corners share no range. tests/test_verilog.py (ranges that overlap, touch and miss by one step in both orders, three corners in every order, the fastest corner first and last, a hand check of isobufsrc_1's A to X rise at its point). signoff's liberty check, which holds each specify delay within its tables' range at every corner, reads build/verilog in CI.
   * - 5
     - high
     - The full-library budget was about 24 times short once the ring ran at sixteen corners.
     - Budgets restated from measured rates, and every deck kind of one cell and corner shares one session.
     - One session a cell and corner holds the timing, input-power and leakage sections (egris/characterise.py); the CI run makes six sessions for three corners. Its cost is in reports/session_cost.md. The sixteen-corner library is not built yet (plan:kit-corners).
   * - 6
     - medium
     - The kit's axes change with the corner, so one grid per cell leaves kit entries outside the written table at ss_100C_1v60 and drives isobufsrc_1 far past its max_capacitance at other corners.
     - One grid per cell and corner, started from that corner's kit axes, refined at that corner and compared with direct runs there.
     - grids/CELL/CORNER.toml for each CI corner, written by egris grid-init and egris refine; tests/test_grids.py; reports/verify.md at the three CI corners.
   * - 7
     - medium
     - lsbuf at tt, 0.549 pF: supply energy less C V squared is -3.9 fJ in a 3 ns window and 51.0 fJ in 8 ns.
     - The load's share is C times V_supply times the measured rise, each window ends on settling (output within 0.1% of its rail, supply current back to leakage, at most four extensions), and one large-load point is compared with a hand sum.
     - egris/measure.py with tests/test_measure.py; tests/test_energy_hand.py compares clkinvkapwr_2 at 0.4 pF and isobufsrc_1 at 0.08 pF with hand-run decks summed in numpy. The level shifter is not built yet.
   * - 8
     - medium
     - mux2_4 at ss_100C_1v60 with a maximum step of a tenth of the ramp took 107,522 steps for one table.
     - The maximum step was made the larger of a tenth of the ramp and a four-hundredth of the window. R2 below replaced it with a four-hundredth of the window alone, which keeps the count bounded.
     - reports/timestep_probe.md and reports/session_cost.md; mux2_4 is not built yet.
   * - 9
     - medium
     - A supply-pair library holds only the dont_use level shifter, so Yosys finds no cell class, and a bias of vdd would put 1.8 V on a 1.2 V pin.
     - The pairs get their own configuration listing only the shifter, with LOWLVPWR from a corner parameter through bias and A's level through levels.
     - signoff/egris_lsbuf.toml lists only the level shifter at tt_025C_1v80_lowlv1v20, with ``unlike_kit``, LOWLVPWR from the corner parameter lowlv through ``bias`` and A driven to it through ``levels``, and CI runs it. ``make check-yosys`` reads, elaborates and writes out tests/cases/shifter_design.v, which names the shifter, with the pair's library (tests/test_yosyscheck.py).
   * - 10
     - medium
     - The doubled input-pair length of the level shifter moves its delays by 2 to 4% at its largest load, so a large-load sample passes the fault.
     - The netlist stage matches its output against the kit source with Netgen on every run, and verification compares direct runs with the written file.
     - tests/test_netlist.py (a doubled L, a changed W, a changed multiplier and swapped nets all fail on both SPICE cells; on the converted shifter a doubled L of MI4 and MI5, a W of 0.651 for 0.65, a changed sa, sd or mult, swapped nets and a missing device fail). The planted fault tests/faults/lsbuf_input_length.patch, caught by ``make check-netlist`` as the [[fault]] command of signoff/egris.toml and in tests/test_faults.py. The planted swap tests/faults/lsbuf_rise_fall_swap.patch, caught by signoff's arcs as a [[fault]] of signoff/egris.toml and by ``egris verify`` in tests/test_fault_lsbuf_swap.py, which reads the written file.
   * - R1
     - medium
     - A supply pair with VPWR 1.8 V and LOWLVPWR 1.2 V would carry the kit's voltage_map, which gives LOWLVPWR the value of VPWR, so the written library would declare 1.8 V on a pin that the deck drives at 1.2 V.
     - For pair corners the LOWLVPWR voltage_map entry and the shifter's input-voltage attributes are taken from the pair's corner definition, the value that drives the deck, with a test that the two are equal.
     - tests/test_pairs.py (the deck of the pair drives LOWLVPWR and A at 1.2 V with A's threshold at 0.6 V, and the written voltage_map gives LOWLVPWR the 1.2 V of that deck; a pair name that does not give its value, a rail outside the cell's input_voltage_range by 0.01 V on either side, and a supply missing from the voltage_map fail). The kit's input_voltage_range and output_voltage_range are carried as the cell's ranges, and the pair must lie inside them.
   * - R2
     - high
     - With the larger of ramp/10 and window/400 as the maximum step, clkinvkapwr_2 at tt and 1.5 ns slew missed a window/6400 reference by 102 ps (84%) in rise_transition at 0.5 fF and by 38 ps (17.6%) in cell_fall at 14 fF. Verification under the same rule shares the error. A four-hundredth of the window kept every figure within 0.5% of the reference.
     - The maximum step is a four-hundredth of the window at every point, and verification runs at a sixteen-hundredth.
     - reports/timestep_probe.md (scripts/probe_timestep.py); reports/verify.md, whose reference runs use the finer step.
   * - R3
     - medium
     - The states of these cells leak 0.15 to 8 pW at tt_025C_1v80, so a leakage floor of 0.1 nW would pass a table of zeros or a run left at the default gmin.
     - The floor is 0.1 pW, and both leakage decks run with gmin = 1e-15 and abstol = 1e-16 A.
     - tests/test_verify.py (cases just past 5% and just past the floor); reports/verify.md.
   * - R4
     - medium
     - An unconditional input-pin internal_power group on isobufsrc_1's A is added by a power tool to the output table on every active edge, counting the input stage's energy twice.
     - Each input-pin group carries a ``when`` for the state in which the output stays still, and OpenSTA's total power of one switching cell is compared with ngspice.
     - reports/power_check.md: OpenSTA 7.1742 uW against ngspice 7.1751 uW. tests/test_powercheck.py also removes the ``when`` from a copy of the library and sees the total rise by A's input energy per edge times the edge rate.
   * - E1
     - high
     - With trapezoidal integration, the supply currents of clkinvkapwr_2 at 0.3955 pF alternated by 2.2 uA from step to step 8 ns after the edge, so no point passed the settling test.
     - Gear's method in every session.
     - Every characterisation and verification run; the window test in templates/session.sp.j2.
   * - E2
     - high
     - Supply charge summed from the sampled currents after the run gave 11.08 fJ of internal energy at 0.4 pF on clkinvkapwr_2, against 13.02 fJ from a 1 ps hand-run deck, because Gear's currents do not sum back to the charge by the trapezoid rule.
     - A charge meter on each source: a B-source copies its current into 1 pF, which the simulator integrates in the circuit's own steps.
     - tests/test_energy_hand.py (within 2% or 0.5 fJ).
   * - C1
     - high
     - The rise_power of isobufsrc_1's input A (when SLEEP) runs from 0.92 to 1.87 fJ at tt_025C_1v80, so a table of zeros passes the 5%-or-2-fJ bound at every point, and refinement never acts on energy.
     - The project's energy floor is 0.5 fJ. It comes from the refinement of clkinvkapwr_2 at ff_n40C_1v95 (egris refine at 9865e2d), whose largest energy error at a midpoint of its full 14-point load axis is 0.24 fJ (fall_power at 1.5 ns and 0.0226 pF, where the table crosses zero), which refinement's half-bound of 0.25 fJ just holds. A table of zeros fails wherever its values pass 0.5 fJ and a halved table wherever they pass 1 fJ. reports/verify.md marks a table that lies wholly within the floor.
     - tests/test_verify.py: zeros and halves fail on the smallest energy table above twice the floor of each cell in the committed sample (A when SLEEP rise_power of isobufsrc_1), values just inside and just outside the floor, and the below-floor mark. tests/test_refine.py holds refinement to the same bound. reports/verify.md.
   * - C2
     - medium
     - Each charge meter's 1e12 ohm bleed already carries the pre-edge supply current, and the energy was then reduced by leakage times the window again. With a steady 1 uA draw and a 9 fC pulse the meter reads 9 fC and the energy came out -1 fJ. The settling test also compared the final supply current with zero, so a cell with a static draw never settled.
     - The meters alone take out the draw before the edge, and the energy is not reduced again. A point settles when the supply current is back to its value before the edge.
     - tests/test_deck_runs.py: a stand-in subcircuit with 1.8 Mohm across the supply and a 9 fC pulse, run through the session template, gives 16.2 fJ within 1%. tests/test_measure.py. The energy hand sums of tests/test_energy_hand.py.
   * - C3
     - medium
     - A unate arc was written for the state with the largest sum of delays over the grid, so a state with rise 20 ps and fall 5 ps hid one with fall 12 ps.
     - Every table entry of a unate arc is the largest value of its sensitising states at that point.
     - tests/test_characterise.py: two states whose edges cross, and two whose order changes with the load, each in both orders.
   * - C4
     - medium
     - Only the first still state of an input pin was simulated (for mux2_4, A0 toggling with A1 = 1 and S = 1 had no group), and the output's stillness was never checked.
     - Every still state is simulated and written with its own ``when``, and a point whose output moves by more than a tenth of its swing stops the stage.
     - tests/test_characterise.py (every still state of mux2_4 planned, one group per state, a moving output fails) and tests/test_deck_runs.py (isobufsrc_1's SLEEP edge with A high, run in ngspice, fails; with A low it passes).
   * - C5
     - medium
     - Hard-coding 50/20/80% and a derate of 1.0 left every test of the decks, measurements and verification passing.
     - None was needed in the code; the decks already read the header. The test was missing.
     - tests/test_decks.py: a made-up header with input 45/55%, output 40/60%, slew 30 to 70% rising and 10 to 90% falling and a derate of 0.5 moves every crossing level and the ramp of both edges of both arcs, and the transition is divided by the derate.
   * - C6
     - medium
     - ``egris refine`` saved the grid and exited 0 when an axis was full or the rounds ran out with midpoints still over half the bound, and the grid file could not say whether its last round was clean.
     - Every round probes the grid as it stands. The file records the worst midpoint of the last round on each axis and the run of that round (worst_slew_midpoint, worst_load_midpoint, last_round), and the command fails while either is above 1.
     - tests/test_refine.py (a full axis at 3.0 fails, at 1.0 passes, the rounds running out fails, the recorded worst is the last round's, and the pairing of every midpoint with its slot on both axes and for input power). tests/test_grids.py holds every committed grid to a clean last round at a commit.
   * - C7
     - medium
     - With a fake ngspice, the error for a failed session named a session.log that by then held the next session's log, because the pool went on in the same worker folder.
     - The deck and log of a failed session are copied to build/runs/failed/KEY and that path is named; the first failure stops the pool from starting further sessions.
     - tests/test_sessions.py: a fake ngspice that fails one of three sessions (an error line, an exit code, a missing point), with one and with two workers.
   * - C8
     - low
     - Rise and fall capacitance agreed to 1e-5 for every pin, because the input charge was integrated until the Miller charge had returned.
     - Each is the charge drawn from the input source over its own ramp, divided by the swing.
     - tests/test_energy_hand.py compares both edges of clkinvkapwr_2 and of isobufsrc_1's A with a numpy sum of the input current of a hand-run deck over the same ramp (2%); A's edges differ by more than twice that, so a swap fails. tests/test_characterise.py.
   * - C9
     - low
     - Five non-standard library attributes were written without their define(), and the cells named a driver waveform "ramp" that no normalized_driver_waveform defined.
     - The kit's define() statements are carried for the attributes written, and a normalized_driver_waveform on the kit's axes holds the ramp that the decks drive. The wire_load groups stay out.
     - tests/test_kit.py and tests/test_liberty.py (defines written for exactly the attributes carried, garbled defines fail, the waveform equals v times the ramp of each slew for three threshold sets, rise and fall ramps that differ stop the writer, OpenSTA and Yosys read the result).
   * - C10
     - low
     - Grid files and reports/power_check.md named their runs "at uncommitted".
     - A run name gives the short commit and says "plus local changes" when the tree outside reports/ differs from it, or "no commit". The grids were refined again from the kit's axes at 9865e2d, and the verification and power reports were run at a commit.
     - tests/test_paths.py; tests/test_grids.py.
   * - C11
     - medium
     - Four mutants survived: the CLI's verify branch negated (make verify exited 0, simulated nothing and left the old report), the Liberty writer's error for an input-power group written twice replaced by ``pass``, a parse error naming the token kind instead of the token, and the minterm filter negated.
     - Verification fails unless it compares exactly the tables and points that the kit's function and the grid call for, on every cell and corner asked for.
     - tests/test_cli.py runs characterise, liberty and verify through the command line on a narrow grid and sees the report; a verification made to compare nothing exits 2. tests/test_liberty.py (an input-power group written twice), tests/test_logic.py (each parse message names the offending text; the minterms of six functions). Each mutant, applied to a copy, fails these tests.
   * - G1
     - medium
     - The still check of C4 judged the largest excursion of the output. On nand2_1 at tt_025C_1v80, A rising in 10 ps with B low lifts Y by 0.218 V (12% of the swing) through A's gate-drain capacitance, and Y comes back to the rail, so the refinement of nand2_1 stopped at all three CI corners on a point that is right.
     - A still point fails when the output ends more than a tenth of its swing from where it began. The excursion is still measured and printed with every point. A bump that returns is kept in the input-pin energy, since it is drawn from the supply.
     - tests/test_measure.py (ends 0.179 V and 0.181 V away, rising and falling, and a 0.9 V bump that returns) and tests/test_deck_runs.py (the nand2_1 point run in ngspice from the kit fixtures passes with its bump over a tenth; isobufsrc_1's SLEEP edge with A high still fails).
   * - G2
     - low
     - Icarus 13 reads a COND entry of an SDF file and does not apply it (its parser drops the entry), while a condition in Liberty syntax (A0&!A1) is a syntax error that discards the whole file, so every delay of the file falls back to its specify value.
     - sdf_cond is written as a Verilog expression, so the file is still read. The ring holds its mux selects steady, so no delay that the ring's period depends on comes from a conditional entry.
     - tests/test_sdf_cond.py writes the mux2_4 select groups, annotates an SDF with their conditions in Icarus and sees the unconditional A0 to X delay applied. With the Liberty conditions the same run reports an SDF error and keeps the specify value.
   * - G3
     - medium
     - Four grids filled an axis at 14 points with midpoints still over half the bound: inv_2 at ss_100C_1v60 at 2.07 on the load axis (A to Y cell_fall at 5 ns and 2.3 fF, -40.7 ps simulated against -42.8 ps interpolated, where the delay crosses zero and the 2 ps floor is the bound), inv_2 at ff_n40C_1v95 at 1.09, and isobufsrc_8 at 1.67 (ff_n40C_1v95, SLEEP to X cell_fall and fall_power at 40 fF) and 1.62 (ss_100C_1v60, A to X fall_transition at 3.4 ns). The thirteen intervals of inv_2's load axis at ss_100C_1v60 lay at 0.42 to 2.07, which the square-law model of the fix spreads evenly to 0.76.
     - A full axis that still misses has its interior points spread again so that every interval holds an equal share of the measured error, taken to grow with the square of the interval's log width, when that model predicts every interval within half the bound. The next round probes the spread axis. The kit's end points are kept, and its interior points may move. A grid that still misses is committed as refined and stands in signoff/pending as grid:midpoint:CELL/CORNER with its ratios.
     - tests/test_refine.py (spreads worked by hand in both orders, garbled ratios, a full axis that a spread mends is probed again, one that no spread mends fails) and tests/test_grids.py (a ratio of 1.01 on either axis without its row fails, a row with other ratios fails, a row for a clean or missing grid fails, a last round that names no commit fails, every committed grid against signoff/pending). The refine runs named in the grid files.
   * - G4
     - high
     - The step of a four-hundredth of the window crossed the 32 ps output edge of mux2_4 (S falling with A0 high and A1 low, 3.48 ns, 0.74 fF, ss_100C_1v60) in a few steps. The table held 36.66 ps where the verification run simulated 32.45 ps, and S to X rise_transition failed verification at 1.86 of the bound in ``make ci`` at 7e354ef, although refinement had found that grid clean.
     - A point whose output edge holds fewer than 20 steps (40 in verification) is run once more with the step cut to fit the edge. Verification at 80 moved the same mux2_4 edges by 0.05 ps at most against 40, for half as much CPU again.
     - tests/test_deck_runs.py (isobufsrc_1 at 1.5 ns and 0.5 fF: the rule within 0.5% of a run at a hundred-and-sixtieth of the edge, the window's share alone more than 1.5% off). reports/verify.md of the run named there.
   * - G5
     - high
     - ``make ci`` at 7e354ef took 25 minutes for characterisation and verification alone on 8 cores, because the one session of mux2_4 or isobufsrc_8 at a corner ran on one core long after the others had finished.
     - The plan of a cell and corner is cut between blocks into sessions of at most 400 transient points, the sessions with the most points times devices start first, and the parts are merged before assembly.
     - tests/test_characterise.py (blocks grouped at a limit and one point under it, every point once with the leakage in the first part, the session with more points or more devices first in both orders, a point returned twice fails). The CI time of the run named in the closing note.
   * - G6
     - high
     - The kit's SPICE subcircuit of the level shifter, driven as the deck drives it at tt_025C_1v80, never brings X below half the rail, so no fall table can be measured from it.
     - The netlist stage converts the shifter from the kit CDL and matches the result against the CDL's own transistors with Netgen.
     - tests/test_deck_runs.py (the kit SPICE with A falling leaves X above half the rail, and the converted CDL under the same deck falls to the rail) and tests/test_netlist.py.
   * - G7
     - medium
     - With sa, sb and sd dropped in the conversion, the shifter's netlist differed from the one that signoff converts from the same CDL, and signoff's arcs check at the supply pair found two grid points 5.9% and 11.5% away from its own runs.
     - The conversion drops only topography, area and perim, so both netlists are the same text, and the Netgen match holds mult, sa, sb and sd to the CDL as well as W, L and m.
     - tests/test_netlist.py (the converted lines, and a changed sa, sd or mult fails). signoff's arcs check in the CI run named in the closing note.
   * - G8
     - medium
     - At a four-hundredth of the window the shifter's energy at large loads jumped from load to load (fall_power at ss_100C_1v60 and 0.21 ns between 45.1 and 51.4 fJ from 0.92 to 1.18 pF), so refinement filled both axes with points and still failed.
     - cells.toml gives the shifter 1600 steps a window, with verification four times finer. 1600 and 6400 steps agree within 0.33 fJ there, and the grids of all four corners are clean with at most two points added.
     - The refine runs named in the grid files, and reports/verify.md. tests/test_energy_hand.py holds both supplies of the shifter at the pair, 0.1 ns and 0.549 pF, to a hand sum within 0.1% at 8000 steps a window. At the cell's own 1600 steps the tables are 0.38% high on the rise and 0.36% low on the fall there, which the same test lists as a miss.
   * - G9
     - high
     - Driving every cell into each leakage state from the other level put the A&SLEEP leakage of isobufsrc_1 645 times the bound away from its operating point, because a stacked node that only leakage reaches is still far from its level 100 ns on.
     - Only a cell that holds its state (``leakage = "driven"``, the level shifter) is driven into each state. The other cells hold the state from the operating point on, and their decks are unchanged.
     - tests/test_cli.py (the isobufsrc_1 verification through the CLI, which failed with every cell driven). tests/test_leakage_states.py (the shifter's two states at tt_025C_1v80 and at the pair differ by more than four times the bound, and each is within the bound of an operating point with the latch set by a nodeset).
   * - G10
     - low
     - Two points of the kit's driver waveform index at ss_n40C_1v60 differ only in the eighth significant digit, so the writer's seven digits wrote them equal and OpenSTA warned of a non-increasing table index in the written file. No CI corner or committed grid has such points.
     - An index is written with as many digits beyond seven as keep its points strictly increasing.
     - tests/test_liberty.py (such an index is written with eight digits, read back equal and read by OpenSTA with no warning) and tests/test_header.py (OpenSTA reads the library written at each kit corner with no warning).
   * - M1
     - low
     - The written ff_n40C_1v95 library gave ``input_voltage : "GENERAL"`` on 18 pins and ``output_voltage : "GENERAL"`` on 10 but defined neither library group, which the kit's header for that corner holds, and ss_n40C_1v60 was written the same way. OpenSTA and Yosys read the file without a message, so only a strict reader saw it.
     - The kit stage reads the corner's input_voltage and output_voltage groups, and the writer carries each group that the file's pins name, once in the merged file. ``make check-header`` reads each merged library of ``make ci`` back with liberty-parser and fails unless every template, driver waveform, voltage level, operating_conditions and voltage_map entry that an attribute or table names is defined in the header.
     - tests/test_header.py (every cell written at each of the sixteen kit corners from the kit stage's facts, every name resolved and each file read by OpenSTA with no warning, 18 and 10 pins naming the groups at ff_n40C_1v95; the check fails on one pin naming a group that the header lacks, on a missing level, template, waveform or voltage, a group defined twice, a table of unknown kind, a missing, garbled or empty file, and a library with no cell or with a cell that names nothing). tests/test_liberty.py (groups written for the pins that name them, a name that the kit lacks stops the writer, the merge rejects two groups under one name) and tests/test_kit.py (the groups read from the ff_n40C_1v95 header fixture, unreadable groups fail).
   * - M2
     - medium
     - With no cell marked dont_use, ABC maps OR functions onto lpflow_inputiso1p_1, and with the low-power cells excluded the ten cells hold no buffer, so ABC stops with "genlib library reader cannot detect the buffer gate" and a segmentation fault.
     - sky130_fd_sc_hd__buf_2 is characterised, the Yosys check excludes the low-power cells with ``abc -dont_use`` as the flow's sky130hd platform does, and the mapped netlist is proved equal to the RTL.
     - ``make check-yosys`` in ``make ci`` maps tests/cases/small_design.v onto each merged library of the CI corners with the lpflow cells kept out, and proves the result equal to its RTL with the written Verilog models. tests/test_yosyscheck.py (a wrong model fails the proof, a kept-out, missing or unknown cell fails, a Yosys warning fails, and the check fails with buf_2 kept out, on ABC's "cannot detect the buffer gate").
   * - M3
     - low
     - signoff/egris_lsbuf.toml repeated the specification's limits and the pair corner's voltages in its own text, with no locked copy, so a change in the lock would not have reached the pair's sign-off.
     - signoff/egris_lsbuf.limits.toml is copied from the lock and included by signoff/egris_lsbuf.toml, which no longer sets limits, voltages, the parameter lowlv or the unlike_kit reason of its own.
     - ``signoff lock`` and the lock check of ``signoff run signoff/egris_lsbuf.toml`` in .ci/run.
   * - M4
     - low
     - The supply-pair library egris__tt_025C_1v80_lowlv1v20.lib named its operating_conditions and default_operating_conditions tt_025C_1v80, as the base corner's library does, so OpenSTA's reports of the two files could not be told apart.
     - The kit stage names the pair's conditions after the pair, at the pair's voltage of the rail that powers the outputs (VPWR) and at the pair's temperature, with nom_voltage and nom_temperature to match, and fails when the base corner's conditions do not give that rail's voltage and the pair's temperature. ``make check-header`` requires the default operating_conditions of each library to carry its corner's name.
     - tests/test_pairs.py (the written pair library's conditions name, default, voltage and temperature equal the pair's definition and kit facts, and in the ngspice run the deck's VPWR source and .temp; the same file with the base corner's name fails; a pair that sets VPWR moves the voltage; base conditions at 1.81 V or 25.5 C and an output rail missing from the voltage_map fail; OpenSTA reads the pair library alone and beside the base corner's with no warning). tests/test_header.py (conditions named after another corner fail the check).
   * - M5
     - medium
     - Verification of the three CI corners and the pair took 2,305 CPU seconds of sessions against 1,258 for their characterisation in the run of scripts/bench_stages.py at 8b45584, because every verification point ran its whole window at a sixteen-hundredth and a point with a short output edge ran the whole window again at a fortieth of that edge. ``make test`` also wrote the typical library again beside ``make ci``.
     - Each verification point finds its window at half the characterisation's step count, then runs the input and output edges again at a sixteen-hundredth of the window, cut to a fortieth of a short output edge, and takes the settling tail from the first run, with the load's charge taken over each run's own part of the swing. A ramp that outlasts the output edge by more than a quarter of the window is run again at the characterisation's step rather than carried on at the finer one. A cell and corner is verified in one session. ``make test`` builds the typical library only when it is missing.
     - tests/test_verify_split.py (both runs against one run of the whole window at the finer step, within a tenth of the bound on clkinvkapwr_2 and isobufsrc_1; without the load's charge taken over each run's part, 0.38 and 0.16 fJ off). tests/test_decks.py (the step counts of both runs, the level shifter's included). tests/test_makefile.py. reports/session_cost.md (the CPU of each stage in the stage runs at 8b45584 and 7b2960c; the ratio of every verified table and every verification figure of the run at 7b2960c against scripts/verify_whole.py, one run of each whole window at the finer step, on the same libraries; the CPU and the ngspice iterations of both stages side by side in one pool). The cost is not below characterisation's (1.13 times its ngspice iterations at 7b2960c) and stands in signoff/pending as budget:verification-cpu.
   * - M6
     - low
     - Three mutants survived: the kit stage's error for an empty cell list replaced by ``pass`` (a kit file with no cells was written), the netlist stage's check of Netgen's JSON report made to pass a bad net (no test reached that check alone, because every seeded netlist fault failed first on the log's final result), and the line count of the reference CSV's rows in the coverage report started at 4 instead of 2.
     - None in the code, which was right on all three paths. Each path now has a test.
     - tests/test_kit.py (an empty cell list fails and writes no kit file), tests/test_netlist.py (the log of a matching Netgen run with one bad net in its report fails, and passes with the net taken out; the same report with one bad element or one property error in place of the net fails, which also kills the check with either of those dropped, two mutants that survived the whole suite when the first three tests were written), tests/test_coverage.py (a garbled own_ps on line 2 or line 3 names that line). Each mutant, applied to the code, fails these tests. The Netgen mutant was applied both as the report's error replaced by ``pass`` and as the bad nets dropped from the check.
   * - M7
     - medium
     - A point's energy was summed to the end of its window, and a window that is doubled holds more of the slow tail after the settling threshold, so the energy grew with the window and a point that two runs settled in different windows moved. The still edge of isobufsrc_8 at ss_100C_1v60 (SLEEP falling at 0.01 ns with A low) took 12.24, 12.52 and 12.76 fJ in windows of 0.78, 1.55 and 3.1 ns, and still drew 2.3 nA 60 ns after its edge against 8.7 pA before it. Its table's ratio went from 0.085 to 0.330 of the bound between the verification runs of the stage runs at 8b45584 and 6dbe905.
     - The energy ends at the settling time, the last time that the drawn current falls through the settling threshold (0.1% of its largest departure plus 1 nA), and the load's charge is taken up to the same time. The same still edge takes 12.12, 12.14 and 12.14 fJ in the three windows (a probe copy of the template that printed both sums from the same runs). The window is still extended until the output and the current have settled, and the current is still not back to leakage at that point, which signoff/pending keeps as method:settle-window.
     - tests/test_deck_runs.py (two points of nand2_1 whose window grows by more than 1 ns hold their energies within 0.025 fJ; with the template of dc559dd they differ by 0.046 and 0.093 fJ). tests/test_energy_hand.py (each hand sum runs to its own settling time, found on its own samples). tests/test_measure.py (the load's charge is taken at the settling time, with the output there and at the window's end unequal in both orders). reports/session_cost.md (the verification of the stage run at 7b2960c against a run of the whole window at the verification's step, on the same tables: no table's ratio moved by 0.05 and no figure by a tenth of its bound).
   * - M8
     - low
     - ngspice's ``meas`` keeps seven significant digits, and a charge meter stands at its pre-edge current times 1e12 ohm before the edge, so a meter read whole by ``meas`` loses a charge that is small against that offset. A stand-in cell drawing 1 uA beside a 9 fC pulse (a meter at 1e6 V) gave 0 fJ in a first version of the read at the settling time. At dc559dd the verification's split read the meters whole; the largest pre-edge draw of the CI cells, isobufsrc_8 at ff_n40C_1v95 with 99 pW (a meter near 50 V), leaves at most 0.01 fJ there.
     - Each meter and the input's charge are read by ``meas`` as their rise from the start of the run.
     - tests/test_deck_runs.py (the stand-in's 16.2 fJ within 1%, in a characterisation deck and in a verification deck).
   * - M9
     - medium
     - Verification's finer run cut its step to a fortieth of the output edge that the coarser first run measured, and that run draws a fast edge a few per cent longer, so the step rule did not hold on the finer run's own edge. At b269a45 all 1,591 points of the CI corners whose step the cut set held fewer than 40 steps on that edge (38.6 at the median, 28.8 at the fewest, on mux2_4 at ss_100C_1v60), and so did 75 points whose step the window's share set. No verification figure moved by a tenth of its bound against a run of the whole window at the finer step, so the shortfall was in the rule, not yet in a figure.
     - The finer run cuts its step to a forty-fourth of the first run's edge, checks the count on its own edge, and runs again with the step cut to a forty-fourth of that edge where it falls short, at most twice; a point that still falls short fails the stage with the edge and step it had.
     - tests/test_deck_runs.py (a point of isobufsrc_1 at tt_025C_1v80 that held 37.2 steps fails the check with the cut at a fortieth and no repeat, and passes with the repeat and with the spare). tests/test_decks.py (every block with an output edge carries the cut, the check and the repeat). tests/test_sessions.py (such a failure is reported as an edge with too few steps).
   * - B1
     - medium
     - At the plan's 10 ps maximum step, the period of the isobufsrc_1 ring with every stage selected lay 0.79%, 0.37% and 1.19% above its 2 ps figure at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, against the plan's 0.3%. At ff_n40C_1v95 the periods lock to whole counts of the step, so stage 1's two-vector solution is 80.00 ps at 10 ps and 77.80 ps at 2 ps, and the spreads of the non-inverting rings there reach 4.57 ps.
     - None at first. The step was the specification's, and the ring check passed because its direct delay came from the same runs. signoff/pending held it as method:ring-step until T2 set the step by measured convergence.
     - Probe runs with the ring template of 2fca3c3, at 10 and 2 ps at the three corners and at 5 and 1 ps at ff_n40C_1v95 (the manual's Ring bench section). No test.
   * - B2
     - low
     - A run of the isobufsrc_1 ring at ff_n40C_1v95 that ended at 14.245 ns stopped with "timestep too small" on its last point, so the full run failed. The same run ending at 14.25 ns did not.
     - Each run's length is rounded up to a whole count of maximum steps. A session that still stops that way fails, as before.
     - The full run at 0f671f8 (18 sessions at the three CI corners, none stopped) and the probe runs of that configuration, one of four plain lengths failing and none of four rounded ones. No test.
   * - V1
     - low
     - The Verilog models first gave their specify delays in ns with three decimals. Yosys reads a path with a polarity (``+=>``) only with ``read_verilog -specify``, and then warns that each fractional delay is replaced with a string, so the Yosys check, which fails on any warning, could not read them.
     - The delays are written in whole picoseconds under a timescale of 1 ps, still clipped into the intersection of the corners' ranges.
     - ``make check-yosys`` reads every model that a mapped netlist uses with ``-specify`` and fails on any warning (tests/test_yosyscheck.py). tests/test_verilog.py reads the written delays back in whole picoseconds.
   * - P1
     - medium
     - With the supply pair's library read before egris__tt_025C_1v80.lib, OpenSTA linked the level shifter to the pair's library but timed it with the tt library's tables, and report_dcalc named the linked library beside the other's values. The path of the shifter, inv_2 and buf_2 missed ngspice by -10.4% on the rise and -35.1% on the fall (A falling: 211 ps from the tt tables against the pair's 387 ps).
     - The path check fails when a cell of a path is in two of the libraries that it reads, and the shifter's path at the pair reads the pair's library alone, driving a stated load. The power-intent check still reads both libraries, which decides only which cells are inserted.
     - tests/test_timedpath.py (an OpenSTA report that finds a cell in two libraries fails). The run of ``make check-paths`` at 91488e9 (reports/paths.md).
   * - D1
     - high
     - The lock gained six limits files, and its egris_lsbuf.limits.toml went from one supply pair to five (tt_025C_1v80 with LOWLVPWR at 1.2, 1.4 and 1.6 V, ss_100C_1v60 and ff_n40C_1v95 at 1.2 V), so signoff's lock check failed every run and the pair configuration named four corners that nothing built.
     - Every locked file is copied in by ``rsync -rl --exclude pending`` and never edited. The four new pairs are built as the first was: corners/pairs.toml, grids refined at each, ``make pairs``, the configuration, the Verilog delays inside every pair's range, and a timed path and a Yosys read at each pair.
     - ``signoff lock``, run first by every signoff run (8 of 8 files). tests/test_pairs.py (corners/pairs.toml, signoff/egris_lsbuf.toml and make pairs hold exactly the lock's pairs with its voltages, temperatures and lowlv; a pair left out of each, a supply moved by 0.01 V and a library of another corner are found). ``make pairs`` (reports/verify_pairs.md, 40 tables at the five pairs, none over the bound), ``make check-paths`` (reports/paths.md, the shifter within 0.45% at every pair), ``make check-yosys`` and tests/test_exit_status.py (either of two pairs failing fails the command, in both orders).
   * - D2
     - medium
     - The power-intent check read the pair tt_025C_1v80_lowlv1v20 at all three CI corners, so at ss_100C_1v60 and ff_n40C_1v95 OpenROAD inserted a shifter characterised at another corner.
     - Each CI corner reads its own pair at the 1.2 V of PD_LOW, and the check fails on a pair of another corner, or on no pair or two for a corner.
     - tests/test_upfcheck.py (test_each_corner_reads_its_own_pair, the pair of a corner found from the list in both orders, a corner with none or two, each corner given its own pair by the command). ``make check-upf`` inserts lpflow_lsbuf_lh_isowell_4 from egris__ss_100C_1v60_lowlv1v20 and egris__ff_n40C_1v95_lowlv1v20 at those corners. The UPF's other domains stay at 1.8 V at every corner, which the check does not hold to the corner's VPWR.
   * - D3
     - medium
     - At the new pair ff_n40C_1v95_lowlv1v20, signoff's arcs check failed the level shifter's fall_capacitance of A: 4.095 fF written against 5.541 fF of charge until A settles, 1.353 times it against its factor of 1.35. The design takes the charge over A's own ramp, and the rest flows while X falls after the ramp has ended.
     - None in the design, whose definition keeps the later charge out because a delay calculator does not see it. The item stands in signoff/pending as a tool: row, so egris_lsbuf ends OPEN, and egris.pending lets an arcs item stand only for the figures that signoff compares roughly.
     - tests/test_energy_hand.py (at the ff pair, the table's rise and fall capacitance within 2% of a hand run over A's own ramp, 4.082 fF on the fall, and the settled fall charge 1.3 times that or more, 5.539 fF). tests/test_pending.py (a capacitance, leakage or energy item of the arcs check may stand; a delay or slew item, a wildcard, a missing or extra part may not).
   * - D4
     - low
     - signoff/pending held budget:verification-cpu and method:settle-window after the design had taken the measure that the stage runs meet (the CPU of the two stages of scripts/bench_stages.py on a clean tree) and the settling rule that the project runs (the drawn current within 0.1% of its largest departure plus 1 nA).
     - method:settle-window removed; the low-supply case of isobufsrc_8 goes with the corner sample. budget:verification-cpu was removed on the stage run at 7b2960c and stands again on the stage run at ef96442, after the cut of D5 took characterisation's extra model loads away.
     - reports/session_cost.md gives the stage run at 7b2960c (0.81 of characterisation's CPU, 38.6 CPU-minutes against 40) and the one at ef96442 on 8 workers (1.13, 86.8 CPU-minutes, on a day when the typical library took 12.8 CPU-minutes against 5.9) beside the side-by-side figures. tests/test_deck_runs.py and tests/test_measure.py cover the settling rule (rows M7 and M8).
   * - D5
     - high
     - The review ran .ci/run at 34cf361 on a clean clone pinned to two cores in 45.0 minutes and 85 CPU-minutes, with about 26 CPU-minutes of planned work still to come against the 60 minute limit (the design review's T3). Characterisation cut every plan over 400 points into sessions that each load the models again, 57 sessions for 33 cells and corners, which buys nothing on two workers, and five tests ran a session or a read that a stage or another test had already made.
     - A plan is cut only where it holds more than one worker's share of its corner's work (33 sessions on two workers), and the five tests read what make lib, test_pairs or the clean copy had already built. No check or point was cut. The two-core runs are recorded in reports/session_cost.md.
     - tests/test_characterise.py (a plan is cut just past one worker's share and not at it, unequal plans in both orders, one worker cuts nothing, and the share is each corner's: two workers run every plan whole, four cut only the largest). The tables of every cell at tt_025C_1v80 from whole sessions equal those of the cut sessions in all 12,532 values. .ci/run at 257cea6 on two cores took 75.0 minutes and 129.7 CPU-minutes, and at 34cf361 beside it 74.5 minutes and 127.7 CPU-minutes, so the machine was 1.5 times slower that day than in the review's run and the limit is missed on both; signoff/pending holds budget:ci-two-cores.
   * - D6
     - low
     - Of the sixteen mutants drawn with the seed 20261221, one lived: ``egris ring run`` returning 1 instead of 0 after a good run passed the whole suite, because no test called the command; only ``make ring`` in CI would have stopped.
     - A test of each entry point's exit status on success and on failure, with its stage stubbed.
     - tests/test_cli.py (ring run of the sample returns 0 with ring.run stubbed, a failing run and a run without corners or with a cell outside the sample return 2, the full plan takes the six cells under test). tests/test_exit_status.py (kit, kit at a pair, kit-corners, netlist, grid-init, refine, merge and verilog return 0 and 2; the mains of coverage, icarus, powercheck, sdf, timedpath, upfcheck, yosyscheck and pending return their status). Each test was run against its mutant applied to a copy of the code and failed there; characterise, liberty, check-header, verify and ring check and solve were already held by tests beside their stages.
   * - D7
     - low
     - README called main "this release", but no release is cut while signoff/pending holds a row.
     - README says what main carries and that no release has been cut.
     - README.md, read after the change.
   * - T1
     - high
     - The project ran ngspice in its default mode, while the kit's start-up file and signoff use ``ngbehavior=hsa`` and ``ng_nomodcheck``. Rerun in the kit's mode at ff_n40C_1v95, a probe at 160 off-grid points found the CI library 1.2% slow on average, worst 0.74 of the bound (clkinvkapwr_2 A to Y rise_transition, 3.7%), and five leakage states 4.57% high against the 5% bound.
     - Every ngspice run reads the kit's spinit, copied unchanged into its run folder as .spiceinit by egris.sessions.batch, and the cache key holds the file's text, so no result of the default mode is reused. Every grid was refined again and the libraries, samples and reports were rebuilt in the kit's mode.
     - tests/test_kit_mode.py (a run folder holds the kit's file and ngspice reports ``hsa``, a missing or empty file fails, the key follows the file, and one point of clkinvkapwr_2 at ff_n40C_1v95 run in both modes: the default mode's rise_transition 2.2% and its leakage with A high 4.57% above the kit's, each held within 0.4 points). The ``make ci`` stages at 1da0b3e against .ci/run at 8566450: reports/verify.md and reports/verify_pairs.md give every table's ratio before and after (no change at tt_025C_1v80, at most 0.16 of the bound at ss_100C_1v60 and 0.03 at ff_n40C_1v95), and reports/coverage.md the kit medians (ff_n40C_1v95 12.08 to 11.64%) and signoff's largest arcs difference (ff_n40C_1v95 0.60 to 0.42 of its bound).
   * - T2
     - high
     - The ring's 10 ps maximum step made the all-selected period of isobufsrc_1 0.82%, 0.38% and 1.10% longer than at 1 ps at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and the ring check passed because the direct delays, taken from the same runs, moved with the solved ones. Against runs of the same configurations at 1 ps with Gear's method, 248 of the 270 solved, corrected and direct delays of the six rings at the three CI corners lay outside 0.2 ps or 0.2%, whichever is larger, and the corrected delays of inputiso1p_1 at ff_n40C_1v95 up to 2.94 ps (probe runs at 05f287b, named with local changes to tests and the report writer).
     - The maximum step is 4 ps with the trapezoidal rule, the cheapest of the steps and methods tried that holds every figure within that limit of the 1 ps run (there the same period is 0.035%, 0.014% and 0.066% long). A ring's configurations are cut into one session for each of its share of the workers, and the parts are merged into one stored run with their CPU summed and their count.
     - reports/ring.md, Maximum time step: ``scripts/probe_ring_step.py`` at fa93cce against the 1 ps run at f66f2be, all 270 figures within the limit, the worst 0.74 of it (stage 1 of clkinvkapwr_2 at ff_n40C_1v95, solved delay 0.147 ps off). tests/test_probe_ring_step.py (a figure just past 0.2 ps and just past 0.2% on both sides of the larger of the two, a moved residual, a missing, cut, garbled or incomplete run). tests/test_ring.py (every configuration in exactly one part, parts that merge into the run of one session, a failed part or session that leaves no file and removes an earlier one). tests/test_sdf.py (the deck differs from the earlier one in the step, the method and the first guess alone). The CI sample misses its 12 CPU-minutes at the new step (18.7 CPU-minutes at dd097f2), which signoff/pending holds as budget:ring-sample. The full run at c8bd48f at the new step (reports/ring.md): all 90 gates within their bound, the worst at 0.10 of it, every spread between 0.01 and 0.37 ps; the Icarus check at 2a10c5c on it passes all 18 rings, 1 of them within the 3% goal (reports/icarus.md).
   * - W1
     - low
     - The opening paragraphs did not say that the tables omit layout parasitics, which the kit's netlists lack.
     - Both now say it.
     - The eleven cells' kit SPICE, read: no C, R, ad, as, pd or ps.
