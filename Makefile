PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/encoder_cosim.vvp

.PHONY: all setup test pytest signoff sine encoder-check plots crossings mismatch200 ramp-agreement model-sine model-sndr sndr-record sndr-draws clean

all: $(VVP) layout

# the drawn blocks, one Magic script each. Magic exits 0 even when its script stops, so each rule checks for
# its GDS.
BLOCKS := preamp_array interp_ring folder
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)

.PHONY: layout layout-plot

layout: $(LAYOUTS)

build/layout/%.gds: FORCE
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; false)
	@test -s $@ || (tail -20 build/layout/$*.log; echo "magic wrote no $@"; false)

FORCE:

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/preamp_array.gds doc/preamp_array.png 1600 120
	$(PYTHON_EXE) layout/plot.py build/layout/folder.gds doc/folder.png 1000 50
	$(PYTHON_EXE) layout/plot.py build/layout/interp_ring.gds doc/interp_ring.png 1000 60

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

# the configurations run side by side, each into its own log, which is printed whole when all have ended.
# The drawn blocks' own configurations take two cores each, so that the converter's long runs keep the rest.
signoff: all
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		jobs=$$(nproc); case $$config in signoff/quefold.toml) ;; *) jobs=2;; esac; \
		signoff run -j $$jobs $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: setup all pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

sine: setup all
	signoff sim signoff/quefold.toml sine --corner tt

# runs outside CI, recorded under doc/records whether their rows are met or not. They simulate the preamp
# array from its schematic, because its extraction adds capacitance alone, which no .dc figure sees, and
# makes each static run about four times slower.
CROSSING_CORNERS := slow_cold,fast_hot_low_supply,slow_cold_low_passives,fast_hot_high_passives,slow_hot_high_passives,fast_cold_low_passives
CROSSING_BENCHES := static startup latch_offset
RECORD_CORES ?= 3
comma := ,

# record FOLDER,TITLE,COMMAND: doc/records/FOLDER.md from build/FOLDER, written whole or not at all
define record
	mkdir -p doc/records
	$(PYTHON) -m quefold.record build/$(1) "$(2)" "$(3)" > build/$(1).md
	mv build/$(1).md doc/records/$(1).md
endef

crossings: all
	-signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --schematic --samples 0 -j $(RECORD_CORES) --out build/crossings
	$(call record,crossings,Corner crossings,make crossings)

mismatch200: all
	-signoff sim signoff/quefold.toml static latch_offset --corner tt --schematic --samples 200 -j $(RECORD_CORES) --out build/mismatch200
	$(call record,mismatch200,Mismatch$(comma) 200 draws at tt,make mismatch200)

# ramp codes against the codes that the same corner's .dc transitions predict
CORNER ?= tt
AGREEMENT ?= build/agreement/$(CORNER)
ramp-agreement: all
	-signoff sim signoff/quefold.toml static ramp --corner $(CORNER) --samples 0 -j 2 --out $(AGREEMENT)
	$(PYTHON) -m quefold.agreement $(AGREEMENT)/spec/static/$(CORNER) $(AGREEMENT)/spec/ramp/$(CORNER)

# the model against a transistor bench (sine or sndr) on that bench's own record, at one corner
define against_model
	-signoff sim signoff/quefold.toml model $(1) --corner $(CORNER) --samples 0 -j 2 --out build/model_$(1)/$(CORNER)
	mkdir -p doc/records
	$(PYTHON) -m quefold.model_$(1) build/model_$(1)/$(CORNER)/spec/model/$(CORNER) build/model_$(1)/$(CORNER)/spec/$(1)/$(CORNER) \
		"make model-$(1) CORNER=$(CORNER)" > build/model_$(1)/$(CORNER).md
	mv build/model_$(1)/$(CORNER).md doc/records/model_$(1)_$(CORNER).md
endef

model-sine: all
	$(call against_model,sine)

model-sndr: all
	$(call against_model,sndr)

# the transistor SNDR bench at the three corners, recorded under a name, as each attempt at the near-Nyquist
# figures is
ATTEMPT ?= attempt
sndr-record: all
	-signoff sim signoff/quefold.toml sndr --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/sndr_$(ATTEMPT)
	$(call record,sndr_$(ATTEMPT),Transistor SNDR$(comma) $(ATTEMPT),make sndr-record ATTEMPT=$(ATTEMPT))

# the transistor SNDR records over mismatch at slow_cold on fixed seeds, near Nyquist and on the slow record,
# with the model bench of the same corner beside them and the model's own draws on each record, recorded whether
# the goal is met or not
DRAW_SEEDS ?= 8
DRAW_CORES ?= 8
sndr-draws: all
	-signoff sim signoff/records/slow_record.toml sndr sndr_slow model --corner slow_cold --samples $(DRAW_SEEDS) -j $(DRAW_CORES) --out build/sndr_draws
	$(call record,sndr_draws,Transistor SNDR over mismatch at slow_cold,make sndr-draws)
	{ echo; echo "## Against the model's draws"; echo; \
	  echo "The model draws 200 times (seed 5) from the model bench's nominal parameters, crossing delays and pooled"; \
	  echo "sigmas, without noise, on each record's own 256 clocks."; \
	  for bench in sndr:127 sndr_slow:13; do \
		name=$${bench%:*}; cycles=$${bench#*:}; seeds=""; \
		for seed in $$(seq 1 $(DRAW_SEEDS)); do \
			value=$$(sed -n 's/^sndr_db = //p' build/sndr_draws/spec/$$name/slow_cold_sample_$$seed/post.log 2>/dev/null); \
			[ -n "$$value" ] || { echo "sndr-draws: $$name seed $$seed gave no SNDR" >&2; exit 1; }; seeds="$$seeds $$value"; \
		done; \
		echo; echo "### $$name, $$cycles cycles in 256 clocks"; echo; echo '```'; \
		$(PYTHON) -m quefold.draws build/sndr_draws/spec/model/slow_cold $$cycles $$seeds || exit 1; echo '```'; \
	  done; } > build/sndr_draws.tail
	cat build/sndr_draws.tail >> doc/records/sndr_draws.md

plots:
	$(PYTHON) -m quefold.plots build/signoff/quefold doc

include flow/flow.mk

clean:
	rm -rf build
