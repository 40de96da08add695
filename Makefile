PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/encoder_cosim.vvp

.PHONY: all test pytest signoff sine clean

all: $(VVP)

$(VVP): rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s encoder_cosim $^

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do signoff run -j $$(nproc) $$config; done

test: all pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

sine: all
	signoff sim signoff/quefold.toml sine --corner tt

clean:
	rm -rf build
