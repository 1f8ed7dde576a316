BUILD := build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := scan accuracy ro roconv loop step wake power pdcurrent novddd m2_vgs seqbench

.PHONY: all rtl seqbench test typical m2-vgs plots

all: rtl

rtl: $(BUILD)/rtl/wake_cosim.vvp

$(BUILD)/rtl/wake_cosim.vvp: rtl/wake_cosim.sv rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s wake_cosim -o $@ $^

seqbench:
	$(PYTHON) bench/seqbench.py

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run -v $$config || exit 1; done

# WHOLE MACRO AT TYPICAL
typical: rtl
	for bench in $(BENCHES); do signoff sim signoff/witmin.toml $$bench --corner tt || exit 1; done
	signoff sim signoff/witmin.toml mismatch --corner tt --samples 30

m2-vgs:
	signoff sim signoff/witmin.toml m2_vgs --corner slow

# DATASHEET CURVES
plots: typical
	$(PYTHON) doc/plots.py
