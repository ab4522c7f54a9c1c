CARGO ?= cargo
PYTHON ?= python3
JOBS ?= $(shell nproc)
BIN := target/release/kabquadsizer
# the binary carries the corners of the limits file
SOURCES := Cargo.toml Cargo.lock signoff/biquad.limits.toml $(shell find src -name '*.rs')
DOCS := $(wildcard doc/*.rst)
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := bp1k

.PHONY: all views ratios sizing decks lut bench-lut test docs figures acceptance cases guard-ring layout-ratios centroid check clean

all: views ratios sizing decks docs

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

# the Python packages live in a virtual environment of the checkout
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

views: $(BIN) build/lut/.done designs/$(DESIGN).toml
	$(BIN) build --out build --spec designs/$(DESIGN).toml --lut build/lut

ratios: build/$(DESIGN)/ratios.toml

build/$(DESIGN)/ratios.toml: $(BIN) designs/$(DESIGN).toml
	$(BIN) ratios designs/$(DESIGN).toml --out build

sizing: build/$(DESIGN)/ota.toml

build/$(DESIGN)/ota.toml: $(BIN) build/lut/.done designs/$(DESIGN).toml
	$(BIN) size designs/$(DESIGN).toml --lut build/lut --out build

# the loop and settling decks hold the design's capacitors and its step; size writes the predictions
decks: build/$(DESIGN)/ratios.toml build/$(DESIGN)/ota.toml $(VENV)/installed
	$(PY) benches/decks.py build/$(DESIGN)/ratios.toml build/$(DESIGN)/predictions.toml --out build/benches
	$(PY) benches/clkgen_deck.py spice --out build/benches/clkgen.sp

lut: build/lut/.done

# the tables follow the sweep code and the corners, not every change of the binary
build/lut/.done: signoff/biquad.limits.toml src/gmid.rs src/ron.rs src/lut.rs src/transmission_gate.rs | $(BIN)
	$(BIN) lut --out build/lut --jobs $(JOBS)
	touch $@

# three full sweeps from an empty folder each, then the median wall time
bench-lut: $(BIN)
	@mkdir -p build
	@rm -f build/bench-lut.times
	@for run in 1 2 3; do \
		rm -rf build/bench-lut; \
		/usr/bin/time -a -o build/bench-lut.times -f '%e %U %S' \
			$(BIN) lut --out build/bench-lut --jobs $(JOBS) > /dev/null || exit 1; \
	done
	@awk '{ printf "run %d: wall %.2f s, user %.2f s, system %.2f s\n", NR, $$1, $$2, $$3 }' build/bench-lut.times
	@sort -n build/bench-lut.times | awk 'NR == 2 { printf "median wall: %.2f s\n", $$1 }'

test: build/lut/.done $(VENV)/installed
	$(CARGO) test --release --locked
	$(PY) -m unittest discover -s model/tests -t .
	$(PY) -m unittest discover -s checks/tests -t .
	$(PY) -m unittest discover -s benches/tests -t .

# docutils stops at the first warning, so a broken table fails the build
docs: $(DOCS:doc/%.rst=build/doc/%.html) figures

# pictures of the built arrays for doc/caparray.rst
figures: views $(VENV)/installed
	@mkdir -p build/doc
	$(PY) doc/figures/render_gds.py build/gds/caparray2.gds build/doc/caparray2.png

build/doc/%.html: doc/%.rst $(VENV)/installed
	@mkdir -p build/doc
	$(PY) -m docutils --halt=warning $< $@

acceptance: build/$(DESIGN)/ratios.toml $(VENV)/installed
	$(PY) -m model.check build/$(DESIGN)/ratios.toml

cases: $(BIN) $(VENV)/installed
	$(PY) -m model.cases $(BIN) tests/cases build/cases signoff/pending

# the input pair of every ota that the build writes sits in a closed p+ ring on vssa
guard-ring: views $(VENV)/installed
	$(PY) -m checks.guard_ring build/gds/ota.gds

# f0 and Q of the arrays' extracted capacitance against the tool's table, and the reading of C6
# and C2 against the extracted mimunit and the kit's unit
layout-ratios: views ratios $(VENV)/installed
	signoff extract signoff/biquad.toml mimunit caparray1 caparray2
	$(PY) -m checks.layout_ratios --ratios build/$(DESIGN)/ratios.toml --block build/spice/biquad.spice \
		--array caparray1=build/extracted/caparray1.spice --array caparray2=build/extracted/caparray2.spice
	$(PY) -m unittest checks.tests.extracted_arrays

# every capacitor of both arrays in common centroid, found in the GDS from the pins
centroid: views ratios $(VENV)/installed
	$(PY) -m checks.centroid --ratios build/$(DESIGN)/ratios.toml build/gds/caparray1.gds build/gds/caparray2.gds

check: views ratios sizing decks test docs acceptance cases guard-ring layout-ratios centroid
	signoff run signoff/biquad.toml -j $(JOBS)

clean:
	rm -rf build target
