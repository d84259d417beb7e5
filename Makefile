#-------------------------------------------------------------------------------
# Makefile  Conrill set-up, main job, tests and sign-off
#-------------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/conrill.toml

.PHONY: setup loop loop-full test pytest signoff signoff-log pending rtl-synth rtl-reset logic bench tdc-full temp-ramp clean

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

# The model's temperature ramp after lock (outside CI): make temp-ramp [PARAMS=...]
PARAMS ?= tests/cases/model_params_tt_measured.json
temp-ramp:
	$(PYTHON) -m model.temp_ramp $(PARAMS)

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
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# The sign-off run (most of the time: the transistor loop) runs beside the unit tests and the synthesis;
# its report is printed whole when it ends. The d_cosim builds come first, so that no two of them build
# the same file at once.
test:
	mkdir -p build
	signoff lock
	$(MAKE) --no-print-directory -f benches/cosim/Makefile
	$(MAKE) --no-print-directory -j3 pytest rtl-synth signoff-log; rc=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$rc

signoff-log:
	mkdir -p build
	signoff run $(CONFIG) > build/signoff-run.log 2>&1; rc=$$?; cat build/signoff-run.log; exit $$rc

clean:
	rm -rf build
