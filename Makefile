#-------------------------------------------------------------------------------
# Makefile  Conrill set-up, main job, tests and sign-off
#-------------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/conrill.toml
CROSSINGS_CONFIG := signoff/crossings.toml

.PHONY: setup loop loop-full test pytest signoff signoff-log crossings-log pending rtl-synth rtl-reset logic bench \
        tdc-full temp-tables temp-ramp margins datasheet sw regmap-check flow mismatch mismatch-dnl mismatch-tdc \
        crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

loop:
	signoff sim $(CONFIG) loop --corner tt --at wire=1

# One bench at one corner while designing: make bench B=dco C=tt W=1
B ?= dco
C ?= tt
W ?= 1
bench:
	signoff sim $(CONFIG) $(B) --corner $(C) --at wire=$(W)

# The whole transistor loop from preset codes to the held lock flag (the first form of the loop bench;
# 400 to 550 M device evaluations and 65 to 72 minutes a wire load, outside CI): make loop-full W=1
loop-full:
	CONRILL_LOOP_FULL=1 signoff sim $(CONFIG) loop --corner tt --at wire=$(W)

# The converter's 1,024-cycle read (four 256-cycle segments and a tighter 64-cycle read side by side; about
# 1,100 to 1,900 M device evaluations a point, outside CI): make tdc-full C=tt W=1
tdc-full:
	CONRILL_TDC_FULL=1 signoff sim $(CONFIG) tdc --corner $(C) --at wire=$(W)

# Mismatch beyond CI (tt, wire = 2, 20 named draws): the DCO's DNL, and the converter's 1,024-cycle read
MM_DRAWS := 1001-1005 1006-1010 1011-1015 1016-1020
MM_SEEDS := $(shell seq 1001 1020)
mismatch: mismatch-dnl mismatch-tdc
mismatch-dnl:
	mkdir -p build/mismatch
	rc=0; for d in $(MM_DRAWS); do \
	  CONRILL_DNL_DRAWS=$$d signoff sim $(CONFIG) dnl --corner tt --at wire=2 | tee build/mismatch/dnl_$$d.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	  cp build/signoff/conrill.sim.dnl/spec/dnl/tt_wire_2.0/command.log build/mismatch/dnl_$$d.command.log || rc=1; \
	  cp build/signoff/conrill.sim.dnl/spec/dnl/tt_wire_2.0/dnl_steps.csv build/mismatch/dnl_steps_$$d.csv || rc=1; \
	done; \
	{ echo draw,code,step_lsb; for d in $(MM_DRAWS); do tail -n +2 build/mismatch/dnl_steps_$$d.csv; done; } \
	  > build/mismatch/dnl_steps.csv; exit $$rc
mismatch-tdc:
	@grep -q CONRILL_TDC_SEED benches/tdc.py || { echo "mismatch-tdc: benches/tdc.py does not read CONRILL_TDC_SEED, so no draw can be chosen: not run" >&2; exit 1; }
	mkdir -p build/mismatch
	rc=0; for s in $(MM_SEEDS); do \
	  CONRILL_TDC_FULL=1 CONRILL_TDC_SEED=$$s signoff sim $(CONFIG) tdc --corner tt --at wire=2 | tee build/mismatch/tdc_$$s.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	done; exit $$rc

# Each block's shortest benches once at the corner crossings (outside CI; signoff/crossings.toml, whose
# rows CI runs)
CROSSINGS := ss_cold ff_hot ss_rc_fast ff_rc_slow
crossings:
	mkdir -p build/crossings
	rc=0; for c in $(CROSSINGS); do for b in bufs dco supply divcnt div tdc; do \
	  signoff sim $(CROSSINGS_CONFIG) $$b --corner $$c --at wire=1 | tee build/crossings/$$c.$$b.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	done; done; exit $$rc

# The DCO's tuning tables at tt, -40 and 125 C, at the trims the pick chooses for N = 16 and 24 (outside
# CI; writes model/data/dco_tables_tt_temp.json)
temp-tables:
	$(PYTHON) benches/temp_tables.py

# The model's temperature ramp after lock on those tables (outside CI): make temp-ramp [TABLES=...]
TABLES ?= model/data/dco_tables_tt_temp.json
temp-ramp:
	$(PYTHON) -m model.temp_ramp $(TABLES)

# Margin report and the datasheet's tables from one whole run (default: the last `signoff run` here):
# make datasheet [RUN=build/signoff/conrill] [COMMIT=abc1234 DATE=2026-12-21] [SUPERSEDED=1]
RUN ?= build/signoff/conrill
RUN_ID = $(if $(COMMIT),--commit $(COMMIT)) $(if $(DATE),--date "$(DATE)") $(if $(SUPERSEDED),--superseded)
margins:
	$(PYTHON) benches/margins.py --run $(RUN) $(RUN_ID)

datasheet:
	$(PYTHON) doc/gen_datasheet.py --run $(RUN) $(RUN_ID)

# The logic through the kit's stock OpenROAD flow on ASAP7 (bench flow in CI; about 14 minutes on 4 cores)
flow:
	mkdir -p build/flow-run
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} SIGNOFF_DIR=$(CURDIR)/build/flow-run $(PYTHON) flow/run.py

# The C++ bring-up program (built by its test too) and the register map's generated files
sw:
	$(MAKE) --no-print-directory -C sw

regmap-check:
	$(PYTHON) sw/regmap.py --check

pytest:
	$(PYTHON) -m pytest -q tests

rtl-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p 'read_slang rtl/*.sv; synth -top conrill_core; stat' > /dev/null

# The logic: its bench (cocotb cases around model/plant.py, and the reset test), and the reset test alone
logic:
	$(PYTHON) benches/logic.py

rtl-reset:
	$(PYTHON) -c 'import sys; sys.path.insert(0, "benches"); import logic; print("unknown_outputs =", logic.reset_test())'

signoff:
	signoff run $(CONFIG); rc=$$?; signoff run $(CROSSINGS_CONFIG) || rc=1; exit $$rc

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# The two sign-off runs (most of the time: the transistor loop) run beside the unit tests and the
# synthesis; each report is printed whole when its run ends, and either failing fails the test. The
# d_cosim builds come first, so that no two of them build the same file at once.
test:
	mkdir -p build
	signoff lock
	$(MAKE) --no-print-directory -f benches/cosim/Makefile
	$(MAKE) --no-print-directory -k -j4 pytest rtl-synth signoff-log crossings-log; rc=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$rc

signoff-log:
	mkdir -p build
	signoff run $(CONFIG) > build/signoff-run.log 2>&1; rc=$$?; cat build/signoff-run.log; exit $$rc

crossings-log:
	mkdir -p build
	signoff run $(CROSSINGS_CONFIG) > build/crossings-run.log 2>&1; rc=$$?; cat build/crossings-run.log; exit $$rc

clean:
	rm -rf build
