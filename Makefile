PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tavlok.toml
CORNER ?= tt

.PHONY: all model test loop ring pump bench crossings signoff tables plots wires clean

all: model

model: build/model/tavlok_vco.osdi build/model/tavlok_divphase.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

test: model
	$(PYTHON) -m pytest -q tests

loop: model
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

ring pump:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

bench: model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: model
	$(PYTHON) benches/crossings.py --jobs 2

signoff: model
	$(SIGNOFF) run $(CONFIG)

tables:
	$(PYTHON) benches/kit_tables.py

plots:
	$(PYTHON) doc/plots/make_plots.py

wires: model
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at wire_cap=0.3e-15

clean:
	rm -rf build
