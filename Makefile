PYTHON ?= python3
CONFIG := signoff/dalsine.toml
CORNER ?= tt

COSIM := build/cosim/dalsine_cosim.so
RTL := $(wildcard rtl/*.sv)
GENERATED := benches/tone_words.inc benches/substep_codes.inc

.PHONY: all build stimulus test check signoff play top step substep cmp dr1 dr2 dr3 clean

all: build

# co-simulation library
build: $(COSIM)

$(COSIM): $(RTL) tools/build_cosim.sh
	sh tools/build_cosim.sh

# generated bench stimulus
stimulus:
	$(PYTHON) -m model.tone > benches/tone_words.inc
	$(PYTHON) -m model.stimulus > benches/substep_codes.inc

# unit tests and the co-simulation tests
test: build
	$(PYTHON) -m pytest -q tests

# whole sign-off, every configuration
signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

check: test signoff

# single benches at one corner
play top: build
	signoff sim $(CONFIG) top --corner $(CORNER)

step substep cmp: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build spec
