# SPDX-License-Identifier: Apache-2.0
# Channel build and test targets

RTL       := rtl/conv.sv rtl/conv_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/conv_cosim.so

.PHONY: all cosim chan layout test clean

CONFIGS := signoff/chan.toml signoff/cco.toml

all: cosim

cosim: $(COSIM_LIB)

# conv for d_cosim, compiled by Verilator through ngspice's vlnggen script.
# vlnggen names its library after the first .v source, so for SystemVerilog
# sources it writes a bare .so, which is renamed here.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module conv_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@

# The whole channel at the typical corner, printing its codes
chan: cosim layout
	signoff sim signoff/chan.toml chan --corner tt --out build/chan_tt
	@cat build/chan_tt/spec/chan/tt/post.log

# Drawn core of the ring pair, always redrawn (a second); klayout.db comes with
# the image's Python
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/cco.py build/layout/cco.gds

# Unit tests, then every signoff configuration; signoff/pending lists what is open
test: cosim layout
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	python3 doc/results.py --run "this run" $(foreach config,$(CONFIGS),$(config)=build/signoff/$(basename $(notdir $(config)))/spec/values.csv) > build/results.md
	@cat build/results.md

clean:
	rm -rf $(COSIM_DIR)

# Every testbench of crossings/crossings.toml at each crossing of the
# specification's ranges, two runs at a time, then doc/crossings.md. Outside CI.
# A run that misses or fails keeps its log, and the page lists it.
.PHONY: crossings
crossings: layout
	mkdir -p build/crossings
	python3 crossings/report.py --jobs > build/crossings/jobs.txt
	xargs -P2 -L1 sh -c 'mkdir -p build/crossings/$$0 && rm -f build/crossings/$$0/$$1.status; \
	  start=$$(date +%s); \
	  signoff sim crossings/crossings.toml $$1 --corner $$0 -j 1 --out build/crossings/$$0/$$1 \
	    > build/crossings/$$0/$$1.log 2>&1; \
	  echo $$? $$(( $$(date +%s) - start )) > build/crossings/$$0/$$1.status; \
	  echo "$$0 $$1: $$(tail -n 1 build/crossings/$$0/$$1.status)"' < build/crossings/jobs.txt
	python3 crossings/report.py
