# leyrelock build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/leyrelock.toml

.PHONY: setup model test loop flow loop-split standby-exit wire2 crossings margins signoff release clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

MODELS = $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS) build/bench/step_window.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

build/bench/step_window.osdi: bench/step_window.va
	mkdir -p build/bench
	openvaf $< -o $@

test: setup model
	$(PYTHON) -m pytest -q tests

loop: setup model
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

flow: setup
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# Settling run on the Verilog-A oscillator and ten transistor cycles, at the corners that a full run would not fit
loop-split: setup model
	for corner in ss ff; do \
	    $(PYTHON) bench/loop.py --dev $$corner --run split --workdir $(CURDIR)/build/loop-split/$$corner || exit 1; \
	done

# Standby exit on transistors and on the model at each corner, recorded in doc/results for the model bench
# Each corner runs its simulations one at a time, so make -j2 runs two corners on two cores.
EXIT_CORNERS = standby-exit-tt standby-exit-ss standby-exit-ff

.PHONY: $(EXIT_CORNERS)

standby-exit: $(EXIT_CORNERS)

$(EXIT_CORNERS): standby-exit-%: setup model
	$(PYTHON) bench/standby_exit.py --dev $* --workdir $(CURDIR)/build/standby-exit/$* \
	    --record "make standby-exit at commit $$(git rev-parse --short HEAD)"

# Every bench at every corner with doubled wire loads, the layout stand-in
wire2: setup model
	$(PYTHON) -m leyrelock.offcorner wire2

# Each block's shortest bench at the corner crossings
crossings: setup model
	$(PYTHON) -m leyrelock.offcorner crossings

# Datasheet plots from the benches' folders of a sign-off run, with LABEL naming the run
.PHONY: plots
PLOTS_RUN ?= build/signoff/leyrelock/spec
plots: setup
	@test -n "$(LABEL)" || { echo 'make plots: set LABEL, for example LABEL="sign-off run of commit abc1234"'; exit 1; }
	$(PYTHON) -m leyrelock.plots --run $(PLOTS_RUN) --label "$(LABEL)" $(if $(PLOTS_FLOW),--flow $(PLOTS_FLOW))

# Margin tables of the datasheet from the recorded results
margins:
	$(PYTHON) -m leyrelock.margins

signoff: setup model
	$(SIGNOFF) run $(CONFIG)

# Release bars, with the report, values and log kept in build/release, since every sign-off run empties its folder
release: setup model
	rm -rf build/release && mkdir -p build/release
	git rev-parse --short HEAD > build/release/commit
	git status --porcelain > build/release/uncommitted
	$(SIGNOFF) run $(CONFIG) --release 2>&1 | tee build/release/signoff.log
	cp build/signoff/leyrelock/report.json build/release/report.json
	cp build/signoff/leyrelock/spec/values.csv build/release/values.csv
	tail -n 1 build/release/signoff.log | grep -qx 'SIGNOFF PASS'

clean:
	rm -rf build
