# Trim decoder synthesis to sg13g2 cells

PDK_ROOT ?= /opt/pdk
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_LIBERTY := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_CELLS := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
DECODER_BUILD := build/rtl

.PHONY: rtl
rtl: $(DECODER_BUILD)/trim_decoder.spice $(DECODER_BUILD)/trim_decoder_syn.v

# Run abc with a short TMPDIR and a plain terminal, since it can hang otherwise. One run writes both
# the JSON for the SPICE netlist and the gate-level Verilog for the Icarus bench, so the two agree.
$(DECODER_BUILD)/trim_decoder.json $(DECODER_BUILD)/trim_decoder_syn.v &: rtl/trim_decoder.sv rtl/rtl.mk
	@mkdir -p $(DECODER_BUILD)
	@echo "rtl: synthesising trim_decoder"
	TMPDIR=/tmp TERM=xterm yosys -q -l $(DECODER_BUILD)/yosys.log -p " \
	    read_liberty -lib $(DECODER_LIBERTY); \
	    read_slang rtl/trim_decoder.sv; \
	    synth -top trim_decoder -flatten; \
	    abc -liberty $(DECODER_LIBERTY); \
	    opt_clean -purge; \
	    check -assert; \
	    tee -o $(DECODER_BUILD)/stat.txt stat -liberty $(DECODER_LIBERTY); \
	    write_json $(DECODER_BUILD)/trim_decoder.json; \
	    write_verilog -noattr $(DECODER_BUILD)/trim_decoder_syn.v"

$(DECODER_BUILD)/trim_decoder.spice: $(DECODER_BUILD)/trim_decoder.json scripts/json_to_spice.py
	python3 scripts/json_to_spice.py --top trim_decoder $< $(DECODER_CELLS) $@
