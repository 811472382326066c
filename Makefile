# Lugtec build: compiled models, the SAR logic for d_cosim, gm/ID tables, tests and sign-off.

PYTHON ?= python3
SHELL  := /bin/bash
BUILD  := build

ISFET_OSDI := $(BUILD)/models/isfet.osdi
CHAIN_OSDI := $(BUILD)/models/lugtec_chain.osdi
SAR_SO     := $(BUILD)/sar/sar_cal_cosim.so
GMID       := $(BUILD)/gmid/nfet_01v8.csv
LAYOUT_CELLS := $(filter-out lib,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS    := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
LUMPED     := $(LAYOUT_CELLS:%=$(BUILD)/extracted/%.lumped.spice)
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all models sar gmid layout extracted layout-pictures test signoff chain slow-ramp tc-mismatch crossings cpu-times calibration-record datasheet model-records clean

all: models sar gmid layout extracted

models: $(ISFET_OSDI) $(CHAIN_OSDI)

sar: $(SAR_SO)

gmid: $(GMID)

layout: $(LAYOUTS)

extracted: $(LUMPED)

$(BUILD)/models/%.osdi: models/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# vlnggen names its output after the first .v file, so the wrapper is copied under that suffix
$(SAR_SO): rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	rm -rf $(BUILD)/sar && mkdir -p $(BUILD)/sar
	cp rtl/sar_cal_cosim.sv $(BUILD)/sar/sar_cal_cosim.v
	cd $(BUILD)/sar && ngspice vlnggen -- --top-module sar_cal_cosim \
		$(CURDIR)/rtl/sar_cal.sv sar_cal_cosim.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $@

# each layout script runs in a folder of its own and writes the GDS named by LAYOUT_GDS
$(BUILD)/layout/%.gds: layout/%.tcl layout/lib.tcl
	rm -rf $@ $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && LAYOUT_GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/$< < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -f $@

# The chain simulates each drawn cell from its extraction with couplings under 0.2 fF moved to
# ground, which keeps every net's capacitance and takes out two thirds of the non-zeros that the
# extractions add to the chain's matrix.
$(BUILD)/extracted/%.lumped.spice: $(BUILD)/layout/%.gds cells/%.spice signoff/%.toml scripts/lump_couplings.py
	mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $* > $(BUILD)/extracted/$*.log 2>&1 || { tail -20 $(BUILD)/extracted/$*.log; exit 1; }
	$(PYTHON) scripts/lump_couplings.py $(BUILD)/extracted/$*.spice $@

$(GMID): scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out $(BUILD)/gmid

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; done

# layout pictures for the docs, with KLayout's Python module
PYTHON_EXE ?= python3
layout-pictures: layout
	for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# whole chain at typical: output against pH and temperature
chain: all
	signoff sim signoff/lugtec.toml function --corner tt
	signoff sim signoff/lugtec.toml tc --corner tt

clean:
	rm -rf $(BUILD)

# en tied high through a slow supply ramp, every corner; minutes of CPU, so not part of CI
slow-ramp: all
	set -o pipefail; signoff sim benches/slow_ramp.toml slow_ramp --corner tt,ss_cold,ff_hot -j 1 | tee $(BUILD)/slow_ramp.log

# residual TC on five fixed mismatch seeds at tt; minutes of CPU, so not part of CI
tc-mismatch: all
	set -o pipefail; signoff sim benches/tc_mismatch.toml tc --corner tt --samples 5 --out $(BUILD)/signoff/tc_mismatch -j 3 | tee $(BUILD)/tc_mismatch.log

# each block's shortest bench, startup and tc at the crossings of the ranges; not part of CI
CROSSINGS := ss_cold_rc_typ,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := cvcc_dc cvcc_loop summer_loop comparator bias_start bias_monitor pnp_dc sens startup tc
crossings: all
	set -o pipefail; signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out $(BUILD)/signoff/crossings -j 3 | tee $(BUILD)/crossings.log

# chain model over the pH range that the CVCC holds and over 0 to 65 C in 1 C steps, at tt;
# the table goes to build/model_records.md
model-records: all
	set -o pipefail; signoff sim benches/model_records.toml model_records --corner tt --out $(BUILD)/signoff/model_records \
		-j 2 | tee $(BUILD)/model_records.log
	test -s $(BUILD)/model_records.md

# CPU time of each bench at tt, one nominal run at a time
cpu-times: all
	set -o pipefail; $(PYTHON) scripts/bench_times.py signoff/lugtec.toml | tee $(BUILD)/cpu_times.md

# residual offset over 1000 fixed-seed draws of the summer and comparator offsets; not part of CI
calibration-record:
	set -o pipefail; mkdir -p $(BUILD); $(PYTHON) benches/sar_calibration.py --draws 1000 | tee $(BUILD)/calibration_record.log

# datasheet figures at the three corners, then its plots in doc (needs matplotlib); not part of CI
DATASHEET_BENCHES := ds_chain ds_ids ds_cvcc_loop ds_summer_loop
MODEL_DRIFT ?=
datasheet: all
	set -o pipefail; LUGTEC_JOBS=1 signoff sim benches/datasheet.toml $(DATASHEET_BENCHES) --corner tt,ss_cold,ff_hot \
		--out $(BUILD)/signoff/datasheet -j 2 | tee $(BUILD)/datasheet.log
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/datasheet doc $(if $(MODEL_DRIFT),--model-drift $(MODEL_DRIFT))
