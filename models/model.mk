# Verilog-A model of the macro, compiled for ngspice
OPENVAF ?= openvaf

.PHONY: model
all: model
model: build/model/lowdex.osdi

build/model/lowdex.osdi: models/lowdex.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@
