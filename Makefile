PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
# simulations at a time: the modulator's configuration takes every core, and the OTA's, which is
# done within its first minutes, two beside it (design notes)
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(CORES)
SMALL_JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(patsubst signoff/%.toml,run-%,$(CONFIGS))
CROSSINGS ?= ss_cold ss_hot ff_hot_low ff_cold_high ss_passives_low ff_passives_high
CROSSING_BENCHES ?= startup ota_ac ota_swing settling cmp cmpnet clk switch dc
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

.PHONY: sim test pytest signoff pending plots layout extracted picture crossings sine decimator flow $(RUNS)

# modulator at typical on a DC input of +0.5 FS
sim: extracted
	$(SIGNOFF) sim signoff/ambef.toml dc --corner tt --at u_fs=0.5

# the tests and the small configurations run beside the modulator's first wave of transients,
# whose length sets CI's time; their lines interleave in the log
test: layout extracted
	@$(MAKE) --no-print-directory -j $(words pytest $(RUNS)) pytest $(RUNS)
	@$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout extracted
	@$(MAKE) --no-print-directory -j $(words $(RUNS)) $(RUNS)

$(RUNS): run-%:
	@echo "== signoff run signoff/$*.toml"
	@$(SIGNOFF) run -j $(if $(filter ambef,$*),$(SIGNOFF_JOBS),$(SMALL_JOBS)) signoff/$*.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# datasheet plots from the last sign-off run's folders (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py build/signoff/ambef/spec

# drawn OTA and its bias for signoff/ota.toml; the drawing scripts need the klayout module
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ambef_ota.py build/gds/ambef_ota.gds
	$(PYTHON_EXE) layout/ambef_bias.py build/gds/ambef_bias.gds

# netlists of the drawn OTA and bias that the modulator benches simulate: Magic's extraction
# (signoff extract) with the parallel fingers of each transistor joined, see layout/merge_fingers.py
DRAWN := ambef_ota ambef_bias
extracted: layout
	$(SIGNOFF) extract signoff/ota.toml $(DRAWN)
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit $$?; \
	done

# layout picture of the OTA with its bias for the documents
picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/ambef_ota.gds,build/gds/ambef_bias.gds -rd png=doc/ota_layout.png

# each block's shortest bench once at every crossing of the ranges, outside CI;
# make -j2 crossings runs two at a time, and a run is made again only once its log is removed
crossings: $(CROSSING_LOGS)
	@cat $(CROSSING_LOGS)
	@! grep -l "^exit status" $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p build/crossings
	@$(SIGNOFF) sim benches/crossings/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
		--out build/crossings/$* > $@ 2>&1 || echo "exit status $$?" >> $@
	@echo "== $* done"

# one 0.6 FS sine through the transistors, the model at the same corner without noise and the
# ideal loop, into build/sine/CORNER, outside CI
# the band keeps 16 bins at any CYCLES, which is OSR 128 at 4096 and OSR 8 at 256
sine: CORNER ?= tt
sine: CYCLES ?= 4096
sine:
	@test -f build/extracted/ambef_ota.merged.spice -a -f build/extracted/ambef_bias.merged.spice \
		|| { echo "sine: the drawn OTA and bias are not extracted, run make extracted"; exit 1; }
	@mkdir -p build/sine/$(CORNER)
	$(SIGNOFF) sim benches/sine/sine.toml sine --corner $(CORNER) --at cycles=$(CYCLES) \
		--out build/sine/$(CORNER)/transistors
	$(SIGNOFF) sim benches/sine/sine.toml sine_model --corner $(CORNER) --at cycles=$(CYCLES) \
		--out build/sine/$(CORNER)/model
	$(PYTHON) -m ambef.sine report build/sine/$(CORNER) --corner $(CORNER) --cycles $(CYCLES)

# decimator benches in Icarus, into build/decimator and build/decimator_reset
decimator:
	$(PYTHON) benches/decimator/run.py words
	$(PYTHON) benches/decimator/run.py reset

# the decimator through the stock OpenROAD flow into build/flow, on two threads
flow:
	$(PYTHON) flow/run.py
