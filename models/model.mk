# Verilog-A model of the macro, compiled for ngspice
# OpenVAF tunes its code for the host CPU by default; generic code gives the same model on every CI host.
OPENVAF ?= openvaf

.PHONY: model
all: model
model: build/model/lowdex.osdi

build/model/lowdex.osdi: models/lowdex.va
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic $< -o $@
