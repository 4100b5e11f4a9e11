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
signoff_corner  = $(corner_$(CORNER))

.PHONY: sim noise check test signoff pending layout drc lvs pex model datasheet kit

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "no ihp-sg13g2 models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# whole chain at one process corner and temperature
sim: kit benches/pretia_conventional.spice
	@test -n "$(signoff_corner)" || { echo "unknown CORNER '$(CORNER)': use tt, ss or ff (typical, slow, fast)"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) ac --corner $(signoff_corner) --at temp=$(TEMP)
	$(SIGNOFF) sim $(CONFIG) pulse --corner $(signoff_corner) --at temp=$(TEMP)

noise: kit
	$(SIGNOFF) sim $(CONFIG) noise --corner tt

# the conventional pre-TIA of the compare bench: CF1 moved across RF2 and RF3
benches/pretia_conventional.spice: circuits/pretia.spice tools/conventional.sh
	sh tools/conventional.sh $< > $@

test:
	python3 -m pytest -q tests

signoff: kit
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: kit test signoff pending

layout drc lvs pex model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
