PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending plots layout picture

# modulator at typical on a DC input of +0.5 FS
sim:
	$(SIGNOFF) sim signoff/ambef.toml dc --corner tt --at u_fs=0.5

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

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

# layout picture of the OTA with its bias for the documents
picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/ambef_ota.gds,build/gds/ambef_bias.gds -rd png=doc/ota_layout.png
