SIGNOFF ?= signoff
CONFIG  := signoff/doctia.toml
CORNER  ?= tt
TEMP    ?= 27

corner_tt      := tt
corner_typical := tt
corner_ss      := ss_cold
corner_slow    := ss_cold
corner_ff      := ff_cold
corner_fast    := ff_cold
corner_ss_cold := ss_cold
corner_ss_hot  := ss_hot
corner_ff_cold := ff_cold
corner_ff_hot  := ff_hot
signoff_corner  = $(corner_$(CORNER))

.PHONY: sim noise check test signoff pending layout netlists drc lvs pex crossings model records linearity walk datasheet kit logic flow cdiode

KLAYOUT ?= klayout
BLOCKS  := pretia postamp bias_ref bias_dist
GDS     := $(BLOCKS:%=build/gds/%.gds)
MERGED  := $(BLOCKS:%=build/merged/%.spice)
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS := ss_hv_cold,ss_hv_hot,ff_lv_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "no ihp-sg13g2 models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# whole chain at one process corner and temperature
sim: kit netlists benches/pretia_conventional.spice
	@test -n "$(signoff_corner)" || { echo "unknown CORNER '$(CORNER)': use tt, ss or ff (typical, slow, fast)"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) ac --corner $(signoff_corner) --at temp=$(TEMP)
	$(SIGNOFF) sim $(CONFIG) pulse --corner $(signoff_corner) --at temp=$(TEMP)

noise: kit netlists
	$(SIGNOFF) sim $(CONFIG) noise --corner tt

# the conventional pre-TIA of the compare bench: CF1 moved across RF2 and RF3
benches/pretia_conventional.spice: circuits/pretia.spice tools/conventional.sh
	sh tools/conventional.sh $< > $@

# the tests in parallel workers, at most four
TEST_WORKERS := $(shell n=$$(nproc 2>/dev/null || echo 1); [ $$n -gt 4 ] && n=4; echo $$n)

test:
	python3 -m pytest -q -n $(TEST_WORKERS) tests

# The blocks' own configurations run one after another beside the chain's, their
# output held in build/logs until the chain's run ends.
BLOCK_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: kit netlists
	@mkdir -p build/logs; \
	( for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  done ) & blocks=$$!; \
	echo "== $(SIGNOFF) run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: kit test signoff pending

# drawn blocks
layout: kit $(GDS)

# The kit's PCell library writes its modules to fixed names in the temporary
# folder, so each build takes a folder of its own to avoid a race with another.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(dir $@) build/tmp/layout_$*
	TMPDIR=$(abspath build/tmp/layout_$*) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $<

# Magic's extraction of each drawn block with its parallel fingers merged, the
# netlist that every chain bench simulates (the cells' extracted key in
# signoff/doctia.toml); the blocks' own configurations keep Magic's netlist
netlists: layout $(MERGED)

config_pretia    := signoff/pretia.toml
config_postamp   := signoff/postamp.toml
config_bias_ref  := signoff/bias.toml
config_bias_dist := signoff/bias.toml

build/merged/%.spice: build/gds/%.gds circuits/%.spice tools/merge_fingers.py
	$(SIGNOFF) extract $(config_$*) $*
	python3 tools/merge_fingers.py build/extracted/$*.spice $@

# committed pictures of the drawn blocks
doc/%_layout.png: build/gds/%.gds layout/plot.py
	@mkdir -p build/tmp/plot_$*
	TMPDIR=$(abspath build/tmp/plot_$*) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd block=$* -r layout/plot.py

# committed picture of the routed range control logic, after make flow
doc/gain_ctrl_layout.png: layout/plot.py
	@mkdir -p build/tmp/plot_gain_ctrl
	TMPDIR=$(abspath build/tmp/plot_gain_ctrl) \
	$(KLAYOUT) -zz -rd block=gain_ctrl -r layout/plot.py

drc: layout
	$(SIGNOFF) run signoff/pretia.toml --only drc
	$(SIGNOFF) run signoff/postamp.toml --only drc
	$(SIGNOFF) run signoff/bias.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/pretia.toml --only lvs
	$(SIGNOFF) run signoff/postamp.toml --only lvs
	$(SIGNOFF) run signoff/bias.toml --only lvs

# chain benches with the four extracted blocks
# Every low-range row carries low_range = 1 in its own `at`, so one run judges
# each row in its own range, and its exit status is read.
pex: netlists
	$(SIGNOFF) sim signoff/doctia.toml ac pulse loop postloop compression --corner $(CORNERS) --samples 0 --out build/signoff/pex

# off-corner crossings of the extracted chain, outside CI
crossings: netlists
	$(SIGNOFF) sim signoff/crossings/crossings.toml loop postloop startup ac pulse compression --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# range control logic: self-checking bench and reset test in Icarus
logic:
	sh logic/bench.sh

# range control logic through the stock OpenROAD flow, in build/flow
flow:
	sh logic/flow.sh

# photodiode capacitance against the margins of both ranges, outside CI
# The sweep runs past the capacitance where a margin fails on purpose, so the
# rows it misses are expected and its exit status is not read. The datasheet
# reads the margins from the run folders and fails if any is missing.
CDIODE := 1.4p,1.5p,1.6p,1.7p,1.8p,1.9p,2p,2.1p,2.2p,2.3p,2.4p,2.5p,2.6p,2.7p,2.8p,2.9p,3p

cdiode: netlists
	-$(SIGNOFF) sim $(CONFIG) ac loop --corner ss_hot,ff_cold --samples 0 --at low_range=0,1 --at cdiode=$(CDIODE) --out build/signoff/cdiode

# behavioural model refitted at one corner
model: kit netlists
	@test -n "$(signoff_corner)" || { echo "unknown CORNER '$(CORNER)': use tt, ss, ff or a corner name"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model --corner $(signoff_corner) --samples 0 --out build/model/$(signoff_corner)
	cp build/model/$(signoff_corner)/spec/model/$(signoff_corner)/doctia_params.svh build/model/$(signoff_corner).svh
	@echo "fitted parameters of both ranges: build/model/$(signoff_corner).svh"

# long records of the model, each checked against three transistor points, outside CI
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

records: linearity walk

linearity walk: kit netlists
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(RECORD_CORNERS) --samples 0 --out build/records/$@

# datasheet from the last signoff run, records and capacitance sweep, each named
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON): doc/requirements-plots.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r doc/requirements-plots.txt
	touch $@

datasheet: $(PLOT_PYTHON)
	@test -n "$(RUN)" -a -n "$(RECORDS_RUN)" -a -n "$(SWEEP_RUN)" -a -n "$(BLOCKS_RUN)" || { echo "name the signoff run, the records run, the capacitance sweep and the blocks' runs, e.g. make datasheet RUN=Y RECORDS_RUN=AC SWEEP_RUN=AB BLOCKS_RUN=Z"; exit 1; }
	$(PLOT_PYTHON) doc/plots.py --runs build/signoff/doctia/spec --out doc/plots --label "run $(RUN)"
	python3 doc/datasheet.py --runs build/signoff/doctia/spec --records build/records --sweep build/signoff/cdiode/spec --cdiode $(CDIODE) --run "$(RUN)" --records-run "$(RECORDS_RUN)" --sweep-run "$(SWEEP_RUN)" --blocks-run "$(BLOCKS_RUN)" --out doc/datasheet.rst
