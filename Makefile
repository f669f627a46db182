PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/timber_twostep.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: all check test test-python signoff converter gmid ripple-words crossings mismatch solver-check layout pictures clean

all: cosim layout

include rtl/rtl.mk

check: all test signoff

test: test-python test-rtl cosim-smoke

test-python:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, side by side; the converter's goes first
SIGNOFF_CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/signoff_logs; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( /usr/bin/time -o build/signoff_logs/$$name.time -f '%e %U %S' $(SIGNOFF) run $$config > build/signoff_logs/$$name.log 2>&1; \
	    echo $$? > build/signoff_logs/$$name.status ) & \
	  sleep 5; \
	done; wait; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; cat build/signoff_logs/$$name.log; \
	  [ "$$(cat build/signoff_logs/$$name.status)" = 0 ] || status=1; \
	done; \
	cat build/signoff_logs/*.time | awk 'NF == 3 && $$1 ~ /^[0-9.]+$$/ { wall = $$1 > wall ? $$1 : wall; cpu += $$2 + $$3 } \
	  END { printf "== sign-off: %.1f minutes, %.1f CPU minutes\n", wall / 60, cpu / 60 }'; exit $$status

# whole converter on transistors at one corner, codes and figures
converter: all
	@status=0; $(SIGNOFF) sim $(CONFIG) calibrate_dc --corner $(CORNER) || status=$$?; \
	cat build/signoff/timber_twostep.sim.calibrate_dc/spec/calibrate_dc/$(CORNER)/post.log && exit $$status

gmid:
	$(PYTHON) -m timber_twostep.gmid --out data/gmid

# preloaded gain words of supply_ripple, from calibrate_dc at every corner
ripple-words: all
	$(PYTHON) -m timber_twostep.ripple_words --config $(CONFIG) --out benches/ripple_words.inc

# short block benches at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) -m timber_twostep.crossings --jobs $(JOBS)

# calibrate_dc at tt with two fixed mismatch seeds, outside CI
mismatch: all
	@status=0; $(SIGNOFF) sim -j 3 --out build/mismatch $(CONFIG) calibrate_dc --corner tt --samples 2 || status=$$?; \
	for log in build/mismatch/spec/calibrate_dc/*/post.log; do echo "== $$log"; cat $$log; done; exit $$status

# calibrate_dc at every corner at the decks' tolerances against reltol=1e-4 alone, outside CI
solver-check: all
	$(PYTHON) -m timber_twostep.solver_check --jobs $(JOBS)

# drawn blocks, from the kit's PCells
PYTHON_EXE ?= $(PYTHON)
LAYOUTS := residue_amp cmfb

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/rows.py
	$(PYTHON_EXE) layout/$*.py $@

# datasheet pictures of the drawn blocks
pictures: layout
	$(PYTHON_EXE) layout/picture.py build/gds/residue_amp.gds doc/layout_residue_amp.png 1400
	$(PYTHON_EXE) layout/picture.py build/gds/cmfb.gds doc/layout_cmfb.png 1000

clean:
	rm -rf build spec
