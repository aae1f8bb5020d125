# Egris

Egris characterises the low-power cells of sky130_fd_sc_hd with ngspice and writes Liberty that OpenSTA and Yosys read. Each cell is simulated from the kit's own SPICE subcircuit, which holds none of the layout's parasitics (wiring capacitance and junction areas), so the tables describe the cells before layout. Netlists re-extracted from the layout are left to a later release. The subcircuit is matched device by device against the kit's CDL with Netgen and run on the combined sky130 model library, and every ngspice run reads the kit's own start-up file (libs.tech/ngspice/spinit) as signoff does. The level shifter is the exception: its kit SPICE never pulls X down, so it is converted from the kit's CDL and matched against the CDL's own transistors. An ngspice session loads the models once and loops over slews, loads, edges and side-input states, and a cell's plan that holds more than one worker's share of its corner's work is cut into sessions of at most 400 transient points, so that a large cell runs on several cores and a pool of two workers does not load the models once for every part. The tables are written per cell and corner with the kit's header, supplies and power-intent attributes, merged per corner, and then compared with direct ngspice runs at points that no table holds. The kit's Liberty is read for its header, supply names, pin roles and table axes, and never for its table values.

Main carries eleven cells at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95: the isolation cells lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_inputiso1p_1 and lpflow_inputiso0n_1, the level shifter lpflow_lsbuf_lh_isowell_4, the keep-alive clock inverter lpflow_clkinvkapwr_2, the ring's cells mux2_4, inv_2, nand2_1 and and2_1, and buf_2, without which ABC cannot map a design onto the library (each name takes the prefix sky130_fd_sc_hd__). The level shifter is also characterised at five supply pairs, each a corner of its own in corners/pairs.toml: tt_025C_1v80 with LOWLVPWR at 1.2, 1.4 and 1.6 V (tt_025C_1v80_lowlv1v20, _lowlv1v40 and _lowlv1v60), and ss_100C_1v60 and ff_n40C_1v95 with LOWLVPWR at 1.2 V. No release has been cut, because signoff/pending still lists what the specification holds and main does not.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Netgen, OpenSTA, Yosys, Icarus Verilog, OpenROAD with the flow's sky130hd platform under $FLOW_HOME, and the sky130A kit under $PDK_ROOT are part of it):

    make setup all      # Python environment, then the default library: every cell at tt_025C_1v80
    make test           # the unit and integration tests

`make all` leaves build/lib/egris__tt_025C_1v80.lib and the tables in build/tables/tt_025C_1v80, which the tests read; `make test` builds them only when the library is missing, so after a change of the characterisation run `make all` first. Other corners and cells are chosen with `make lib CORNERS="ss_100C_1v60" CELLS="..."`. `make verify` compares the written files with direct runs and writes reports/verify.md, `make pairs` does that for the supply pairs into reports/verify_pairs.md, and `make ci` does both at the three CI corners and the five pairs. `make check-netlist` runs the Netgen match of every cell. `make ring` runs the CI sample of the ring bench at tt_025C_1v80 and `make check-ring` holds every stored ring run to its bound, and `make ci` runs both. `make ring-full` runs the six cells under test at the three CI corners and writes reports/ring.md. `make check-header`, run after `make ci`, checks that every group that a merged library names is in its header. `make verilog` writes the Verilog models of every cell into build/verilog from the tables of the three CI corners and the pairs, each delay inside the range of its tables at all of them, and `make check-yosys` maps tests/cases/small_design.v onto each merged library with the lpflow cells kept out and proves the result equal to its RTL with those models, and reads a design that names the level shifter with each pair's library; `make ci` runs both. `make check-upf` has OpenROAD insert the isolation cells and the level shifter of tcl/upf_check.upf from the library of each CI corner and that corner's pair with LOWLVPWR at 1.2 V. `make check-paths` times the chains of tests/cases/timed_paths.toml with OpenSTA at the three CI corners and the five pairs, compares each path with an ngspice run of the same chain and writes reports/paths.md, and `make ci` runs it last. Each stage is also a command, `python -m egris.cli STAGE`:

| Stage | Writes |
| --- | --- |
| kit-corners | corners/kit.toml, the kit's sixteen corners |
| kit --corner C | build/kit/C.json: header, voltage_map, pg_pins, pin roles, attributes, LEF area, table axes; for a supply pair, its base corner's with the pair's supplies |
| netlist --cell X | build/netlists/X.spice, after the Netgen match |
| grid-init, refine | grids/X/C.toml, from the kit's axes, with points added where bilinear interpolation misses |
| characterise | build/tables/C/X.json, through cached ngspice sessions |
| liberty, merge | build/lib/C/X.lib and build/lib/egris__C.lib |
| check-header --corners C... | nothing, and exit 2 when build/lib/egris__C.lib names a library group or voltage that its header lacks |
| verilog --corners C... | build/verilog/X.v: the function and one specify path per Liberty arc, its delays chosen inside the tables' ranges over the corners given |
| ring run --plan sample\|full --corners C... | build/ring/X/C.json: the ring periods of every configuration and the in-ring crossings of the measured cycles |
| ring solve, ring check | the solved, corrected and direct delay of every gate from the stored ring runs, and exit 1 from check on any gate over its bound (--report writes reports/ring.md) |
| verify | reports/verify.md, and exit 1 on any table over its bound, or 2 when it compares other tables or points than the kit's function and the grid call for |

Sessions run in a local pool of one worker per core (EGRIS_JOBS sets the count), each in its own folder under build/runs, and results are cached under build/cache by the SHA-256 of the deck, the netlist, the model library and the ngspice version.

## Sign-off

The project needs the `signoff` command of this machine. `signoff run signoff/egris.toml` judges the three-corner libraries and `signoff run signoff/egris_lsbuf.toml` the five supply pairs, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. Each signoff/NAME.limits.toml is a locked copy of the specification's limits, included by the configuration of that name, and is never edited, and `signoff lock` compares every copy with the lock. The limits of the corner sample, the full library and the full supply pairs are copied but included by nothing yet.

`make coverage` runs `python -m egris.coverage` after sign-off. It quotes signoff's median error against the kit, the worst verification ratio of each cell and corner, and a histogram of the error against the kit per table point, in reports/coverage.md. The histogram plots go to build/coverage and are not committed.

## Layout

| Path | Contents |
| --- | --- |
| egris/ | the package |
| templates/ | the ngspice session template and the ring template |
| tcl/ | OpenSTA and OpenROAD scripts, and the design and UPF of the power-intent check |
| cells.toml, corners/kit.toml, corners/pairs.toml, grids/ | inputs; corners/kit.toml and the grids are generated, and say by what |
| lib/ | the committed samples of the typical corner and the supply pair tt_025C_1v80_lowlv1v20, generated by `make ci` |
| verilog/ | the committed Verilog models of the CI configuration, generated by `make ci` and copied by `make sample` |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests, with tests/cases for inputs written here, tests/fixtures for cuts of the kit, tests/faults for planted faults |
| doc/ | reference manual and the design review table |
| reports/ | short reports of named runs |
