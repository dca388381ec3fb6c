# Nooktrim IDAC build

PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC ?= magic
YOSYS ?= yosys
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG = signoff/nooktrim.toml
CORE_CONFIG = signoff/dac_core.toml
DECODER = build/decoder
LAYOUT = build/layout
DEVICES = $(LAYOUT)/devices
CORNER ?= tt
PLOTS_BUILD ?= build/signoff/nooktrim
PLOTS ?= doc/plots

.PHONY: all build decoder layout trial plot plots caps generated test check signoff bench flow times crossings stress clean

# Run the whole macro at typical and print its figures.
all: build
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

build: decoder layout

decoder: $(DECODER)/thermometer_decoder.v $(DECODER)/thermometer_decoder.spice

# Run Yosys with a short TMPDIR, since abc can hang under a long one.
$(DECODER)/thermometer_decoder.v: rtl/thermometer_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(DECODER)
	TMPDIR=/tmp $(YOSYS) -q -l $(DECODER)/synth.log -c scripts/synth_decoder.tcl

$(DECODER)/thermometer_decoder.spice: $(DECODER)/thermometer_decoder.v scripts/decoder_to_spice.py
	$(PYTHON) scripts/decoder_to_spice.py $< $@

# Draw the core from the kit's generated devices; the GDS is always redrawn, since a fault
# patch may change the script without changing its time stamp. The converter is drawn after it the same way,
# its resistor block first, since the converter's script copies that block in.
layout: $(DEVICES)/unit_source.gds $(DEVICES)/ota_input.gds $(DEVICES)/chain_high.gds
	$(PYTHON_EXE) layout/dac_core.py
	$(PYTHON_EXE) layout/converter_resistor.py
	$(PYTHON_EXE) layout/vi_converter.py

$(DEVICES)/unit_source.gds: layout/devices.tcl layout/device.tcl
	@mkdir -p $(DEVICES)
	cd $(DEVICES) && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/devices.tcl </dev/null

$(DEVICES)/ota_input.gds: layout/converter_devices.tcl layout/device.tcl
	@mkdir -p $(DEVICES)
	cd $(DEVICES) && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/converter_devices.tcl </dev/null

$(DEVICES)/chain_high.gds: layout/resistor_devices.tcl layout/device.tcl
	@mkdir -p $(DEVICES)
	cd $(DEVICES) && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/resistor_devices.tcl </dev/null

# Draw one composite unit from the kit's generator and run DRC in both decks and LVS on it, outside CI.
TRIAL = build/trial
trial:
	@mkdir -p $(TRIAL)/devices
	cd $(TRIAL)/devices && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/trial/devices.tcl </dev/null
	$(PYTHON_EXE) layout/trial/composite_unit.py
	$(SIGNOFF) run layout/trial/composite_unit.toml --only drc,lvs -v

# Plot the built layout for the documents.
plot: layout
	klayout -zz -r layout/plot.py

# Datasheet plots from the run folders of a signoff run or of signoff sim runs, as in:
# make plots RUN="clean-clone CI of abc1234, 2026-12-25" [PLOTS_BUILD="FOLDER ..."] [PLOTS=build/plots] [ONLY="drift loop"]
plots:
	$(if $(strip $(RUN)),,$(error give RUN, the label of the run that the plots come from))
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location matplotlib
	$(PYTHON) scripts/plots.py $(foreach folder,$(PLOTS_BUILD),--build $(folder)) --out $(PLOTS) --run "$(RUN)" \
		$(if $(ONLY),--only $(ONLY))

# Segment net capacitance of the last extraction, from signoff extract signoff/dac_core.toml dac_core.
caps:
	$(PYTHON) layout/segment_caps.py

# Type out the committed generated netlist, stimulus, converter start, replicas, probed top level and the
# tests' extracted-style converter again.
generated:
	$(PYTHON) scripts/write_cell_array.py
	$(PYTHON) -m nooktrim.stimulus
	$(PYTHON) -m nooktrim.converter_start
	$(PYTHON) -m nooktrim.replica
	$(PYTHON) -m nooktrim.probed_top
	$(PYTHON) scripts/extracted_case.py

test:
	$(PYTHON) -m pytest -q tests

# Tests, the pending list, then the whole sign-off runs of the drawn core, the drawn converter and the macro,
# side by side, each into its own build folder, so that the blocks' short runs do not hold up the macro's. The
# blocks' runs print their lines into build/check_NAME.log, typed out once all three have ended.
# One job a core for the macro: with the 510 switch fingers in the extracted core, 12 jobs on 8 cores took 215
# core-minutes (commit 90636c6), since a deck run among more processes than cores costs more CPU time: twelve
# wake runs at once took 47 s of CPU each, eight took 43 s and one alone 41 s. signoff gives each planted fault
# an equal share, so the inl fault's 30 runs go two at a time.
SIGNOFF_JOBS ?= 8
CORE_JOBS ?= 2
CONVERTER_JOBS ?= 2
CONVERTER_CONFIG = signoff/vi_converter.toml
check: build test
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p build
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) -j $(CORE_JOBS) > build/check_dac_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONVERTER_CONFIG) -j $(CONVERTER_JOBS) > build/check_vi_converter.log 2>&1 & converter=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	wait $$core || status=1; \
	wait $$converter || status=1; \
	echo "signoff run $(CORE_CONFIG):"; cat build/check_dac_core.log || status=1; \
	echo "signoff run $(CONVERTER_CONFIG):"; cat build/check_vi_converter.log || status=1; \
	exit $$status

# One bench at one corner, as in: make bench BENCH=settle CORNER=ss_cold
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the decoder's OpenROAD flow afresh into build/flow and print its slack and violations.
flow:
	$(PYTHON) -m nooktrim.decoder_flow

# Wall time of each bench's runs at ss_cold in the last whole sign-off run, for the README's table.
times:
	$(PYTHON) scripts/bench_times.py build/signoff/nooktrim --corner ss_cold

# Each block's shortest bench at the corner crossings, outside CI, into build/crossings/table.md,
# CROSSING_JOBS runs at once.
CROSSING_JOBS ?= 1
crossings: build
	$(PYTHON) scripts/crossings.py --jobs $(CROSSING_JOBS)

# The model bench's converter deck on 100 mismatch samples at three corners, with seeds that no CI row
# uses (STRESS_SEED x 10000 + 1 to 100), outside CI; any solver error or false point fails it.
STRESS_SEED ?= 52
STRESS_OUT ?= build/stress
STRESS_JOBS ?= 2
stress:
	$(SIGNOFF) sim $(CONFIG) converter_stress --corner tt,ss_cold,ff_hot --samples 100 --seed $(STRESS_SEED) -j $(STRESS_JOBS) \
		--out $(STRESS_OUT) | tee $(STRESS_OUT).log
	$(PYTHON) scripts/stress_summary.py $(STRESS_OUT)

clean:
	rm -rf build
