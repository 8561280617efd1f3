# leyrelock build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/leyrelock.toml

.PHONY: setup model test loop loop-split wire2 crossings margins signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

MODELS = $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

test: setup model
	$(PYTHON) -m pytest -q tests

loop: setup model
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Settling run on the Verilog-A oscillator and ten transistor cycles, at the corners that a full run would not fit
loop-split: setup model
	for corner in ss ff; do \
	    $(PYTHON) bench/loop.py --dev $$corner --run split --workdir $(CURDIR)/build/loop-split/$$corner || exit 1; \
	done

# Every bench at every corner with doubled wire loads, the layout stand-in
wire2: setup model
	$(PYTHON) -m leyrelock.offcorner wire2

# Each block's shortest bench at the corner crossings
crossings: setup model
	$(PYTHON) -m leyrelock.offcorner crossings

# Margin tables of the datasheet from the recorded results
margins:
	$(PYTHON) -m leyrelock.margins

signoff: setup model
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
