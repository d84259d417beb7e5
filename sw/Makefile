#-------------------------------------------------------------------------------
# Makefile  Conrill bring-up program and register map
#-------------------------------------------------------------------------------
ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OUT      := $(ROOT)/build/sw
PYTHON   ?= python3
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror -pedantic

SRC      := bringup.cpp conrill_driver.cpp transport.cpp
HDR      := conrill_driver.h conrill_regs.h transport.h

.PHONY: all regmap check clean
all: $(OUT)/conrill_bringup

$(OUT)/conrill_bringup: $(SRC) $(HDR)
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -o $@ $(SRC)

# the map's generated parts, rewritten or compared
regmap:
	cd $(ROOT) && $(PYTHON) sw/regmap.py

check:
	cd $(ROOT) && $(PYTHON) sw/regmap.py --check

clean:
	rm -rf $(OUT)
