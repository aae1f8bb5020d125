# egris: characterise the sky130_fd_sc_hd low-power cells with ngspice

PYTHON ?= .venv/bin/python
EGRIS = PYTHONPATH=$(CURDIR) $(PYTHON) -m egris.cli
CELLS ?= sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_isobufsrc_1 \
  sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1 \
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__and2_1 \
  sky130_fd_sc_hd__buf_2
CORNERS ?= tt_025C_1v80
CI_CORNERS = tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
# supply pairs of the level shifter (corners/pairs.toml), each with its own cells
PAIRS = tt_025C_1v80_lowlv1v20 tt_025C_1v80_lowlv1v40 tt_025C_1v80_lowlv1v60 ss_100C_1v60_lowlv1v20 \
  ff_n40C_1v95_lowlv1v20
# the pair of each CI corner at the 1.2 V of the power-intent check's low domain
UPF_PAIRS = tt_025C_1v80_lowlv1v20 ss_100C_1v60_lowlv1v20 ff_n40C_1v95_lowlv1v20
PAIR_CELLS = sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
VERIFY_REPORT ?= reports/verify.md

.PHONY: all setup test kit netlists check-netlist tables liberty lib verify refine ci pairs check-header sample signoff coverage \
  ring check-ring ring-full verilog clean

all: lib

# environment
setup: .venv/stamp

.venv/stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet 'liberty-parser==0.0.29' 'Jinja2==3.1.6' 'numpy==2.4.6' 'tomli_w==1.2.0' 'matplotlib==3.10.8' 'pytest==9.2.0'
	touch $@

# the tests read the typical library and its tables; .ci/run and make all build them first, so they are made here
# only when the library is missing
test: setup build/lib/egris__tt_025C_1v80.lib
	PYTHONPATH=$(CURDIR) .venv/bin/python -m pytest -q

build/lib/egris__tt_025C_1v80.lib:
	$(MAKE) lib CORNERS=tt_025C_1v80

# kit facts and netlists
kit: $(foreach corner,$(CORNERS),build/kit/$(corner).json)

build/kit/%.json: cells.toml corners/kit.toml egris/kit.py
	$(EGRIS) kit --corner $*

corners/kit.toml:
	$(EGRIS) kit-corners

netlists: $(foreach cell,$(CELLS),build/netlists/$(cell).spice)

build/netlists/%.spice: cells.toml egris/netlist.py
	$(EGRIS) netlist --cell $*

# netgen match of every cell, run whether or not its netlist is up to date
check-netlist:
	@for cell in $(CELLS); do \
	  $(EGRIS) netlist --cell $$cell >/dev/null || exit 1; \
	  echo "check-netlist: $$cell matches the kit CDL"; \
	done

# simulation; sessions are cached by deck, so an unchanged deck is not run again
tables: kit netlists
	$(EGRIS) characterise --cells $(CELLS) --corners $(CORNERS)

# liberty from the stored tables alone
liberty:
	for corner in $(CORNERS); do \
	  $(EGRIS) liberty --corner $$corner --cells $(CELLS) || exit 1; \
	  $(EGRIS) merge --corner $$corner --cells $(CELLS) || exit 1; \
	done

lib: tables
	$(MAKE) liberty CORNERS="$(CORNERS)" CELLS="$(CELLS)"

verify: lib
	$(EGRIS) verify --cells $(CELLS) --corners $(CORNERS) --report $(VERIFY_REPORT)

# grid refinement, run after a change of cell, corner or deck; CI uses the committed grids
refine: kit netlists
	for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(EGRIS) refine --cell $$cell --corner $$corner || exit 1; done; done

ci:
	$(MAKE) verify CORNERS="$(CI_CORNERS)"
	$(MAKE) pairs
	$(MAKE) verilog
	$(MAKE) check-yosys
	$(MAKE) ring
	$(MAKE) check-ring
	$(MAKE) sdf
	$(MAKE) check-icarus
	$(MAKE) check-upf
	$(MAKE) check-paths

pairs:
	$(MAKE) verify CORNERS="$(PAIRS)" CELLS="$(PAIR_CELLS)" VERIFY_REPORT=reports/verify_pairs.md

# Verilog models from the stored tables alone; the level shifter is judged at its supply pairs too,
# because signoff/egris_lsbuf.toml reads the same file
verilog:
	$(EGRIS) verilog --corners $(CI_CORNERS) $(PAIRS) --cells $(CELLS)

# maps a small design onto each merged library and proves it with the Verilog models; reads the pairs' libraries too
.PHONY: check-yosys
check-yosys:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m egris.yosyscheck --corners $(CI_CORNERS) --pairs $(PAIRS)

# ring bench: the CI sample at tt, every stored run checked, and the full run at the CI corners
RING_CELLS = sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_isobufsrc_1 \
  sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1 \
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
RING_PARTS = sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__and2_1

ring:
	$(MAKE) kit netlists CORNERS=tt_025C_1v80 CELLS="$(RING_CELLS) $(RING_PARTS)"
	$(EGRIS) ring run --plan sample --corners tt_025C_1v80

# reads the stored runs alone, so a change of the solver needs no ngspice
check-ring:
	$(EGRIS) ring check

ring-full:
	$(MAKE) kit netlists CORNERS="$(CI_CORNERS)" CELLS="$(RING_CELLS) $(RING_PARTS)"
	$(EGRIS) ring run --plan full --corners $(CI_CORNERS)
	$(EGRIS) ring check --corners $(CI_CORNERS) --report reports/ring.md

# SDF of every stored ring run, all stages selected, from OpenSTA and read back by it; reads the merged
# libraries and the Verilog models, and builds neither
.PHONY: sdf check-icarus
sdf:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m egris.sdf

# the Icarus period of every ring with its SDF against the ngspice period of the same run
ICARUS_REPORT ?=
check-icarus:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m egris.icarus $(if $(ICARUS_REPORT),--report $(ICARUS_REPORT))

# OpenROAD's insertion of tcl/upf_check.upf in the libraries of make ci and make pairs, each CI corner's
# beside its own pair's; builds nothing
.PHONY: check-upf
check-upf:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m egris.upfcheck --corners $(CI_CORNERS) --pairs $(UPF_PAIRS)

# OpenSTA's path delays through tests/cases/timed_paths.toml against ngspice, at the libraries of make ci and
# make pairs; builds nothing
.PHONY: check-paths
check-paths:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m egris.timedpath --corners $(CI_CORNERS) --pairs $(PAIRS) --report reports/paths.md

# names in the merged libraries of make ci against their headers; builds nothing
check-header:
	$(EGRIS) check-header --corners $(CI_CORNERS) $(PAIRS)

# the committed samples, which signoff's rebuilt checks hold equal to the ones just built
sample:
	cp build/lib/egris__tt_025C_1v80.lib lib/egris__tt_025C_1v80.lib
	cp build/lib/egris__tt_025C_1v80_lowlv1v20.lib lib/egris__tt_025C_1v80_lowlv1v20.lib
	mkdir -p verilog
	for cell in $(CELLS); do cp build/verilog/$$cell.v verilog/$$cell.v || exit 1; done

signoff:
	signoff run signoff/egris.toml
	signoff run signoff/egris_lsbuf.toml

# reads the outputs of make ci and make signoff, and runs neither
COVERAGE_REPORT ?= reports/coverage.md
coverage:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m egris.coverage --corners $(CI_CORNERS) --report $(COVERAGE_REPORT)

clean:
	rm -rf build
