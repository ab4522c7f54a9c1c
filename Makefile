CARGO ?= cargo
PYTHON ?= python3
JOBS ?= $(shell nproc)
BIN := target/release/kabquadsizer
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
DOCS := $(wildcard doc/*.rst)
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := bp1k

.PHONY: all views ratios test docs acceptance cases check clean

all: views ratios docs

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

# the Python packages live in a virtual environment of the checkout
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

views: $(BIN)
	$(BIN) build --out build

ratios: build/$(DESIGN)/ratios.toml

build/$(DESIGN)/ratios.toml: $(BIN) designs/$(DESIGN).toml
	$(BIN) ratios designs/$(DESIGN).toml --out build

test: $(VENV)/installed
	$(CARGO) test --release --locked
	$(PY) -m unittest discover -s model/tests -t .

# docutils stops at the first warning, so a broken table fails the build
docs: $(DOCS:doc/%.rst=build/doc/%.html)

build/doc/%.html: doc/%.rst $(VENV)/installed
	@mkdir -p build/doc
	$(PY) -m docutils --halt=warning $< $@

acceptance: build/$(DESIGN)/ratios.toml $(VENV)/installed
	$(PY) -m model.check build/$(DESIGN)/ratios.toml

cases: $(BIN) $(VENV)/installed
	$(PY) -m model.cases $(BIN) tests/cases build/cases signoff/pending

check: views ratios test docs acceptance cases
	signoff run signoff/biquad.toml -j $(JOBS)

clean:
	rm -rf build target
