CONFIG := signoff/polka_triplet.toml
CORNER ?= tt
PYTHON ?= python3
STAMP := build/.setup
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RUN ?= build/signoff/polka_triplet
RUN_NAME ?=
SCHEMATIC_RUN ?=
SCHEMATIC_NAME ?=
SPLIT_RUN ?=
SPLIT_NAME ?=
RECORDS ?= doc
PLOTS_OPTIONS ?=

.PHONY: layout netlist layout-picture setup test chain noise tia_loop startup s11 headroom lo_drive subcarriers model offset mismatch headroom-record signoff loading noise-map noise-check channels packet crossed floating-source trim-flow trim-picture plots pending clean

setup: $(STAMP)

$(STAMP):
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest matplotlib
	mkdir -p build
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# a missed row still ends in success once the bench has printed its figures; a failed run does not
chain noise tia_loop startup s11 headroom lo_drive subcarriers model: $(STAMP) netlist
	$(PYTHON) -m sweeps.bench $(CONFIG) $@ --corner $(CORNER)

offset: $(STAMP) netlist
	$(PYTHON) -m sweeps.record offset tt,ss_cold

mismatch: $(STAMP) netlist
	$(PYTHON) -m sweeps.bench $(CONFIG) mismatch --corner tt --samples 30

headroom-record: $(STAMP) netlist
	$(PYTHON) -m sweeps.record headroom tt,ss_cold,ss_hot,ff_hot

loading: $(STAMP) netlist
	$(PYTHON) -m sweeps.loading 6 tt,ss_hot

noise-check: $(STAMP) netlist
	$(PYTHON) -m sweeps.noise_check 4 tt,ss_hot

# every 20 MHz channel at tt and ss_hot over the 30 mismatch samples, through the model
channels: $(STAMP) netlist
	$(PYTHON) -m sweeps.channels 8

crossed: $(STAMP) netlist
	$(PYTHON) -m sweeps.crossed 4

floating-source: $(STAMP) netlist
	$(PYTHON) -m sweeps.floating_source 4

noise-map: $(STAMP) netlist
	$(PYTHON) -m sweeps.noise_map 4

# the inputs name each corner's model parameters, trim codes and run
packet: $(STAMP)
	$(PYTHON) -m sweeps.packet build/records/packet_inputs.json

trim-flow: $(STAMP)
	$(PYTHON) -m sweeps.bench $(CONFIG) trim_flow --corner tt --out build/signoff/trim_flow

# the routed trim search's GDS, drawn small for the docs
trim-picture: trim-flow
	$(LAYOUT_PYTHON) layout/picture.py build/signoff/trim_flow/spec/trim_flow/tt/orfs/results/ihp-sg13g2/trim_search/base/6_final.gds doc/trim_layout.png 500x500

signoff: $(STAMP) netlist
	signoff run $(CONFIG)
	signoff run signoff/core.toml

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(LAYOUT_PYTHON) layout/core.py build/layout/core.gds

# magic extracts every finger as a device of its own; the benches simulate the fingers merged
netlist: layout
	rm -f build/extracted/core.spice build/extracted/core_merged.spice
	signoff extract -D merged= signoff/core.toml core
	$(PYTHON) layout/fingers.py build/extracted/core.spice build/extracted/core_merged.spice

layout-picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/core.gds doc/core_layout.png

# the datasheet's plots and its table of rows from a finished sign-off run, the table into doc/datasheet.md; PLOTS_OPTIONS=--no-records
# leaves out the channel and packet plots
plots: $(STAMP)
	$(if $(RUN_NAME),,$(error RUN_NAME must name the run in $(RUN), for example RUN_NAME="CI run of commit 8ea8213"))
	$(if $(SCHEMATIC_RUN),$(if $(SCHEMATIC_NAME),,$(error SCHEMATIC_NAME must name the run in $(SCHEMATIC_RUN) by its commit and command)))
	$(if $(SPLIT_RUN),$(if $(SPLIT_NAME),,$(error SPLIT_NAME must name the run in $(SPLIT_RUN) by its commit and command)))
	$(PYTHON) -m measure.plots $(RUN) --run "$(RUN_NAME)" --records $(RECORDS) --out doc/plots --datasheet doc/datasheet.md \
		$(if $(SCHEMATIC_RUN),--schematic $(SCHEMATIC_RUN) --schematic-name "$(SCHEMATIC_NAME)") \
		$(if $(SPLIT_RUN),--split $(SPLIT_RUN) --split-name "$(SPLIT_NAME)") $(PLOTS_OPTIONS)

pending:
	cat signoff/pending

clean:
	rm -rf build
