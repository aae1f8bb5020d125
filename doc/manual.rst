Egris reference manual
======================

Egris characterises sky130_fd_sc_hd cells with ngspice and writes one Liberty file per cell and corner, merged per corner. Every table value comes from the project's own transient runs on the kit's SPICE subcircuit (for the level shifter, on its CDL, converted) and the combined sky130 model library (libs.tech/combined/sky130.lib.spice, with the corner's process section). Neither netlist holds any of the layout's parasitics (wiring capacitance and junction areas), so the tables describe the cells before layout. Netlists re-extracted from the layout are left to a later release. The kit's Liberty is read for its header, its voltage_map, the cells' pg_pin groups, pin roles and attributes, its define() statements, and the axes of each cell's delay tables and of the library's driver waveform. The kit's LEF gives the area.

Flow
----

=============  =====================================================  ===========================================
Stage          Reads                                                  Writes
=============  =====================================================  ===========================================
kit-corners    the kit's Liberty headers                               corners/kit.toml (generated)
kit            kit CDL, Liberty of the corner, LEF                     build/kit/CORNER.json
netlist        kit SPICE and CDL                                       build/netlists/CELL.spice, build/netgen/CELL
grid-init      build/kit/CORNER.json                                   grids/CELL/CORNER.toml (generated)
refine         grid, kit facts, netlist                                grids/CELL/CORNER.toml, with the points added
characterise   grid, kit facts, netlist, templates/session.sp.j2       build/tables/CORNER/CELL.json
liberty        tables, kit facts                                       build/lib/CORNER/CELL.lib
merge          the per-cell files of a corner                          build/lib/egris__CORNER.lib
check-header   build/lib/egris__CORNER.lib of each corner given        nothing, and exit 2 on a name that is missing
verify         the written per-cell file, a verification session       build/verify, reports/verify.md
verilog        tables and kit facts of the corners given               build/verilog/CELL.v
sdf            stored ring runs, merged libraries, Verilog models      build/ring/CELL/CORNER.sdf, .v and .open.v
icarus         the above and the SDF                                   build/runs/icarus-CELL-CORNER, a report
=============  =====================================================  ===========================================

The kit stage hands liberty-parser the kit's Liberty with every cell group left out except those of the cells named. On this machine the stage took 5.0 to 6.2 s a corner with the whole file and 0.5 to 0.7 s with the cut, and the facts of the sixteen corners and the pair built both ways were equal. Braces and cell names inside strings and comments are not counted, and unbalanced braces stop the stage.

A cell whose CDL ports and Liberty pins disagree stops the kit stage with both lists. The netlist stage copies the kit's subcircuit unchanged and matches it against the CDL with Netgen, device by device (type, W, L, multiplier, connections). Parallel devices of equal W and L are merged, so three W = 1 um devices equal one m=3 device. Any property error stops the stage, and ``make check-netlist`` runs the match for every cell.

The level shifter (``netlist = "cdl"`` in cells.toml) is the exception described under Level shifter and supply pairs.

Sessions
--------

An ngspice session loads the models once and loops with ``alter`` over the timing points of each arc, state and edge, then the input-pin edges that leave the output still, then the leakage states. The plan of one cell and corner runs in one session unless its work, counted as points times the devices of the netlist, exceeds one worker's share of the work of its corner (the corner's total over EGRIS_JOBS). Such a plan is cut between blocks (one arc, state, edge and point set each) into sessions of at most 400 transient points, and the first holds the leakage states. Each part loads the models again, about 9 s of CPU, so on two workers every plan of the CI corners runs whole (33 sessions, where the cut of every plan over 400 points made 57), and on eight workers only isobufsrc_8 and mux2_4 are cut. The share is taken over the corner and not over the run, so that ``make lib`` at tt_025C_1v80 and ``make ci`` at the three CI corners cut the typical corner alike and ``make ci`` finds its sessions in the cache. The pool starts the sessions with the most work first, counted as points times the devices of the netlist. A block is never cut, and the points of the parts are merged before any table is assembled, so a point that two parts return stops the stage. Every input is a PWL source changed through ``alter @v_PIN[pwl]`` with a vector, because ``alterparam`` and ``reset`` keep the parsed breakpoints. A list of one value is written as a two-element vector, because a one-element vector is a scalar that cannot be indexed.

The input is a straight ramp of full-swing time S times slew_derate_from_library divided by the share of the swing between the slew thresholds (S / 0.6 for 20 to 80%), all read from the kit header. The first window of a point is the ramp plus 100 ps plus 6.9 times a drive resistance from cells.toml times the load and 5 fF. It is doubled, at most four times, until the output is within 0.1% of its rail and the supply current has come back to its value before the edge, within 0.1% of its largest departure from it plus 1 nA. A point that has not settled after the last extension stops the stage. The energy of a point ends at its settling time, the last time that the drawn current falls through that threshold, and not at the end of the window. A window that is doubled holds more of the slow tail that follows the threshold, and summed to the window's end that tail made the energy grow with the window: the still edge of isobufsrc_8 at ss_100C_1v60 (SLEEP falling at 0.01 ns with A low) took 12.24, 12.52 and 12.76 fJ in windows of 0.78, 1.55 and 3.1 ns, against 12.12, 12.14 and 12.14 fJ to its settling time, and that edge still draws 2.3 nA 60 ns after the edge against 8.7 pA before it (a probe copy of the template at dc559dd that printed both sums from the same runs, on the characterisation grid at ss_100C_1v60, and a 60 ns run of that point). Where two runs of a point settled in different windows, a table's ratio moved with the window: SLEEP when !A fall_power of that cell went from 0.085 to 0.330 of the bound between the verification runs of the stage runs at 8b45584 and 6dbe905. tests/test_deck_runs.py runs two points of nand2_1 whose window grows by more than 1 ns when the margin does, and holds their energies within 0.025 fJ; summed to the window's end, as at dc559dd, they differ by 0.046 and 0.093 fJ.

The maximum time step is a four-hundredth of the window at every point. A point whose output edge, between the slew thresholds, is shorter than 20 such steps is run once more with the step cut to a twentieth of that edge. The edge of that second run is not measured again, and it is a little shorter than the first run's: of the 5,903 points of the CI corners that the rule ran again, 5,521 held fewer than 20 steps on their own edge, 19.95 at the median and 16.2 at the fewest, on mux2_4 at ss_100C_1v60 (a probe of the decks of b269a45). A slow input can drive a fast output edge through a buffered stage, so the window's share alone crossed the 32 ps rising edge of mux2_4 (S falling with A0 high and A1 low, 3.48 ns, 0.74 fF, ss_100C_1v60) in a few steps and gave 36.66 ps, where the verification run of ``make ci`` at 7e354ef simulated 32.45 ps and failed the table at 1.86 of the bound. With the rule the same point gives 32.30 ps, and 32.23 ps at the verification step, and on isobufsrc_1 at 1.5 ns and 0.5 fF the rule is within 0.5% of a run at a hundred-and-sixtieth of the edge, where the window's share alone is 2% off (tests/test_deck_runs.py). Integration uses Gear's method, because trapezoidal steps ring in the supply currents of a settled cell: at 0.3955 pF the kit-power current of clkinvkapwr_2 alternated by 2.2 uA from step to step 8 ns after its edge, with the output already at 1e-6 V.

Each supply and input source drives a charge meter, a B-source that copies its current into 1 pF with a 1e12 ohm bleed. The meter is integrated by the simulator in the same steps as the circuit, so the charge balances to the step. At the operating point the bleed carries the source's whole current, and its time constant of 1 s holds that current through a window of nanoseconds, so the meter reads the charge drawn above the draw before the edge. Leakage is taken out there and nowhere else: a stand-in cell drawing a steady 1 uA beside a 9 fC pulse gives the pulse's 16.2 fJ within 1% (tests/test_deck_runs.py), where subtracting the leakage again would have cost about 1.8 fJ a nanosecond. Summing the sampled currents after the run does not: at 0.4 pF the internal energy of clkinvkapwr_2 came out 11.08 fJ against 13.02 fJ from a 1 ps hand-run deck (tests/test_energy_hand.py).

Sessions run one a worker in a local process pool, each in its own folder build/runs/PID-worker-N with ``set num_threads=1`` and OMP_NUM_THREADS=1. A result is cached as build/cache/HASH.json under the SHA-256 of the rendered deck, the netlist text, the content of every file of the combined model library, the ngspice version line and the text of the kit's ngspice start-up file. An ngspice error, a failed ``meas``, a missing or unparsed value, or an unsettled point stops the stage with the cell, corner, point and log path, and caches nothing. The deck and log of a failed session are copied to build/runs/failed/KEY (the first 16 hex digits of the cache key), and that is the log named, because the next session reuses the worker folder. The first failure stops the pool from starting further sessions.

Every ngspice run of the project reads the kit's own start-up file, libs.tech/ngspice/spinit, which sets ``ngbehavior=hsa`` (HSPICE compatibility, which the file's comment gives as the BSIM treatment of ``nf`` against ``W``) and ``ng_nomodcheck``. egris.sessions.batch copies the file unchanged from the kit into the run folder as .spiceinit, which ngspice reads from its working folder before the deck, and every stage and script runs ngspice through it: characterisation, verification, leakage, the power check, the ring, timed paths, scripts/bench_sessions.py and the hand decks of the tests. A missing or empty file stops the run. ``signoff`` runs its own simulations in the same mode. The default mode reads the same models differently. On one point of clkinvkapwr_2 at ff_n40C_1v95 (A falling in 0.15 ns into 20 fF) it gives a rise_transition 2.2% longer and the leakage with A high 4.57% higher than the kit's mode (tests/test_kit_mode.py). Every grid was refined again in the kit's mode, each refine from a clean tree at 2b617e7 or abbf22e. Refinement added one slew to clkinvkapwr_2 at ss_100C_1v60, where its first round found 1.83 of half the bound, and spread the full slew axis of isobufsrc_8 at ss_100C_1v60 again (1.03 before, 0.92 after), and it left the other 36 grids as they were. Against .ci/run on a clean clone of 8566450 in the default mode, the ``make ci`` stages at 1da0b3e in the kit's mode moved no table's verification ratio at tt_025C_1v80 or at the three pairs there, and at most 0.16 of the bound at ss_100C_1v60 (clkinvkapwr_2 fall_power, on its new slew) and 0.03 at ff_n40C_1v95. The kit medians went from 11.51, 22.08 and 12.08% to 11.51, 22.02 and 11.64% at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 (reports/verify.md and reports/coverage.md set every figure beside the earlier one).

Level shifter and supply pairs
------------------------------

The kit's SPICE subcircuit of lpflow_lsbuf_lh_isowell_4 ties the sources of its output and input-pair pull-downs to the internal net a_424_82#, which no port reaches, so X never falls in ngspice. The netlist stage converts the cell from the kit's CDL instead. Each M line becomes a call of the model subcircuit with the ``sky130_fd_pr__`` prefix, the layout-only parameters topography, area and perim are dropped, and m, w, l, mult, sa, sb and sd are kept. signoff converts the same CDL for the cell's ``schematic``, and with these rules the two netlists are the same text. While sa, sb and sd were dropped, signoff's arcs check at the supply pair found two grid points 5.9% and 11.5% away from its own runs (fall transition at 0.549 pF and rise transition at 16.6 fF) with the conversion of 86342bf. The converted netlist is read back for Netgen as M lines of the CDL's device classes and matched against the CDL's own M lines, with the layout and stress parameters deleted on both sides and zero tolerance on W, L and m, so a length changed by the conversion ends in "property errors" and stops the stage.

The cross-coupled stage holds its state, so cells.toml marks the cell ``leakage = "driven"``: in each leakage state every input holds the other level for 10 ns and is then driven into the state, and the supply power is averaged from 100 to 200 ns. The other cells hold the state from the operating point on, because driven into it, a stacked node that only leakage reaches is still far from its level in the window, which put the A&SLEEP leakage of isobufsrc_1 645 times the bound away from its operating-point value. The internal energy of an edge sums the charge of every supply with a positive voltage (LOWLVPWR, VPWR and VPB), each times its own voltage. The cell also sets ``steps_per_window = 1600``: at a four-hundredth of the window its energy at large loads jumped by up to 6.3 fJ from one load to the next (fall_power at ss_100C_1v60, 0.21 ns, 0.92 to 1.18 pF), where 1600 and 6400 steps agree within 0.33 fJ. Verification keeps four times the cell's count.

A supply pair is a corner of its own, defined in corners/pairs.toml by a kit corner, the supplies that it sets apart from the kit's voltage_map and the cells that it holds. Its name is the kit corner's with the kit's suffix for a low input rail, and the kit stage fails when the suffix does not give the value. The pair's kit facts are those of its base corner with the pair's values in the voltage_map, so the deck drives A to LOWLVPWR, takes A's thresholds from that rail, and the written library declares LOWLVPWR at the voltage that drove the deck (tests/test_pairs.py). The kit stage fails when a pair puts an input rail outside the cell's input_voltage_range or an output rail outside its output_voltage_range. The library is named egris__CORNER, and its operating_conditions and default_operating_conditions carry the pair's name, so OpenSTA's reports tell it from the base corner's library. Their voltage and nom_voltage are the pair's voltage of the rail that powers the outputs of the pair's cells (VPWR), and their temperature is the pair's, so the conditions are those of the deck. The kit stage fails when the base corner's operating_conditions do not give that rail's voltage and the pair's temperature (tests/test_pairs.py). ``make pairs`` characterises and verifies the pairs into reports/verify_pairs.md, and signoff/egris_lsbuf.toml signs them off with ``unlike_kit``, LOWLVPWR from a corner parameter through ``bias`` and A's level through ``levels``. The pairs are the five of the locked egris_lsbuf.limits.toml, and tests/test_pairs.py holds corners/pairs.toml, the configuration's corners and the PAIRS of the Makefile to that file's names, voltages, temperatures and lowlv.

==========================  ======  ========  ===========  ===============================================
Pair                        VPWR    LOWLVPWR  Temperature  Grid
==========================  ======  ========  ===========  ===============================================
tt_025C_1v80_lowlv1v20      1.8 V   1.2 V     25 C         kit axes of tt_025C_1v80
tt_025C_1v80_lowlv1v40      1.8 V   1.4 V     25 C         kit axes, and a slew of 0.9879851 ns
tt_025C_1v80_lowlv1v60      1.8 V   1.6 V     25 C         kit axes
ss_100C_1v60_lowlv1v20      1.6 V   1.2 V     100 C        kit axes of ss_100C_1v60, and a slew of 2.978901 ns
ff_n40C_1v95_lowlv1v20      1.95 V  1.2 V     -40 C        kit axes of ff_n40C_1v95
==========================  ======  ========  ===========  ===============================================

1.2 V is the bottom of the input_voltage_range that the kit gives the cell. Each grid starts from the kit axes of its base corner, and the four new grids were refined from f5d7b90 on a clean tree. Refinement added one slew at tt_025C_1v80_lowlv1v40 and one at ss_100C_1v60_lowlv1v20, where the last round probed the saved grid at 0.52 and 0.97 of half the bound, and none at the other two. The slew added at 1.4 V and not at 1.2 or 1.6 V is where the first round found 1.09 of half the bound between 0.65 and 1.5 ns.

Measurements
------------

=====================================  ============================================================================
Figure                                 Definition
=====================================  ============================================================================
cell_rise, cell_fall                   input crossing at input_threshold_pct to output crossing at output_threshold_pct
rise_transition, fall_transition       time between the slew thresholds of the output, divided by the slew derate
rise_power, fall_power (output)        supply energy above the draw before the edge up to the settling time, less
                                       C_load times V_supply times the output's measured rise up to then (rising
                                       output only)
internal_power of an input pin         the same energy for an input edge in each state that leaves the output still,
                                       one group for each state with that state as its ``when``; a point fails when
                                       the output ends more than a tenth of its swing from where it began
rise_capacitance, fall_capacitance     charge drawn from the input source from the start to the end of its own
                                       ramp, over the swing, at the smallest load and the middle slew; capacitance
                                       is the larger of the two
leakage_power                          mean supply power of each input state over 100 to 200 ns of a transient from
                                       the operating point (for the level shifter, from the other state, driven
                                       into this one at 10 ns), with gmin = 1e-15 and abstol = 1e-16 A
cell_leakage_power                     mean of the state values
=====================================  ============================================================================

A unate arc with several sensitising states holds, at every point of every table, the largest value of its states, so each delay and slew is that of the slowest state at that point and each energy that of the costliest. A pin whose states give opposite senses is written as one timing group per state, with ``when`` and ``sdf_cond``. Charge integrated until the input node settles would return the Miller charge and make rise and fall capacitance equal (they agreed to 1e-5 when measured so), which a delay calculator, which uses each as the load during its own edge, cannot use. Over the ramp alone they differ where the output has not finished its swing when the ramp ends. In the characterisation of ``make ci`` at 3faa0d1, A of isobufsrc_1 takes 1.087 fF rising and 0.995 fF falling at tt_025C_1v80 (9%), while A of clkinvkapwr_2, whose output has settled well inside the 0.28 ns ramp, differs by 0.3% at every CI corner, because the charge of a gate that has completed its change of state does not depend on the direction. The kit's tables give that pin 5.53 and 4.85 fF. The input-pin energy has a ``when`` because OpenSTA weights each input-pin group by the probability of its condition and adds the output table on every edge: without it, A's group of isobufsrc_1 raised OpenSTA's total by 1.53 uW (21%) in the power check of reports/power_check.md.

Liberty
-------

Each per-cell file carries the kit's library header for its corner. The kit's define() statements are written for the attributes that the file carries (at library, cell or pin level) and for no others, and the merged file holds the union of those of its cells. The driver waveform that the cells name in driver_waveform_rise and driver_waveform_fall is written as a normalized_driver_waveform on the kit's waveform axes, holding the ramp that the decks drive, so the time at normalized voltage v is v times the full-swing time of the slew. Kit thresholds that give different rise and fall ramps stop the liberty stage, because one named waveform cannot describe both. The kit's wire_load groups, default_wire_load and default_wire_load_mode are not carried.

Every library group that an attribute of a written pin or cell names is carried in the header. The kit stage reads the input_voltage and output_voltage groups of the corner's header, and the writer copies those that the file's pins name (every signal pin names GENERAL at ff_n40C_1v95 and ss_n40C_1v60, and none does at the other kit corners). A pin that names a group the kit's header lacks stops the liberty stage, and the merge holds each group once and stops when two cells carry different groups under one name. Numbers are written with seven significant digits, and an index with as many more as keep its points strictly increasing, because two points of the kit's waveform index at ss_n40C_1v60 differ only in the eighth digit and OpenSTA warns of a non-increasing index.

``make check-header`` runs ``python -m egris.cli check-header`` on the merged libraries of ``make ci`` (the three CI corners and the five pairs) and builds nothing. It reads each file back with liberty-parser and requires every name that an attribute or table gives to be defined at library level:

==============================================================  ==========================================
Named by                                                        Defined by
==============================================================  ==========================================
input_voltage, output_voltage                                   the library group of that kind and name
driver_waveform, driver_waveform_rise, driver_waveform_fall     a normalized_driver_waveform's driver_waveform_name
cell_rise, cell_fall, rise_transition, fall_transition          lu_table_template
the table of a normalized_driver_waveform                       lu_table_template
rise_power, fall_power                                          power_lut_template
default_operating_conditions                                    operating_conditions
default_wire_load                                               wire_load
voltage_name, input_signal_level, output_signal_level           voltage_map
==============================================================  ==========================================

The library must be egris__CORNER and its default_operating_conditions must be CORNER. The check fails on a missing or unreadable file, a name that is not defined, a group defined twice, a table of any other kind, and a library with no cell or with a cell that names nothing, so it never passes on a file in which it found nothing to check (tests/test_header.py). tests/test_header.py also writes every cell at each of the sixteen kit corners from the kit stage's facts and made-up tables, and holds each merged file to the check and to OpenSTA's reading with no warning.

Grids and verification
----------------------

A grid starts from the kit's delay axes of the cell at that corner. ``egris refine`` probes the logarithmic midpoint of every interval of both axes at every value of the other axis, and adds a midpoint whose bilinear error in any delay, transition or energy table exceeds half the bound, up to 14 points an axis. Every round probes the grid as it stands, so the last round is a probe of the grid that is saved. The grid file records the points added, the run that added them and the worst midpoint of the last round on each axis, as a ratio to half the bound (worst_slew_midpoint, worst_load_midpoint). The grid is saved in either case, and the command fails while either ratio is above 1, which happens when the axis holds 14 points or the 8 rounds have run out. CI characterises on the committed grids. When an axis is full and a midpoint still misses, its interior points are spread again so that every interval holds an equal share of the measured error. The error of an interval is taken to grow with the square of its width in log space, so an interval at ratio r split into n equal pieces comes to r / n squared, and the spread is made only when this model puts every interval within half the bound. The next round probes the spread axis. The kit's end points stay, and its interior points may move, which the file records as spread. A grid that still misses is committed as it stands and listed in signoff/pending under grid:midpoint:CELL/CORNER with the ratios of its last round. tests/test_grids.py fails for such a grid without its row, for a row whose ratios differ from the file, and for a row of a clean grid. Verification holds its tables to the full bound like any other.

Verification runs a session of its own at one point inside every rectangle of the grid, at 0.3 of each interval in log space in both axes, and compares the written per-cell file, read back and interpolated as OpenSTA does (egris/interp.py, compared with OpenSTA's own look-up in tests/test_interp.py). Leakage is compared with an operating-point deck.

Each verification point is run twice in one session. The first run finds the window by the rule of the characterisation, with its step at a two-hundredth of the window, half the characterisation's count (800 for the level shifter). The second runs from the start at a sixteen-hundredth of that window, four times the characterisation's count, with its step cut to a forty-fourth of the output edge that the first run found where that is shorter. The first run, at its coarser step, draws a fast edge a few per cent longer than the finer run does, so the finer run checks that its own edge holds 40 steps, and where it does not, runs again with the step cut to a forty-fourth of that edge, at most twice; a point whose edge still holds fewer fails the stage. With the cut at a fortieth of the first run's edge and no check, as at b269a45, all 1,591 points of the CI corners whose step the cut set, and 75 whose step the window's share set, held fewer than 40 steps on the finer run's own edge: 38.6 at the median of the cut points and 28.8 at the fewest, on an edge of mux2_4 at ss_100C_1v60 (a probe of the decks of b269a45). tests/test_deck_runs.py runs a point of isobufsrc_1 that held 37.2, which fails the check without the repeat and passes with it. It ends half an output edge past the edge's far threshold or past the input's 50% crossing, whichever is later, or at the end of the input ramp where the ramp ends later still. A ramp that outlasts that point by more than a quarter of the window is not carried on in the finer run, because the first run's step left its short-circuit energy off by more than a tenth of the bound. The window is run once more at the characterisation's own step instead, which costs fewer steps. An input edge that leaves the output still is run the same way, with the finer run ending 100 ps after the ramp.

Delay and transition come from the finer run. The window's run also finds the settling time. The energy adds each supply's charge in the finer run to the charge of the window's run from the end of the finer run to the settling time, or takes the finer run's charge alone where the settling time falls inside it. The load's charge is taken over each run's own part of the output swing, because the two runs end the finer part at slightly different output levels, and at 0.35 pF a difference of 0.1 mV is 0.06 fJ. Taken over the whole swing from the window's run, as a copy of the deck without that correction did, the rising-edge energy of clkinvkapwr_2 and isobufsrc_1 at 0.35 pF missed a run of the whole window at the finer step by 0.38 fJ and 0.16 fJ, where tests/test_verify_split.py allows a tenth of the bound (0.065 and 0.05 fJ there). That test holds every delay, transition and energy of both cells, at 0.1 and 1.2 ns and at 0.5 fF and 0.35 pF, to within a tenth of the bound of such a run. The input charge, which verification does not compare, comes from the window's run.

===================  ==================================================
Figure               Bound at every verification point
===================  ==================================================
delay, slew          5% or 2 ps, whichever is larger
internal energy      5% or 0.5 fJ, whichever is larger
leakage per state    5% or 0.1 pW, whichever is larger
===================  ==================================================

The leakage floor is 0.1 pW because the states of these cells leak 0.15 to 8 pW at tt_025C_1v80, so a floor of 0.1 nW would pass a table of zeros. The energy floor is 0.5 fJ where the specification allows 2 fJ, because the input-pin tables of isobufsrc_1 lie at 0.9 to 1.9 fJ and would pass as zeros under 2 fJ. It is not smaller because refinement holds each midpoint to half the bound, and the bilinear error of an energy table at a midpoint of a full 14-point axis reached 0.24 fJ on clkinvkapwr_2 (fall_power at ff_n40C_1v95, 1.5 ns, 0.0226 pF, where the table crosses zero) and 0.40 fJ on isobufsrc_8 before its axes were spread (SLEEP to X fall_power at ff_n40C_1v95, 1.22 ns, 40 fF). Under 0.5 fJ a table of zeros fails wherever its values pass 0.5 fJ and a halved table wherever they pass 1 fJ. reports/verify.md marks a table whose values all lie within the floor. A miss fails ``egris verify`` and CI, and so does a run that compares fewer or more tables or points than the kit's function and the grid call for.

Verilog models
--------------

``egris verilog --corners C...`` writes build/verilog/CELL.v for each cell from its kit facts and its tables at the corners given, and ``make verilog`` does so for the three CI corners and the five supply pairs. The module keeps the kit's CDL port order. The supply ports are the cell's pg_pins, declared only under ``USE_POWER_PINS`` with a port list of their own, so a netlist without supplies connects the signal ports alone. Each output is one continuous assignment of its Liberty function with every operation bracketed, so neither Verilog's precedence nor OpenSTA's decides, and the writer reads the expression back as a Liberty function and compares the two on every input state before it writes the file. The specify block holds one path per Liberty arc, written ``+=>`` or ``-=>`` for a positive or negative unate arc and ``=>`` for a non-unate one. An arc with a ``when`` becomes an ``if`` path whose condition is the arc's sdf_cond, as in ``if (A0 == 1'b1 && A1 == 1'b0) (S -=> X)`` on mux2_4.

The rise and fall delays of a path come from the arc's cell_rise and cell_fall tables. A specify delay must lie within its table's range at every corner of a configuration, and one file serves every configuration that names it, so each delay is chosen inside the intersection of that table's ranges over the corners given, from the largest least value to the smallest greatest value. The stated point is the middle entry of the kit's slew axis and of its load axis for the arc at the first corner given (the lower of the two centre entries for an even count), which is 0.122474 ns and 6.42 fF for isobufsrc_1 at tt_025C_1v80. The table of that corner is interpolated there bilinearly as OpenSTA does (egris/interp.py), and the value is clipped into the intersection. Delays are written in whole picoseconds under a ``timescale 1ps/1ps`` directive, so that Icarus runs what is written, and because Yosys reads a path with a polarity only with ``read_verilog -specify`` and then warns that each fractional delay is replaced with a string (review row V1). A value that rounding would take out of the intersection is rounded inward, and no delay is less than 1 ps, because Verilog takes no negative path delay and signoff reads a zero delay as none.

A kit corner holds every cell, and a supply pair holds the cells that corners/pairs.toml lists for it. A cell is judged over the corners given that hold it, and the first of them states the point. ``make verilog`` therefore judges the level shifter over the three CI corners and the five pairs, because signoff/egris_lsbuf.toml reads the same file, and the other cells over the three CI corners. The first line of each file names those corners.

The writer fails for a cell when the table file of a corner that holds it is missing or garbled, when its arcs, ports or functions differ between corners, when the corners share no range for some arc, or when the intersection holds no whole picosecond. The message names the cell, the arc, the edge and the two bounds with their corners. No file is written for that cell and the file of an earlier run is removed, so signoff never reads a stale model. The other cells are still written, and the command exits with status 2.

In the CI sample written from the tables of the run at 99a96ff (verilog/, copied by ``make sample``), 7 of the 40 delays lie above the typical value at the stated point. Six are raised by 2.0 to 37.9 ps to the least value of another corner, and the level shifter's fall to the least value at the supply pair, 317 ps against 234 ps. signoff pools the rise and fall tables of an input and output over every corner of a configuration, so its check alone would pass that fall at 0.234 ns (the pooled range of the shifter at the CI corners is 0.109 to 3.598 ns). tests/test_verilog.py holds the committed files to a build at tt_025C_1v80 from build/, and signoff's rebuilt check holds them equal to build/verilog once ``make ci`` has written every corner.

Ring bench
----------

Each cell under test is also measured in the five-stage reconfigurable ring oscillator of Within-Die Gate Delay Variability Measurement using Re-configurable Ring Oscillator (sections II and III), built from the netlist stage's own cells. A stage is the paper's gate delay measurement cell. The stage input drives the cell under test and Mux1's A1 (mux2_4), the cell drives Mux1's A0, and Mux1 drives two inv_2 in series to the stage output. Mux2 and its two inverters repeat Mux1 with the opposite select and an open output, so the loads on the stage input and on the cell's output do not depend on the select. S = 0 selects the cell and S = 1 bypasses it. The cell's side inputs sit at their non-controlling level, found from its Liberty function, and KAPWR and LOWLVPWR at VPWR. The ring closes from stage 5 through nand2_1 for a non-inverting cell and through and2_1 for clkinvkapwr_2, whose ring oscillates only with an odd number of cells selected.

A ring's configurations run in one or more ngspice sessions (templates/ring.sp.j2), each of which loads the models once. Each ring of a run takes an equal share of the workers (EGRIS_JOBS), one session at least, and its configurations are cut in plan order into that many parts whose sizes differ by one at most. An equal share suits the CI sample, whose isobufsrc_1 configurations are fewer than those of clkinvkapwr_2 but each about a quarter longer. On 8 workers it runs in 8 sessions, clkinvkapwr_2 in four of 4 configurations and isobufsrc_1 in 3, 3, 3 and 2, and the full run holds each ring in one session. For each configuration a session sets the selects with ``alter`` and runs a transient with a 4 ps maximum step and the trapezoidal rule, in which the enable rises at 100 ps. The first two cycles of the enable gate's output are discarded, and the period is the mean of the next three, from its rising 50% crossings. A run lasts 5.75 times the period of the configuration before it in its session (3.5 ns for the first of each session, about the all-selected period of isobufsrc_1 at tt_025C_1v80), rounded up to a whole count of maximum steps, so it stops less than a period past its last measured crossing. A run that holds fewer than six rising crossings is run again half as long again, at most four times, and then the session fails. The 50% crossings of every stage input, cell output and Mux1 output within the three measured cycles are stored with the periods. The sessions of a ring are merged into one build/ring/CELL/CORNER.json, in plan order, with their CPU summed and their count, and the solver reads it as one run. The file of an earlier run is removed before any session starts, and a ring of which one session fails is not written.

=============================  ================================================================================
Ring                           Configurations
=============================  ================================================================================
clkinvkapwr_2                  the 16 with an odd number of cells selected, in the CI sample and the full run
isobufsrc_1, CI sample         all selected, each stage bypassed alone and each adjacent pair bypassed (11)
other cells, full run          all 32
=============================  ================================================================================

``egris ring solve`` and ``egris ring check`` work from the stored files alone, so a change of the solver needs no ngspice (egris/ring_solve.py).

=======================  =====================================================================================
Figure                   Definition
=======================  =====================================================================================
solved delay             clkinvkapwr_2: (T1 - T2 + T3 - T4) / 4, the paper's equation 7, with T1 all selected and T2, T3 and T4 bypassing the gate and helper j, j and k, and the gate and k, where j and k are the two stages before the gate around the ring; other cells: (T1 - T2) / 2, T2 bypassing the gate alone
least-squares delay      the fit of T / 2 = K + the sum of the selected delays over every configuration run; fewer configurations than determine every gate fail
spread                   greatest less least solution of a gate over the six helper pairs of the other four stages, or over every configuration run that selects the gate and whose partner with the gate bypassed was run
residual                 Mux1's A0-to-X delay, in the configurations of the solution that select the gate, less its A1-to-X delay, in those that bypass it, each the mean of its rise and fall delays
direct delay             mean of the cell's own input-to-output rise and fall delays with every stage selected
corrected delay          solved delay less residual, held to the direct delay within 5% or 2 ps, whichever is larger
=======================  =====================================================================================

``make ring`` runs the CI sample at tt_025C_1v80 and ``make check-ring`` holds every stored run to the bound. ``make ci`` runs both, so a miss fails CI. ``make ring-full`` runs the six cells at the three CI corners and writes reports/ring.md.

In the full run at c8bd48f, at the 4 ps step with the trapezoidal rule in the kit's mode (reports/ring.md, one session a ring, 18 sessions on 8 workers, 24,900 CPU seconds of user time and 66 minutes of wall time, beside other runs on the machine for part of it), all 90 gates lie within their bound. The largest error is 0.10 of the bound, on stage 2 of isobufsrc_1 at ss_100C_1v60 (+0.82 ps), and the spreads lie between 0.01 and 0.37 ps, all within the 0.64 ps of the paper's gates. The sessions cost 1.9 to 2.4 CPU seconds a simulated ns. The rest of this paragraph gives the earlier full run at 0f671f8, at the 10 ps step with Gear's method in ngspice's default mode (18 sessions, 4,674 CPU seconds and 11.5 minutes on 8 cores), in which all 90 gates lay within their bound and the largest error was 0.62 of the bound, on stage 1 of clkinvkapwr_2 at ff_n40C_1v95 (1.25 ps). At ss_100C_1v60 the raw solution of clkinvkapwr_2's stages 2 to 5 lies 2.30 to 2.63 ps below the direct delay, beyond the 2.36 ps bound on stages 3 and 5, and their measured residuals of -2.41 to -2.48 ps account for it. Stage 1's input comes from the enable gate and not from an inv_2 pair, so its residual and its direct delay differ from the other stages' (at tt_025C_1v80, -12.56 ps and 37.61 ps on clkinvkapwr_2, against -1.42 to -1.50 ps and 29.4 ps on stages 2 to 5). Its spreads lay between 0.12 and 4.57 ps, 43 of the 90 within the 0.64 ps of the paper's gates, and its sessions cost 0.34 to 0.82 CPU seconds a simulated ns and 4.7 to 18.5 s a configuration, isobufsrc_8 the most. The full run at c8bd48f misses the design's budget of 5 CPU-hours and about 40 minutes on 8 cores, which signoff/pending holds as budget:ring-full.

The maximum step is set by measured convergence. ``scripts/probe_ring_step.py`` runs the configurations that the solved, corrected and direct delays read (all selected and the ten two-stage bypasses for clkinvkapwr_2, 11, and all selected and each stage bypassed alone for the other cells, 6), 123 over the six rings at the three CI corners, at a candidate step and options. It stores them under build/ring_step/LABEL in the form of build/ring and holds every gate's three figures within 0.2 ps or 0.2% of the same configurations at 1 ps with Gear's method, whichever is larger. The 1 ps run (at f66f2be) took 18,339 CPU seconds in 42 sessions, 1 h 48 min on 3 workers, for 2,466 simulated ns, so it is run once and its files are kept. The 1 ps and 4 ps runs took each configuration's first guess from the 10 ps run. That changes the length of a run and not its figures: the CI sample at c8bd48f, whose runs had other lengths, gave the same periods and crossings as the 4 ps probe on the 11 configurations of clkinvkapwr_2 that both hold.

=======================  ==============  ===========================================  ==================
Step and method          Run             Share of the limit, worst at tt, ss and ff   CPU against 1 ps
=======================  ==============  ===========================================  ==================
10 ps, Gear              05f287b         9.30, 2.82 and 14.67 (248 of 270 over)      0.17
4 ps, trapezoidal        fa93cce         0.40, 0.42 and 0.74 (none over)              0.29
=======================  ==============  ===========================================  ==================

The 10 ps runs were named with local changes, because tests and the report writer were edited while they ran; the probe and the deck were those of 05f287b. At 10 ps the corrected delays of isobufsrc_1 at tt_025C_1v80 lay up to 2.00 ps from the 1 ps run and those of inputiso1p_1 at ff_n40C_1v95 up to 2.94 ps, while the ring check passed, because the direct delays moved with them. At 4 ps with the trapezoidal rule the worst figure is stage 1 of clkinvkapwr_2 at ff_n40C_1v95, whose solved delay lies 0.147 ps from its 1 ps value of 17.10 ps. reports/ring.md gives every gate under Maximum time step. Two configurations of isobufsrc_1 at ff_n40C_1v95 (all selected and stage 1 bypassed), run beside a 1 ps run of the same by a scratch script on the renderer of 4805ef8, chose the candidate. Gear's method at 5 and 4 ps missed the direct delays by up to 0.35 and 0.22 ps and passed at 3 ps (0.14 ps) for 1.4 times the CPU of the trapezoidal rule at 4 ps, which passed with 0.09 ps. The trapezoidal rule at 5 ps put stage 1's solved delay 0.37 ps off. The trapezoidal rule suits the ring, whose figures are crossings of node voltages, while the characterisation decks keep Gear's method because of the ringing supply currents described under Sessions. KLU in place of ngspice's default sparse solver saved 7% of the CPU of one such session of isobufsrc_1 at tt_025C_1v80, and moved a direct delay by 0.017 ps, and was not taken.

The CI sample does not meet its budget of 12 CPU-minutes at this step. Cut as on 8 workers (8 sessions) and run five at a time by a scratch script at dd097f2, beside another ring run on the same machine, it took 1,121 CPU seconds (18.7 CPU-minutes). Its sessions took 91 to 168 CPU seconds and at most 215.5 s of wall time, so the 3 minutes on 8 cores could not be measured. ``egris ring run --plan sample --corners tt_025C_1v80`` with EGRIS_JOBS=5 at c8bd48f, on an otherwise idle machine and with the earlier cut (5 sessions), took 1,239 CPU seconds in its sessions (20.7 CPU-minutes) and 297 s. The 10 ps sample in main's build, run at 28dd234, had taken 407 CPU seconds. signoff/pending holds this as budget:ring-sample. In the sample at c8bd48f all 10 gates passed the ring check, the worst at 0.08 of its bound, and every spread was 0.01 ps, where the 10 ps step of the full run at 0f671f8 left spreads of up to 1.81 ps at tt_025C_1v80.

Ring SDF
--------

``make sdf`` (``python -m egris.sdf``) writes build/ring/CELL/CORNER.sdf for every stored ring run in build/ring, with every stage selected, which is the configuration of the Icarus run. egris/ring.py holds the ring as one list of instances, each with its cell and the net on each signal pin, and renders from it both the subcircuit calls of the deck and the Verilog netlists, so the SDF names the deck's own elements (xgate, xcut1, xmux1_1 to xinv5_5). The rendered decks are the same bytes as before the list was introduced (tests/test_sdf.py holds the SHA-256 of the clkinvkapwr_2 and isobufsrc_1 decks rendered at 5642c2a). The selects and the side inputs of the cell under test are constants in the netlists.

=======================  ==========================================================================================
File                     Contents
=======================  ==========================================================================================
CORNER.v                 the closed ring, with the one port en (module ring_lpflow_clkinvkapwr_2 for clkinvkapwr_2)
CORNER.open.v            the cut copy, in which the enable gate's loop input is the input port feedback and the last stage drives the output port loop
CORNER.sdf               the closed ring's SDF, in ps
=======================  ==========================================================================================

OpenSTA reads the merged library of the corner and the cut copy (tcl/ring_sdf.tcl). The arcs that cannot move their output while the ring runs are disabled with set_disable_timing, so that only the arcs that switch set the slews after them. They are the enable gate's arc from en, which stays high, and each mux's data arc that its select blocks (A1 of Mux1 and A0 of Mux2). OpenSTA writes those arcs, and the select arcs, whose pins are constants, with zero delay. The loop port carries the rise and fall capacitance of the enable gate's loop pin from the same library. The feedback port's set_input_transition, rise and fall apart, starts at 0 and is set to the slew at the last stage's output, run after run, until neither moves by 0.1 ps or more. After ten runs the stage fails. The SDF is written with ``write_sdf -include_typ -no_timestamp -digits 6``.

The project then changes three things in the file. Icarus ignores the TIMESCALE of an SDF file and takes every value in the time unit of the annotated module (iverilog issue 947), and the models' unit is 1 ps, so every delay is converted from OpenSTA's ns to whole ps under a TIMESCALE of 1ps. Read as ns, the values came out below a picosecond and the ring looped at zero delay. The cut's two interconnect lines, feedback to xgate/B and xinv3_5/Y to loop, are joined into the closed ring's line from xinv3_5/Y to xgate/B with their delays added. OpenSTA leaves the typical field of VOLTAGE and TEMPERATURE empty even with -include_typ, which Icarus reports as "Chosen value not defined", so it is filled with the one value of the corner. The conversion fails on any delay whose min, typical and max fields differ, an empty typical field of a delay, a TIMESCALE other than 1ns, a missing cut line and any other line that holds a delay triple.

A corner outside -40 to 125 C, whose Liberty file carries ``egris_extrapolated : true``, gives its SDF files a first line that says so (``// egris_extrapolated: CORNER at T C lies outside ...``). No kit corner of these cells lies outside that range, so tests/test_sdf.py holds the line on made-up temperatures just past each limit. OpenSTA's read-back and Icarus both took the clkinvkapwr_2 ring's SDF at tt_025C_1v80 with that line put in front of it in a probe run, with no warning and the same 114 arcs and 2,859 ps period.

OpenSTA then reads the file back onto the closed ring with read_sdf and report_annotated_delay (tcl/ring_sdf_read.tcl). The netlist's count of arcs is one cell arc for each specify path of each instance's model in build/verilog and one net arc for each driver and load on a net, the port en included. The read fails on any warning or error (an instance that is not in the netlist, a syntax error), any line outside the report, a report whose rows do not add up, OpenSTA counting other than the netlist's cell and net arcs, and fewer arcs annotated than the netlist holds. A run that fails leaves no SDF.

In the run of ``make sdf`` at e9b74f2 on the 18 stored runs (the full run at 0f671f8 and the CI sample at 99a96ff), every file read back with every arc annotated, in 6.5 s for all 18. The second OpenSTA run moved the loop's slew by less than 0.0001 ps in every ring, so every ring took two runs. A change of the slew at the feedback port dies out within the 21 cells of the loop.

========================================================  ===========================  ==========================================
Rings                                                     Arcs annotated (cell, net)   Loop slew rise/fall (ps), tt, ss, ff
========================================================  ===========================  ==========================================
clkinvkapwr_2                                             114 (67, 47)                 11.77/7.70, 15.94/10.41, 10.66/6.78
lsbuf_lh_isowell_4                                        114 (67, 47)                 16.70/9.53, 22.73/12.95, 15.26/8.37
isobufsrc_1, isobufsrc_8, inputiso1p_1 and inputiso0n_1   119 (72, 47)                 16.70/9.53, 22.73/12.95, 15.26/8.37
========================================================  ===========================  ==========================================

Icarus ring period
------------------

``make check-icarus`` (``python -m egris.icarus``) runs every ring that has an SDF in Icarus and holds its period within 10% of the ngspice period of the all-selected configuration of the same stored run. ``ICARUS_REPORT=path`` writes the table of every run. The project's goal is 3%, which is reported and not gated. ``make ci`` runs ``make sdf`` and ``make check-icarus`` after ``make check-ring``, on the CI sample.

The testbench (build/runs/icarus-CELL-CORNER/testbench.v) instantiates the closed ring from build/ring/CELL/CORNER.v with the models of build/verilog, annotates it with $sdf_annotate, and is compiled with ``iverilog -Wall -gspecify -ginterconnect`` and run with ``vvp -n ring.vvp -sdf-warn``. The enable is held low until every net of the ring is known, which takes one pass through the stages (1,332 ps for clkinvkapwr_2 at tt), because a ring enabled while its loop is unknown stays unknown. The deck needs no such wait, since ngspice starts from the operating point. The period is the mean of three cycles after two, from the rising edges of in1, as in the deck. The run stops after 50 ngspice periods, and a ring that has not counted its cycles by then fails.

A probe guards against an SDF that Icarus reads and then ignores. The delays of xcut1 in the run, from in1 to cut1, must be the SDF's, and the SDF's must differ from the model's specify delays, or the probe cannot tell the two apart. With OpenSTA's own form of the file, whose typical fields are empty, Icarus printed nothing and ran xcut1 on its specify 99/90 ps instead of 38/43 ps (tests/test_icarus.py).

Icarus 13 does not annotate COND and warns "COND not supported". The select arcs of mux2_4 carry the Liberty's sdf_cond, a Verilog expression, and their selects are constants, so those paths never fire. The check accepts the warning at the COND lines of arcs from a pin held constant, 20 in each ring, and fails on every other SDF warning or error, a VPI error, any other line, a missing period or probe line, a compiled file without a module path for each of the ring's 36 outputs (as without -gspecify, where the ring loops at zero delay), a non-zero exit and a run longer than 60 s. tests/test_icarus.py holds the clkinvkapwr_2 ring at tt to a hand sum of the rise and fall delays of the 21 instances of its loop, 2,859 ps.

In the run of ``make check-icarus ICARUS_REPORT=reports/icarus.md`` at 2a10c5c, on the full run at c8bd48f and its SDF from ``make sdf`` at 2a10c5c (every file read back with every arc annotated), every ring lies within the bound, and 1 of the 18 runs within the goal (isobufsrc_1 at ss_100C_1v60, +2.78%). Icarus is slower than ngspice in every run (2,859 against 2,663.11 ps for clkinvkapwr_2 at tt). The ngspice periods at the 4 ps trapezoidal step are 0.4 to 1.1% shorter than at 10 ps. The Icarus periods did not move at tt_025C_1v80, and moved with the libraries rebuilt in the kit's mode elsewhere (0.8 to 1.3% shorter at ff_n40C_1v95, 0.2 to 0.4% longer at ss_100C_1v60), so every error grew. At e9b74f2, on the 10 ps runs, 6 of the 18 met the goal.

==================  =============  =============  =============
Ring                tt_025C_1v80   ss_100C_1v60   ff_n40C_1v95
==================  =============  =============  =============
clkinvkapwr_2       +7.36%         +6.83%         +8.52%
inputiso0n_1        +4.24%         +3.79%         +5.36%
inputiso1p_1        +3.91%         +3.44%         +5.21%
isobufsrc_1         +3.19%         +2.78%         +4.39%
isobufsrc_8         +3.40%         +3.16%         +4.27%
lsbuf_lh_isowell_4  +3.45%         +3.36%         +4.20%
==================  =============  =============  =============

Most of the difference is Mux1's A0-to-X delay. Summed over the five stages and both edges, the SDF's is 101 to 202 ps a period longer than the delay between the cut and mux crossings of the same ngspice run on clkinvkapwr_2 (132 of the 174 ps at tt), and 86 to 156 ps longer on isobufsrc_1. signoff/pending holds the goal as goal:icarus-period.

Cost
----

In the run of reports/session_cost.md (scripts/bench_sessions.py at 9b6ef43), a characterisation session of one cell and corner spent 46 to 438 ms of CPU on each transient point, model load included, and a deck of one point in a process of its own 7.4 to 10.4 s, nearly all of it the model load. The nine cells at the three CI corners hold 14,966 points, which took 40.6 CPU minutes in sessions and would take about 2,300 CPU minutes one process a point. isobufsrc_8 and mux2_4 cost the most a point. Note that the characterisation's edge rule cuts the step over the whole window, not over the edge alone. The level shifter and its supply pair were added after that run and are not in it.

scripts/bench_stages.py runs the stages of .ci/run one after another from an empty build folder and counts the CPU of each, and each session stores its own CPU with its cached result. In its run at 8b45584, before verification was split into two runs, the verification sessions of the three CI corners and the pair took 2,305 CPU seconds against 1,258 for characterisation. In its run at 7b2960c (reports/session_cost.md) they took 1,036 against 1,280, and characterisation and verification together 38.6 CPU minutes. Its runs at 8ed4cc1 and b269a45, with the same characterisation decks and verification decks without the check of the finer run's own edge, gave 1,078 against 1,220 (38.3 CPU minutes) and 1,119 against 1,546 (44.4), and the typical library, the same sessions in all three, took 5.9, 8.4 and 5.9 CPU minutes: the CPU of a deck varies by up to a third from one run to the next on this machine. ``scripts/bench_sessions.py kinds`` therefore runs every session of both stages uncached in one pool, the two kinds of a cell and corner side by side, and sums ngspice's own count of each session's transient Newton iterations (``rusage traniter``), which is the same in every run of the same decks. In its run at 7b2960c verification took 1.00 times the CPU of characterisation and 1.13 times its iterations (1.127 at the three CI corners alone); at b269a45, before the finer run checked its own edge, 0.99 and 1.10 (1.099). About two thirds of a verification point's steps are in its finer run: a probe that counted the steps of each run at ss_100C_1v60, with the decks of dc559dd, whose runs are the same, found 636 to 843 of 923 to 1,302 steps a point there, cell by cell. The finer run covers the input and output edges from the start of the window at a sixteen-hundredth of it, so it takes about 1,600 times the share of the window up to the split, which is 0.41 at the median there. The cells whose characterisation needs neither extensions nor the edge rule cost the most against it: inv_2 at ss_100C_1v60 took 2.07 times the iterations of its characterisation, nand2_1 1.79 and clkinvkapwr_2 1.81, while mux2_4 took 0.90 to 0.97. Three variants, each run over the three CI corners against the verification of a whole window at the finer step on the same libraries, did not lower the count without a cost in accuracy: the window's run at a hundredth of the window, tried on the uncommitted decks that first ended the energy at the settling time and still read the meters whole, moved energies by up to 0.17 of the bound and one table's ratio by 0.056; on the decks of b269a45, a ramp longer than half the first window run at the characterisation's step from the start gave 1.105 times characterisation's iterations against 1.099; and ngspice's truncation-error tolerance trtol at 30 instead of 7 in the window's run gave 1.099, since that run's steps are held by the window's share and not by the tolerance. The design measures verification's cost by the CPU of the two stages in a stage run of scripts/bench_stages.py on a clean tree. The stage run at 7b2960c met it, with 1,036 CPU seconds of verification sessions against 1,280 of characterisation (0.81) and 38.6 CPU minutes for the two stages against the budget of 40. The stage run at ef96442 on 8 workers misses it, with 1.13 of characterisation's CPU and 86.8 CPU-minutes, on a day when the typical library took 12.8 CPU-minutes against 5.9. Characterisation there no longer cuts small plans into parts that each load the models again, and those 24 loads had put it above verification at 7b2960c, so signoff/pending holds budget:verification-cpu again. The side-by-side runs of ``scripts/bench_sessions.py kinds`` stay in reports/session_cost.md as a record of the transient work, which is 1.13 times characterisation's. .ci/run on a clean clone of bc6c70f, held to two cores with taskset and EGRIS_JOBS=2 and with an empty HOME, passed in 26 min 57 s of wall time and 51 CPU-minutes, within the plan's 50 minutes on two cores. On 2026-12-21 the same run took 75.0 minutes and 129.7 CPU-minutes at 257cea6 and, beside it on the same machine, 74.5 minutes and 127.7 CPU-minutes at 34cf361, which the third review had run in 45.0 minutes and 85 CPU-minutes. The machine was 1.5 times slower that day, both runs miss the 60 minutes of the specification, and signoff/pending holds it as budget:ci-two-cores. reports/session_cost.md gives the stages of both runs.

A second run of ``scripts/bench_sessions.py kinds``, at 3938c1c (2026-12-20 18:24 UTC, the same decks as 7b2960c, its table not committed), gave 0.91 of characterisation's CPU (1,285 against 1,415 CPU seconds) and the same 1.13 of its iterations. Characterisation ran in 55 sessions and verification in 31, and each session pays the model load, 7.4 to 10.4 s in the run of the first table above. The 24 extra loads, about 200 CPU seconds, are what puts verification's CPU below characterisation's while its transient work is larger. A probe of the decks of 3938c1c, which counted ngspice's time points on the finer run of every verification point of the CI corners and the pair, found where they go. On points whose step is set by the window's share, 58% lie between the start of the input ramp and the output's first slew threshold, 20% on the output edge and 17% past it. On points whose step is cut to the output edge, 77% lie before the edge. On still edges, 94% lie on the ramp and the margin after it. Two ways of running that lead at a coarser step were tried and dropped:

- **Breakpoints.** ngspice 45 holds one maximum step for a whole run. After each breakpoint it cuts the step to a tenth of the gap to the next one and doubles it from there. In a probe deck with breakpoints 2 ps apart and a 10 ps maximum step, it took four or five steps in every gap. Breakpoints spaced at the finer step would therefore cost about four times the steps that they save.
- **A later start.** The finer run was started from the operating point at the input level a share of the way up the ramp, with the first run's charge up to there. It was tried on a probe copy of the template, over the verification points of inv_2, isobufsrc_8 and nand2_1 at the CI corners, against the verification of a whole window at the finer step.
  - A share of 0, on nand2_1 at tt_025C_1v80, reproduced every delay within 0.01 ps.
  - A share of a fifth saved 12% of the iterations, but moved 63 tables' ratios by 0.05 or more.
  - On nand2_1 at tt_025C_1v80 it moved a delay by 2.6 ps at a fifth of the ramp and by 0.6 ps at a twentieth. The node between the series transistors is not at its operating point while the input ramps.


Power check
-----------

``python -m egris.powercheck`` compares OpenSTA's total power of one switching isobufsrc_1 (A toggling, SLEEP held at 0) from the written library with the mean supply power of an ngspice run, against a 5% bound. OpenSTA's power analysis ignores set_case_analysis, so the held pin also gets an activity of zero.

Power-intent check
------------------

``make check-upf`` (``python -m egris.upfcheck``) has OpenROAD insert isolation cells and a level shifter into a small design from the written libraries, at each CI corner, and fails unless it inserts the expected cells with no warning or error. ``make ci`` runs it just before the path check. The design is tcl/upf_check.v and its power intent tcl/upf_check.upf, both inputs of the check itself.

==========  ========  =======  ====================================================  ===================================
Domain      Elements  Voltage  Strategy                                              Inserted cell
==========  ========  =======  ====================================================  ===================================
PD_TOP      top       1.8 V    none, holds the receivers u_sink0 and u_sink1         none
PD_CLAMP0   u_clamp0  1.8 V    isolation of outputs, clamp 0, iso_en active high     lpflow_isobufsrc_1
PD_CLAMP1   u_clamp1  1.8 V    isolation of outputs, clamp 1, iso_en active high     lpflow_inputiso1p_1
PD_LOW      u_low     1.2 V    level shifter of outputs, low_to_high, fanout         lpflow_lsbuf_lh_isowell_4, placed in PD_CLAMP1
==========  ========  =======  ====================================================  ===================================

tcl/upf_check.tcl reads the tech LEF and the merged cell LEF of the OpenROAD flow's sky130hd platform under $FLOW_HOME, the library of the corner's own supply pair and then the corner's library, and the design. It then reads the UPF, gives each domain an area on whole sites and rows, and ``initialize_floorplan`` inserts the cells. The kit's cell LEF cannot be read beside that tech LEF, because both are named sky130_fd_sc_hd and OpenROAD refuses a second library of the same name (ODB-0229). OpenROAD binds a master to the first library that holds the cell, so the pair's library is read first and the shifter is the one characterised with LOWLVPWR at 1.2 V, while the isolation cells come from the corner's library. Each CI corner reads its own pair with LOWLVPWR at 1.2 V, the voltage of PD_LOW (tt_025C_1v80_lowlv1v20, ss_100C_1v60_lowlv1v20 and ff_n40C_1v95_lowlv1v20, the UPF_PAIRS of the Makefile), and the check fails when it is given a pair of another corner or no pair or two for a corner. The UPF's other domains stay at 1.8 V at ss_100C_1v60 and ff_n40C_1v95, whose VPWR is 1.6 and 1.95 V, and the check does not hold them to the corner's VPWR.

Both isolation strategies are offered the four isolation cells through use_interface_cell. OpenROAD keeps a cell whose pins carry isolation_cell_enable_pin and isolation_cell_data_pin and whose output function is an AND or an OR of enable and data, adds an inverter's area for each inversion that the clamp value and sense call for, and takes the smallest. It does not read is_isolation_cell. In probe runs on copies of the typical library, isobufsrc_1 without is_isolation_cell was still inserted, and without isolation_cell_enable_pin OpenROAD took isobufsrc_8 and printed nothing (tests/cases/upf_check_no_enable_pin.txt). The level shifter is taken by name from set_level_shifter_cell.

The design has a domain for each clamp value because OpenROAD applies only the first isolation strategy of a domain. With both strategies in PD_CLAMP0 it warned (UPF-0030) and inserted no clamp-1 cell. A connection into the top domain is isolated whatever the voltages, and a 1.2 V output driving a cell of the top domain got neither a shifter nor a message, so the shifted signal enters PD_CLAMP1. set_level_shifter needs -rule and -applies_to, because without either no shifter was inserted and nothing was printed, and it needs -location, because without it OpenROAD warns (UPF-0035) and places the shifter in the source domain.

The script prints each domain with its voltage, and each instance that ``initialize_floorplan`` added with its master, library and domain and the driver of each input, on lines that begin with EGRIS, followed by an end line with the count. The check finds each inserted cell by the design output that drives it. It fails on a wrong master, domain or library, an input driven by anything other than that output and iso_en (an inverter on the enable, for example), a missing or extra instance, PD_LOW away from the pair's LOWLVPWR by more than 1 mV, any warning or error, any line that is neither an OpenROAD INFO line nor an EGRIS line, a missing end line, a non-zero exit and a run longer than 60 s. The log and the netlist after insertion are written to build/upf/CORNER.

=================  ==============================================  ==========================================
Role               Instance                                        Master
=================  ==============================================  ==========================================
clamp-0 isolation  u_clamp0/u_inv_n0_n0_o_isolation                sky130_fd_sc_hd__lpflow_isobufsrc_1
clamp-1 isolation  u_clamp1/u_nand_n1_n1_o_isolation               sky130_fd_sc_hd__lpflow_inputiso1p_1
level shifter      u_low/u_inv_Y_u_clamp1/u_nand_B_level_shifter   sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
=================  ==============================================  ==========================================

OpenROAD 26Q2 inserted these three at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 with no warning, in 0.2 to 0.4 s a corner, both on the libraries built at 8b45584 and on the committed samples.

======================  ==========================================================
UPF command             OpenROAD 26Q2 on this machine
======================  ==========================================================
create_power_domain     accepted, in tcl/upf_check.upf
set_domain_voltage      accepted, in tcl/upf_check.upf
set_isolation           accepted, in tcl/upf_check.upf
use_interface_cell      accepted, in tcl/upf_check.upf
set_level_shifter       accepted, in tcl/upf_check.upf
set_level_shifter_cell  accepted, in tcl/upf_check.upf
set_domain_area         accepted, in tcl/upf_check.tcl
create_supply_net       rejected
create_supply_port      rejected
connect_supply_net      rejected
map_isolation_cell      rejected
upf_version             rejected
======================  ==========================================================

Each rejected command, added at the end of the UPF, stops the run with ``Error: upf_check.tcl, 13 invalid command name "create_supply_net"`` (or the command's own name) and exit status 1. The line named is that of read_upf in the script, not that of the UPF. tests/test_upfcheck.py runs all five. The UPF therefore names no supply net, supply port or UPF version, and the supply pins of the inserted cells are left unconnected.

Yosys mapping
-------------

``make check-yosys`` (``python -m egris.yosyscheck``) maps tests/cases/small_design.v, a 4-bit adder with a 4-bit two-way select, onto each merged library of the CI corners. Yosys reads the library with ``read_liberty -lib``, runs ``synth -flatten -noabc`` and maps with one ``abc -liberty`` run whose script is ``strash; dch; map``. The library's lpflow cells are kept out with ``-dont_use``, as the flow's sky130hd platform keeps them out by its DONT_USE_CELLS list, since the written Liberty marks nothing dont_use. The mapped netlist, read with the written Verilog models of the cells it uses, is then proved equal to the RTL with ``equiv_make``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert``. With the library of each of the five supply pairs, tests/cases/shifter_design.v, which names the level shifter, is read, elaborated and written out. A run fails on any warning or error in Yosys's log, on a cell that is left unmapped, on a cell that the library lacks or that must not be used, and on an equivalence that is not proved.

ABC needs a buffer in the library, so sky130_fd_sc_hd__buf_2 is characterised like the other cells. With buf_2 kept out as well, the run above prints "genlib library reader cannot detect the buffer gate", which fails the check (tests/test_yosyscheck.py), and the review of the ten-cell library found that ABC's default script then stops with a segmentation fault. Yosys's ``synth`` ends with a generic ABC run whose ``scorr`` step prints "The network is combinational" for a combinational design, which the check would count as a warning, so mapping is left to the one ABC run above.

Timed paths
-----------

``make check-paths`` (``python -m egris.timedpath``) times chains of written cells with OpenSTA and compares each path delay with an ngspice transient of the same chain, from the input's 50% crossing to the output's, for a rising and for a falling input. A path misses when the two differ by more than 10% of the ngspice delay, and ``make ci`` runs the check last, so a miss fails CI. Each chain is described once, in tests/cases/timed_paths.toml, and the check writes from it both the Verilog netlist that OpenSTA reads and the ngspice deck, so the two name the same instances and nets. Both, with the logs and the figures of every stage, are written to build/timedpath/PATH/CORNER.

The chain runs at each CI corner and holds every cell of the merged library except the level shifter, with mux2_4 once on each input:

=============  =====================================  =====  ================
Instance       Cell                                   Input  Held
=============  =====================================  =====  ================
x_isobufsrc_1  sky130_fd_sc_hd__lpflow_isobufsrc_1    A      SLEEP = 0
x_isobufsrc_8  sky130_fd_sc_hd__lpflow_isobufsrc_8    A      SLEEP = 0
x_inputiso1p   sky130_fd_sc_hd__lpflow_inputiso1p_1   A      SLEEP = 0
x_inputiso0n   sky130_fd_sc_hd__lpflow_inputiso0n_1   A      SLEEP_B = 1
x_mux_a0       sky130_fd_sc_hd__mux2_4                A0     S = 0, A1 = 0
x_mux_a1       sky130_fd_sc_hd__mux2_4                A1     S = 1, A0 = 0
x_mux_s        sky130_fd_sc_hd__mux2_4                S      A0 = 1, A1 = 0
x_clkinvkapwr  sky130_fd_sc_hd__lpflow_clkinvkapwr_2  A      none (KAPWR at VPWR)
x_inv          sky130_fd_sc_hd__inv_2                 A      none
x_nand2        sky130_fd_sc_hd__nand2_1               A      B = 1
x_and2         sky130_fd_sc_hd__and2_1                A      B = 1
x_buf          sky130_fd_sc_hd__buf_2                 A      none
=============  =====================================  =====  ================

Each net is loaded by the next stage's input alone, and the output by 0.01 pF. The input slew is the middle point of the kit's slew axis at the corner (0.122474 ns at tt_025C_1v80 and ff_n40C_1v95, 0.223607 ns at ss_100C_1v60), which lies inside every written table. In the Verilog netlist a held pin is tied to 1'b0 or 1'b1, and OpenSTA propagates the constants, so the S stage is timed by its ``A0&!A1`` group alone. tcl/timed_path.tcl reads build/lib/egris__CORNER.lib, sets the slew with ``set_input_transition`` and the load with ``set_load``, and reports each edge with ``report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pins} -digits 5`` (``-fall_from`` for the falling input).

The deck (templates/timed_path.sp.j2) is built as the characterisation decks are: the combined model library with the corner's process section, the cells' netlists from build/netlists, the corner's temperature, gmin = 1e-15, Gear integration and a source for every supply of the kit's voltage_map. A held pin is connected to its related power or ground. The input is a PWL ramp whose full swing takes the slew times ramp_per_slew from the kit header. It rises at 0.1 ns and falls 10 ns later, and the run ends 10 ns after that, at a maximum step of 1 ps and with one thread. A maximum step of 0.25 ps moved the chain's path delays by at most 0.3 ps.

The level shifter is timed at each of its five supply pairs from that pair's library alone, driving 0.01 pF. OpenSTA links an instance to the first library read that holds its cell, but times it with the last one: with the pair's library read before egris__tt_025C_1v80.lib, the shifter was linked to the pair's library and timed with the base corner's tables (A falling, 211 ps against the pair's 387 ps), and ``report_dcalc`` named the first library beside the last one's values. The check therefore fails when any instance's cell is in more than one library read, and the shifter, whose pair library holds no other cell, drives a capacitance instead of a further stage. No library of the other cells exists at the pair's LOWLVPWR, so A is driven by an ideal ramp from 0 to LOWLVPWR, the waveform of the shifter's characterisation, and OpenSTA is given the same slew. A is read at half of LOWLVPWR and X at half of VPWR.

The check fails on a path more than 10% off, and also when it cannot run:

- OpenSTA prints a warning or an error, a report is missing or cut short, or a report's pins, edges, running times or arrival differ from the chain.
- An instance is bound to a library other than the one expected, or its cell is in two libraries read.
- ngspice prints an error or a failed ``meas``, a net crosses its 50% level other than once after each input edge, or a net is more than 0.1% of its rail away from its level at the start, before the falling input or at the end.
- A tool is missing, exits with an error or runs past 60 s (OpenSTA) or 1,200 s (ngspice), a library or netlist is missing, or a line of either output is not parsed.

Run at 91488e9 on the libraries of the ``make ci`` run at 99a96ff, ``make check-paths`` took 14.7 s of wall time and 46 CPU seconds, each corner in its own ngspice run of 13 to 14 s.

======================  =======  =====  ============  ============  =========
Corner                  Path     Input  OpenSTA (ps)  ngspice (ps)  Error (%)
======================  =======  =====  ============  ============  =========
tt_025C_1v80            chain    rise   1079.2        1088.1        -0.81
tt_025C_1v80            chain    fall   1341.4        1308.2        +2.54
ss_100C_1v60            chain    rise   1713.2        1733.4        -1.16
ss_100C_1v60            chain    fall   2133.8        2091.1        +2.04
ff_n40C_1v95            chain    rise   802.2         803.3         -0.13
ff_n40C_1v95            chain    fall   1003.9        971.5         +3.33
tt_025C_1v80_lowlv1v20  shifter  rise   237.7         238.2         -0.24
tt_025C_1v80_lowlv1v20  shifter  fall   398.4         399.5         -0.28
======================  =======  =====  ============  ============  =========

The largest difference of a single stage is that of x_mux_a1 with a falling output, 217.8 ps against 197.8 ps at tt_025C_1v80. The A1 table holds the slower of its two A0 states, and the chain holds A0 at 0: with A0 at 1 (and A1 of x_mux_a0 at 1) the same run gave 216.6 ps. tests/test_timedpath.py interpolates the written tables of tt_025C_1v80 by hand along the chain and matches the load, delay and slew of every stage in OpenSTA's report, and the path delay, within 0.006 ps for both input edges.

Sign-off
--------

``signoff run signoff/egris.toml`` simulates the written libraries again at the three CI corners and compares them with the kit's tables, and ``signoff run signoff/egris_lsbuf.toml`` does so for the five supply pairs, which the kit has no table for. signoff/pending lists what the specification holds and main does not. tests/test_pending.py fails when a row names an accuracy check. A row may name an item of signoff's arcs check only where that item is one of the figures that signoff compares roughly (capacitance, leakage or energy), since signoff lets those stand on the list and no delay, slew or median.

signoff's arcs check holds each pin capacitance within a factor of 1.35 of the charge that the input source gives until the node settles. The design takes the charge over the input's own ramp, so the charge that flows back through the input after its edge has ended, while the output switches, is not counted. On the level shifter at ff_n40C_1v95_lowlv1v20 that later charge is a third of the edge's own. The written fall_capacitance of A is 4.095 fF against signoff's 5.541 fF, 1.353 times it, and signoff fails the item. A hand run at 0.1 ns (tests/test_energy_hand.py) took 4.082 fF over A's falling ramp and 5.539 fF until A settled, while the rising edge took 5.219 and 5.538 fF. At the other four pairs the settled charge is 1.23 to 1.33 times the written fall_capacitance. The item stands in signoff/pending as a tool: row, so egris_lsbuf ends OPEN, and the hand-run test stands in for it.
