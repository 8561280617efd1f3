# leyrelock build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/leyrelock.toml

.PHONY: setup model test loop signoff clean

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

signoff: setup model
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
