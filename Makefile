# Strip readout channel

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog

RTL := rtl/channel_ctrl.sv
COSIM := build/rtl/channel_ctrl_cosim.vvp

.PHONY: all rtl hit test pytest signoff pending results clean

all: hit

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/channel_ctrl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/channel_ctrl_cosim.sv $(RTL)

hit: rtl
	$(PYTHON) tools/hit.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/channel.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: rtl pytest signoff pending

clean:
	rm -rf build

results:
	$(PYTHON) tools/splice_results.py
