# Strip readout channel

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog

RTL := rtl/channel_ctrl.sv
COSIM := build/rtl/channel_ctrl_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.PHONY: all rtl hit test pytest signoff pending results clean layout crossings flow gates records

all: hit

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/channel_ctrl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/channel_ctrl_cosim.sv $(RTL)

# The CSA core's GDS is rebuilt every time: it takes a second, and a fault patch must never meet a stale one.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/csa.py

# The controller through the kit's OpenROAD flow
flow:
	$(PYTHON) tools/flow.py build/flow

# The flow's final netlist in the kit's cell SPICE, for the power bench
gates: flow
	$(PYTHON) tools/gates_spice.py build/flow/6_final.v --rtl $(RTL) -o build/power/channel_ctrl_gates.spice

# Model records, noise and pulse plots for the datasheet, outside CI
records: rtl layout
	$(PYTHON) tools/records.py

# Short benches at the crossings of the specified ranges, outside CI
crossings: rtl
	$(PYTHON) tools/crossings.py

hit: rtl
	$(PYTHON) tools/hit.py

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, and fail at the end if any failed
signoff: rtl layout gates
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(PYTHON) tools/ci_time.py || status=1; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: rtl pytest signoff pending

clean:
	rm -rf build

results:
	$(PYTHON) tools/splice_results.py
