Design review
=============

Each finding against the design is kept here with its failing case, its severity, the fix that the design now carries, and the test or run that covers it. Findings 1 to 10 came from the first review of the plan. R1 to R4 came from a second review, which read the plan and the specification without simulating. E1 and E2 were found while the characterisation core was built.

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
     - Not built yet: the ring bench stands in signoff/pending as plan:ring-bench.
   * - 2
     - high
     - clkinvkapwr_2 ring at ss_100C_1v60: the four-vector solution gives 44.27 ps against a direct 46.94 ps, 2.68 ps off against a 2.35 ps bound. The error is Mux1's A0/A1 residual.
     - The figure held to the bound is the solved delay less the residual measured from Mux1's own crossings in the same runs.
     - Not built yet (plan:ring-bench).
   * - 3
     - high
     - OpenSTA's write_sdf leaves the typical field empty, so Icarus keeps the specify fallbacks without a word and the ring period comes out 65% slow.
     - SDF is written with -include_typ, Icarus runs with -gspecify -ginterconnect, sdf_cond is a Verilog expression, and the Icarus stage fails unless a probe instance shows an annotated delay.
     - Not built yet (plan:ring-sdf, plan:icarus-period). The Liberty writer already gives each conditional arc its sdf_cond as a Verilog expression (tests/test_liberty.py, the mux2 case).
   * - 4
     - high
     - Specify delays from the middle of the tt table fall below the smallest ss_100C_1v60 entry for 19 of 38 tables.
     - Each specify delay is chosen inside the intersection of the table ranges over the configuration's corners.
     - Not built yet (plan:verilog).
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
     - Not built yet (plan:supply-pairs).
   * - 10
     - medium
     - The doubled input-pair length of the level shifter moves its delays by 2 to 4% at its largest load, so a large-load sample passes the fault.
     - The netlist stage matches its output against the kit source with Netgen on every run, and verification compares direct runs with the written file.
     - tests/test_netlist.py (a doubled L, a changed W, a changed multiplier and swapped nets all fail on both cells). The CDL conversion of the shifter and its fault are not built yet (plan:fault-lsbuf-length).
   * - R1
     - medium
     - A supply pair with VPWR 1.8 V and LOWLVPWR 1.2 V would carry the kit's voltage_map, which gives LOWLVPWR the value of VPWR, so the written library would declare 1.8 V on a pin that the deck drives at 1.2 V.
     - For pair corners the LOWLVPWR voltage_map entry and the shifter's input-voltage attributes are taken from the pair's corner definition, the value that drives the deck, with a test that the two are equal.
     - Not built yet: the rule stands in the plan:supply-pairs row.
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
