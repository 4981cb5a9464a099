# Channel build and test targets

RTL       := rtl/conv.sv rtl/conv_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/conv_cosim.so

.PHONY: all cosim chan test clean

CONFIGS := signoff/chan.toml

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
chan: cosim
	signoff sim signoff/chan.toml chan --corner tt --out build/chan_tt
	@cat build/chan_tt/spec/chan/tt/post.log

# Unit tests, then every signoff configuration; signoff/pending lists what is open
test: cosim
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(COSIM_DIR)
