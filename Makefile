BUILD := build
PYTHON ?= python3
# The kit's PCell library writes preprocessed modules into the temporary folder under fixed
# names and removes them after use, so two builds at once (signoff builds its faults side by
# side) broke each other with 'No such file or directory: /tmp/via_stack_code_pre.py'. Every
# klayout here takes a temporary folder inside its own build.
PCELL_TMP := $(abspath $(BUILD))/tmp
KLAYOUT := mkdir -p $(PCELL_TMP) && TMPDIR=$(PCELL_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout resistance model seqbench flow test typical m2-vgs plots datasheet cc-letter crossings longscan FORCE

all: rtl layout model

rtl: $(BUILD)/rtl/witmin_cosim.vvp

$(BUILD)/rtl/witmin_cosim.vvp: rtl/witmin_cosim.sv rtl/witmin_ctrl.sv rtl/address_encoder.sv rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s witmin_cosim -o $@ $^

seqbench:
	$(PYTHON) bench/seqbench.py

# MACRO LOGIC THROUGH THE STOCK OPENROAD FLOW
# Synthesis to finish in $(FLOW_HOME) at its slow and fast corners, worked in build/flow; prints
# setup_slack_ns, hold_slack_ns and violations. signoff runs the same script as the bench flow.
flow:
	flow/run.sh $(BUILD)/flow

# VERILOG-A MODEL
# Every simulation loads the model, so it is built before any bench. OpenVAF would tune the
# code for this machine's CPU unless told otherwise.
model: $(BUILD)/model/witmin.osdi

$(BUILD)/model/witmin.osdi: model/witmin.va
	mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@

# DRAWN CORE
# Magic does not extract the isolbox, so signoff reads the core's extraction from build/extract.
layout: $(BUILD)/gds/core.gds $(BUILD)/extract/core.spice

$(BUILD)/gds/core.gds: layout/core.py
	$(KLAYOUT) layout/core.py

$(BUILD)/extract/core.spice: $(BUILD)/gds/core.gds layout/extract_core.py
	$(PYTHON) layout/extract_core.py $< $@

doc/img/core.png: $(BUILD)/gds/core.gds layout/plot_core.py
	$(KLAYOUT) layout/plot_core.py

# The extraction holds no wire resistance, so that of OUT is computed from the drawn geometry.
resistance: $(BUILD)/gds/core.gds
	$(PYTHON) -m layout.resistance $< --cell core

# TESTS AND SIGN-OFF
test: rtl layout model
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m layout.rules $(BUILD)/gds/core.gds --cell core
	signoff extract signoff/witmin.toml core
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run -v $$config || exit 1; done

# WHOLE MACRO AT TYPICAL
# Every bench of the sign-off configuration in one signoff sim that shares the cores, then the table
# of every row. The mismatch rows keep their own 30 seeds: --samples would also draw that many for
# every bench that has no sampled row. ccletter and headroom_devices read device parameters that
# only the schematic names, so they run in make datasheet. A missed row stays in the table as
# missed and the target exits with the status of signoff sim once the table is out.
TYPICAL := $(BUILD)/typical
JOBS ?= 4
TYPICAL_BENCHES = $(filter-out ccletter headroom_devices,$(call TOML_NAMES,signoff/witmin.toml,bench))

typical: rtl layout model
	signoff sim signoff/witmin.toml $(TYPICAL_BENCHES) --corner tt -j $(JOBS) --out $(TYPICAL); \
	status=$$?; echo; cat $(TYPICAL)/spec/table.md; exit $$status

m2-vgs: layout model
	signoff sim signoff/witmin.toml m2_vgs --corner slow

# DATASHEET CURVES
# One run folder a bench under build/fig, each corner extracted where the bench holds the core.
# A missed row still leaves its curves, so the exit of signoff sim is not checked here, and
# doc/plots.py fails on any run that left no data.
FIGURES := $(BUILD)/fig
CURVES_AT_CORNERS := loop step wake ro roconv range maxstep mode maxrange
CURVES_AT_TYPICAL := accuracy

plots: rtl layout model
	mkdir -p $(FIGURES)
	git describe --always --dirty > $(FIGURES)/commit
	-for bench in $(CURVES_AT_CORNERS); do \
		signoff sim signoff/witmin.toml $$bench --corner tt,slow,fast -j 2 --out $(FIGURES)/$$bench; done
	-for bench in $(CURVES_AT_TYPICAL); do \
		signoff sim signoff/witmin.toml $$bench --corner tt -j 2 --out $(FIGURES)/$$bench; done
	-signoff sim signoff/witmin.toml mismatch --corner tt --samples 30 -j 2 --out $(FIGURES)/mismatch
	$(PYTHON) doc/plots.py

# LONG ROW SCAN ON THE MODEL
# The model bench runs first at typical on the extracted core, and the scan takes the model's
# parameters from the figures that this run printed.
LONGSCAN := $(BUILD)/longscan

longscan: rtl layout model
	signoff sim signoff/witmin.toml model --corner tt -j 1 --out $(LONGSCAN)/bench
	$(PYTHON) -m measure.longscan --bench $(LONGSCAN)/bench --out $(LONGSCAN) --rows 10000 --seed 1 --doc doc/longscan.md

# DATASHEET FIGURES
# The benches behind doc/datasheet.md that draw no curve, each in its own folder under
# build/sheet. Misses are results here too. The noise run on the schematic names the devices
# whose sources the extracted core leaves anonymous. The handover after a winner change runs
# on the extracted core at every corner and at the crossing corners.
SHEET := $(BUILD)/sheet
SHEET_EXTRACTED := noise psrr range recovery flags
SHEET_SCHEMATIC := ccletter loop devnoise

datasheet: rtl layout model
	mkdir -p $(SHEET)
	git describe --always --dirty > $(SHEET)/commit
	-for bench in $(SHEET_EXTRACTED); do \
		signoff sim signoff/witmin.toml $$bench --corner tt,slow,fast -j 2 --out $(SHEET)/$$bench; done
	-for bench in $(SHEET_SCHEMATIC); do \
		signoff sim signoff/witmin.toml $$bench --corner tt,slow,fast --schematic -j 2 --out $(SHEET)/$$bench-schematic; done
	-signoff sim signoff/witmin.toml noise --corner tt --schematic -j 1 --out $(SHEET)/noise-schematic
	-signoff sim $(CROSSINGS) handover --corner tt,slow,fast,$(subst $(space),$(comma),$(CROSSING_CORNERS)) -j 2 --out $(SHEET)/handover
	-signoff sim signoff/witmin.toml novddd --corner tt -j 1 --out $(SHEET)/novddd
	-signoff sim signoff/witmin.toml headroom --corner slow -j 1 --out $(SHEET)/headroom
	-signoff sim signoff/witmin.toml headroom_devices --corner slow --schematic -j 1 --out $(SHEET)/headroom_devices
	$(PYTHON) -m measure.headroom $(SHEET)/headroom/spec/headroom/slow/headroom.csv \
		$(SHEET)/headroom_devices/spec/headroom_devices/slow/headroom_devices.txt > $(SHEET)/headroom.md

# LOOP WITH THE LETTER'S CC
# A copy of the project under build/cc-letter gets Cc of 0.8 x 0.8 um (about 1 fF), just above
# the bound of the regulated-cascode FVF letter at every corner, and runs the loop bench and
# one step run on the schematics. The cells of the project itself are never changed.
LETTER := $(BUILD)/cc-letter

cc-letter: rtl layout model
	rm -rf $(LETTER) && mkdir -p $(LETTER)/build
	rsync -a --exclude build --exclude .git ./ $(LETTER)/
	cp -r $(BUILD)/gds $(BUILD)/extract $(BUILD)/rtl $(BUILD)/model $(LETTER)/build/
	sed -i 's/^xcc xz OUT cap_cmim w=32u l=32u /xcc xz OUT cap_cmim w=0.8u l=0.8u /' $(LETTER)/cells/rgc_cell.spice
	grep -q '^xcc xz OUT cap_cmim w=0.8u l=0.8u ' $(LETTER)/cells/rgc_cell.spice
	-cd $(LETTER) && signoff sim signoff/witmin.toml ccletter loop --corner tt,slow,fast --schematic -j 2 --out build/run
	-cd $(LETTER) && signoff sim signoff/witmin.toml step --corner tt --schematic -j 1 --out build/step

# CROSSING CORNERS
# One signoff sim a bench over every crossing corner, one ngspice at a time, so that make -j2
# runs two. A missed row gives a non-zero exit, which is ignored here because misses are results.
# The crossings run on the schematics: the drawn core's netlist takes about six times as long.
CROSSINGS := corners/crossings.toml
comma := ,
space := $(subst x, ,x)
TOML_NAMES = $(shell $(PYTHON) -c 'import sys, tomllib; print(*(entry["name"] for entry in tomllib.load(open(sys.argv[1], "rb"))[sys.argv[2]]))' $(1) $(2))
CROSSING_CORNERS := $(call TOML_NAMES,$(CROSSINGS),corner)
CROSSING_BENCHES := $(filter $(call TOML_NAMES,signoff/witmin.toml,bench),accuracy loop loopg step wake pdcurrent change handover novddd)
CROSSING_LOGS := $(CROSSING_BENCHES:%=$(BUILD)/crossings/%.log)

crossings: $(CROSSING_LOGS)
	$(PYTHON) doc/crossings.py $(CROSSINGS) $(CROSSING_BENCHES) > doc/crossings.md

$(BUILD)/crossings/%.log: FORCE | rtl model
	mkdir -p $(dir $@)
	-signoff sim $(CROSSINGS) $* --schematic --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) -j 1 > $@ 2>&1

FORCE:
