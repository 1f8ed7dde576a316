BUILD := build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := scan accuracy ro roconv loop step wake power pdcurrent m2_vgs seqbench

.PHONY: all rtl layout seqbench test typical m2-vgs plots

all: rtl layout

rtl: $(BUILD)/rtl/wake_cosim.vvp

$(BUILD)/rtl/wake_cosim.vvp: rtl/wake_cosim.sv rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s wake_cosim -o $@ $^

seqbench:
	$(PYTHON) bench/seqbench.py

# DRAWN CORE
# Magic does not extract the isolbox, so signoff reads the core's extraction from build/extract.
layout: $(BUILD)/gds/core.gds $(BUILD)/extract/core.spice

$(BUILD)/gds/core.gds: layout/core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

$(BUILD)/extract/core.spice: $(BUILD)/gds/core.gds layout/extract_core.py
	$(PYTHON) layout/extract_core.py $< $@

doc/img/core.png: $(BUILD)/gds/core.gds layout/plot_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_core.py

# TESTS AND SIGN-OFF
test: rtl layout
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run -v $$config || exit 1; done

# WHOLE MACRO AT TYPICAL
typical: rtl layout
	for bench in $(BENCHES); do signoff sim signoff/witmin.toml $$bench --corner tt || exit 1; done
	signoff sim signoff/witmin.toml mismatch --corner tt --samples 30

m2-vgs: layout
	signoff sim signoff/witmin.toml m2_vgs --corner slow

# DATASHEET CURVES
plots: typical
	$(PYTHON) doc/plots.py
