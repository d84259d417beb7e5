#-------------------------------------------------------------------------------
# Makefile  Icarus builds for d_cosim
#-------------------------------------------------------------------------------
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
OUT    := $(ROOT)/build/cosim
IVERILOG ?= iverilog
DECODE := $(if $(wildcard $(ROOT)/rtl/conrill_tdc_decode.sv),,$(ROOT)/benches/behav/tdc_decode_standin.sv)
RTL    := $(wildcard $(ROOT)/rtl/*.sv) $(DECODE)
WRAP   := $(ROOT)/benches/cosim/conrill_cosim.sv
BEHAV  := $(addprefix $(ROOT)/benches/behav/,div_behav.sv tdc_behav.sv loop_behav_top.sv)

.PHONY: all clean
all: $(OUT)/conrill_cosim.vvp $(OUT)/loop_behav.vvp

$(OUT)/conrill_cosim.vvp: $(RTL) $(WRAP)
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -s conrill_cosim -o $@ $(RTL) $(WRAP)

$(OUT)/loop_behav.vvp: $(RTL) $(WRAP) $(BEHAV)
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -s loop_behav_top -o $@ $(RTL) $(WRAP) $(BEHAV)

clean:
	rm -rf $(OUT)
