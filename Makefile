PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/encoder_cosim.vvp

.PHONY: all setup test pytest signoff sine encoder-check plots clean

all: $(VVP)

build/rtl/%.vvp: rtl/%.sv rtl/encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s $* $^

encoder-check: build/rtl/encoder_tb.vvp build/rtl/encoder_reset_tb.vvp
	vvp -n build/rtl/encoder_tb.vvp
	vvp -n build/rtl/encoder_reset_tb.vvp

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do signoff run -j $$(nproc) $$config; done

test: setup all pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

sine: setup all
	signoff sim signoff/quefold.toml sine --corner tt

plots:
	$(PYTHON) -m quefold.plots build/signoff/quefold doc

clean:
	rm -rf build
