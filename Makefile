CONFIG := signoff/polka_triplet.toml
CORNER ?= tt
PYTHON ?= python3
STAMP := build/.setup
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-picture setup test chain noise tia_loop startup s11 headroom lo_drive subcarriers model offset mismatch headroom-record signoff loading noise-map noise-check crossed pending clean

setup: $(STAMP)

$(STAMP):
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest
	mkdir -p build
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

chain noise tia_loop startup s11 headroom lo_drive subcarriers model: $(STAMP) layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

offset: $(STAMP) layout
	$(PYTHON) -m sweeps.record offset tt,ss_cold

mismatch: $(STAMP) layout
	signoff sim $(CONFIG) mismatch --corner tt --samples 30

headroom-record: $(STAMP) layout
	$(PYTHON) -m sweeps.record headroom tt,ss_cold,ss_hot,ff_hot

loading: $(STAMP) layout
	$(PYTHON) -m sweeps.loading 6 tt,ss_hot

noise-check: $(STAMP) layout
	$(PYTHON) -m sweeps.noise_check 4 tt,ss_hot

crossed: $(STAMP) layout
	$(PYTHON) -m sweeps.crossed 4

noise-map: $(STAMP) layout
	$(PYTHON) -m sweeps.noise_map 4

signoff: $(STAMP) layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(LAYOUT_PYTHON) layout/core.py build/layout/core.gds

layout-picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/core.gds doc/core_layout.png

pending:
	cat signoff/pending

clean:
	rm -rf build
