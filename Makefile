PYTHON ?= python3
CONFIG := signoff/dalsine.toml
CORNER ?= tt
JOBS ?= 2

COSIM := build/cosim/dalsine_cosim.so
RTL := $(wildcard rtl/*.sv)
GENERATED := benches/tone_words.inc benches/substep_codes.inc

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all build stimulus test check signoff play top step substep cmp cmp_search cmp_core logic dr1 dr2 dr3 fs255 fs_sweep noise calsweep crossed flow layout_gds layout layout_plot clean

all: build

# co-simulation library
build: $(COSIM)

$(COSIM): $(RTL) tools/build_cosim.sh
	sh tools/build_cosim.sh

# generated bench stimulus
stimulus:
	$(PYTHON) -m model.tone > benches/tone_words.inc
	$(PYTHON) -m model.stimulus > benches/substep_codes.inc

# array layout, and its picture in doc/
layout_gds:
	$(KLAYOUT_PYTHON) tools/draw_array.py build/layout/dalsine_array.gds

# magic's extraction with the fingers of every drawn device joined again, the array's extracted netlist
layout: layout_gds
	signoff extract tools/array_extract.toml
	$(PYTHON) tools/join_fingers.py build/extracted/dalsine_array.spice build/layout/dalsine_array_joined.spice

layout_plot: layout
	$(KLAYOUT_PYTHON) tools/plot_array.py build/layout/dalsine_array.gds doc/array_layout.png

# unit tests and the co-simulation tests
test: build
	$(PYTHON) -m pytest -q tests

# whole sign-off, every configuration
signoff: build layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

check: test signoff

# single benches at one corner
play top: build
	signoff sim $(CONFIG) top --corner $(CORNER)

step substep cmp cmp_search: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# comparator on the whole core's cal load after a 0 and after a 1, cells and branches 0, 1 and 7
cmp_core:
	for branch in 0 1 7; do \
		signoff sim $(CONFIG) cmp_core --corner $(CORNER) --at branch=$$branch || exit 1; \
	done

# logic testbench and reset test in Icarus
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# design-review runs, recorded in doc/verification.rst
dr1: build
	$(PYTHON) tools/dr1.py

dr2:
	signoff sim $(CONFIG) repsel --corner $(CORNER)

dr3: build
	for corner in tt slow_cold fast_hot; do \
		signoff sim $(CONFIG) cmp --corner $$corner --samples 20 --at launch_delay=1e-9 || exit 1; \
	done

# tone at fs 255 at the pins, first analysed cycle against the last (DR8), recorded in doc/verification.rst
FS255_OUT = build/fs255/$(CORNER)

fs255: build
	signoff sim $(CONFIG) top --corner $(CORNER) --at fs_code=255 -j 1 --out $(FS255_OUT)
	$(PYTHON) benches/fs255_post.py $(FS255_OUT)/spec/top/$(CORNER)_fs_code_255*

# the model with fs 128, 160, 200 and 255 at the pins after the search at fs 160, 20 mismatch samples
# at one corner (slow_cold by default), recorded in doc/model.rst
FS_SWEEP_CORNER ?= slow_cold

fs_sweep: build
	signoff sim $(CONFIG) model --corner $(FS_SWEEP_CORNER) --samples 20 --at fs=128,160,200,255 --out build/fs_sweep

# output noise at a static code, an estimate from .noise
noise:
	signoff sim $(CONFIG) noise --corner $(CORNER)

# trim search replayed over 20 mismatch samples at three corners, recorded in doc/verification.rst
# the corners run one after another, each in its own folder; a corner with failed runs does not
# stop the others, and the summary lists the failures before the target fails
CALSWEEP_CORNERS := tt slow_cold fast_hot
CALSWEEP_SAMPLES := 20

calsweep:
	rm -rf build/calsweep
	status=0; \
	for corner in $(CALSWEEP_CORNERS); do \
		signoff sim $(CONFIG) calibration --corner $$corner --samples $(CALSWEEP_SAMPLES) \
			-j $(JOBS) --out build/calsweep/$$corner || status=1; \
	done; \
	$(PYTHON) -m benches.calsweep --samples $(CALSWEEP_SAMPLES) \
		$(foreach corner,$(CALSWEEP_CORNERS),$(corner)=build/calsweep/$(corner)) || status=1; \
	exit $$status

# each block's shortest bench at the crossed corners of tools/crossed.toml, one run after another
CROSSED_CORNERS := ss_high_cold ff_low_hot ss_low_hot ff_high_cold ss_passives_low ff_passives_high
CROSSED_BENCHES ?= track cmp cmp_search step crossing

crossed: build layout
	status=0; \
	for bench in $(CROSSED_BENCHES); do \
		for corner in $(CROSSED_CORNERS); do \
			signoff sim tools/crossed.toml $$bench --corner $$corner -j 1 || status=1; \
		done; \
	done; \
	exit $$status

# the logic through the stock OpenROAD flow in build/flow, and its figures
flow:
	SIGNOFF_DIR=$(CURDIR)/build $(PYTHON) benches/flow.py

# the top bench with VDD and VSS through the package and the ip's own decoupling, recorded in
# doc/verification.rst
SUPPLY_OUT = build/supply/package_$(CORNER)

.PHONY: supply
supply: build
	signoff sim $(CONFIG) top_supply --corner $(CORNER) --out $(SUPPLY_OUT)

# mid's effective capacitance by ac at three corners and sub-steps 0, 8 and 15, and the crossing
# bench's words judged from the switches' drain currents at three corners, both recorded in the
# verification records; a failed corner does not stop the others
MID_CORNERS := tt slow_cold fast_hot

.PHONY: midcap units
midcap:
	status=0; \
	for corner in $(MID_CORNERS); do \
		signoff sim $(CONFIG) midcap --corner $$corner --at substep=0,8,15 --out build/midcap/$$corner || status=1; \
	done; \
	exit $$status

units:
	status=0; \
	for corner in $(MID_CORNERS); do \
		signoff sim $(CONFIG) crossing_units --corner $$corner --out build/units/$$corner || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec

# mid path operating points at the three corners and the crossed ones, one run after another, recorded
# in the verification records. The extracted array gives x and its charge, the schematic array the
# cascode and source margins. A failed run does not stop the others, and the summary marks it
MIDOP_CORNERS := tt slow_cold fast_hot
MIDOP_OUT := build/midop

.PHONY: midop
midop:
	$(PYTHON) -c 'import sys, tomllib; first, second = (tomllib.load(open(path, "rb")) for path in sys.argv[1:]); cells = lambda config: (config["library"], config.get("cell")); sys.exit(None if cells(first) == cells(second) else sys.argv[2] + " lists other cells than " + sys.argv[1])' $(CONFIG) tools/crossed.toml
	mkdir -p $(MIDOP_OUT)
	printf 'include = "tools/crossed.toml"\n\n[[bench]]\nname = "midop"\ndeck = "benches/midop.sp"\npost = "python3 benches/midop_post.py"\nminutes = 4\n' > $(MIDOP_OUT)/crossed.toml
	status=0; \
	for corner in $(MIDOP_CORNERS) $(CROSSED_CORNERS); do \
		case " $(MIDOP_CORNERS) " in *" $$corner "*) config=$(CONFIG) ;; *) config=$(MIDOP_OUT)/crossed.toml ;; esac; \
		signoff sim $$config midop --corner $$corner -j 1 --out $(MIDOP_OUT)/$$corner/extracted || status=1; \
		signoff sim $$config midop --corner $$corner -j 1 --schematic --at schematic_array=1 \
			--out $(MIDOP_OUT)/$$corner/schematic || status=1; \
	done; \
	$(PYTHON) benches/midop_post.py --summary $(MIDOP_OUT) $(MIDOP_CORNERS) $(CROSSED_CORNERS) || status=1; \
	exit $$status

# the transient form's split on top records, fitted on alternate samples and scored on the others;
# TOP_RECORDS holds a folder of top.txt for each corner
TOP_RECORDS ?= build/signoff/dalsine/spec/top

.PHONY: top_split
top_split:
	$(PYTHON) -m model.transient $(TOP_RECORDS) $(MID_CORNERS) $(if $(TOP_START),--start $(TOP_START))
