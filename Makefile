CARGO ?= cargo
PYTHON ?= python3
JOBS ?= $(shell nproc)
BIN := target/release/kabquadsizer
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
DOCS := $(wildcard doc/*.rst)

.PHONY: all views test docs check clean

all: views docs

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

views: $(BIN)
	$(BIN) build --out build

test:
	$(CARGO) test --release --locked

# docutils stops at the first warning, so a broken table fails the build
docs: $(DOCS:doc/%.rst=build/doc/%.html)

build/doc/%.html: doc/%.rst
	@mkdir -p build/doc
	$(PYTHON) -m docutils --halt=warning $< $@

check: views test docs
	signoff run signoff/biquad.toml -j $(JOBS)

clean:
	rm -rf build target
