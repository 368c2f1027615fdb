PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tavlok.toml
CORNER ?= tt
WIRES_REFERENCE ?= build/ci-f1f2704/values.csv
WIRES_COMMIT ?= f1f2704
WIRES_JOBS ?= 3
RUN_BUILD ?= build/signoff
RUN_NAME ?= $(error name the run that made $(RUN_BUILD), as RUN_NAME="...")
CTRL_AREA ?= 423.9
CTRL_RUN ?= flow bench on commit 85cbdbe

.PHONY: all model requirements test loop ring pump bench crossings signoff tables area plots results bandwidth wires flow clean

all: model

model: build/model/tavlok_vco.osdi build/model/tavlok_divphase.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# pip returns at once when the pinned versions are already in place
requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: model requirements
	$(PYTHON) -m pytest -q tests

loop: model requirements
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

ring pump: requirements
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

bench: model requirements
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: model requirements
	$(PYTHON) benches/crossings.py --jobs 2

signoff: model requirements
	$(SIGNOFF) run $(CONFIG)

tables: requirements
	$(PYTHON) benches/kit_tables.py

# FLOW_LOG=build/.../command.log takes tavlok_ctrl's cell area from a flow bench log instead
area:
	$(PYTHON) benches/area.py $(if $(FLOW_LOG),--flow-log $(FLOW_LOG),--ctrl-area $(CTRL_AREA)) --ctrl-run "$(CTRL_RUN)"

plots: requirements
	$(PYTHON) doc/plots/make_plots.py --build $(RUN_BUILD) --run "$(RUN_NAME)"

results: requirements
	$(PYTHON) doc/results.py $(RUN_BUILD)/tavlok/spec/values.csv --run "$(RUN_NAME)"

bandwidth: requirements
	$(PYTHON) model/bandwidth_jitter.py $(RUN_BUILD)/tavlok/spec/model/$(CORNER)

wires: model requirements
	$(PYTHON) benches/wires.py $(WIRES_REFERENCE) --reference-commit $(WIRES_COMMIT) --jobs $(WIRES_JOBS) \
		--reference-name "the clean-clone CI run of commit $(WIRES_COMMIT)"

flow: requirements
	$(PYTHON) flow/run.py

clean:
	rm -rf build
