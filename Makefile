CONFIG := signoff/polka_triplet.toml
CORNER ?= tt
PYTHON ?= python3
STAMP := build/.setup

.PHONY: setup test chain noise tia_loop startup s11 headroom offset headroom-record signoff loading noise-map pending clean

setup: $(STAMP)

$(STAMP):
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest
	mkdir -p build
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

chain noise tia_loop startup s11 headroom: $(STAMP)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

offset: $(STAMP)
	$(PYTHON) -m sweeps.record offset tt,ss_cold

headroom-record: $(STAMP)
	$(PYTHON) -m sweeps.record headroom tt,ss_cold,ss_hot,ff_hot

loading: $(STAMP)
	$(PYTHON) -m sweeps.loading 3

noise-map: $(STAMP)
	$(PYTHON) -m sweeps.noise_map 6

signoff: $(STAMP)
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
