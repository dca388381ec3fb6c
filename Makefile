# Nooktrim IDAC build

PYTHON ?= python3
YOSYS ?= yosys
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DECODER = build/decoder

.PHONY: decoder clean

decoder: $(DECODER)/thermometer_decoder.v $(DECODER)/thermometer_decoder.spice

# Run Yosys with a short TMPDIR, since abc can hang under a long one.
$(DECODER)/thermometer_decoder.v: rtl/thermometer_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(DECODER)
	TMPDIR=/tmp $(YOSYS) -q -l $(DECODER)/synth.log -c scripts/synth_decoder.tcl

$(DECODER)/thermometer_decoder.spice: $(DECODER)/thermometer_decoder.v scripts/decoder_to_spice.py
	$(PYTHON) scripts/decoder_to_spice.py $< $@

clean:
	rm -rf build/decoder
