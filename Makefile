CONFIG := signoff/faltrim.toml
BENCHES := trim gm ratio compliance supply startup wake power loop whole mode ring dnl release stage
CORNER ?= tt
SEED ?=

.PHONY: setup typ corners trim test signoff plots gds klayout-module layout-tools layout layout-plot symbol yield window

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

typ:
	signoff sim $(CONFIG) whole --corner tt

corners:
	signoff sim $(CONFIG) $(BENCHES)

trim:
	python3 -m faltrim.trim --corner $(CORNER) $(if $(SEED),--seed $(SEED))

test:
	python3 -m pytest -q tests

signoff: gds
	for config in $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

plots:
	python3 doc/plot_datasheet.py

LEAVES := faltrim_core faltrim_startup faltrim_mirror faltrim_biasgen
ANALOG := $(LEAVES:%=signoff/%.toml) signoff/faltrim_macro.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: $(LEAVES:%=build/layout/%.gds) build/layout/faltrim.gds build/layout/faltrim.lef

klayout-module:
	@python3 -c "import klayout.db" 2>/dev/null || { echo "make: the klayout Python module is missing (pip install klayout)" >&2; exit 1; }

layout-tools: klayout-module
	@for tool in magic netgen; do command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; done

build/layout/%.gds: layout/%.py layout/primitives.py | klayout-module
	python3 $< $@

build/layout/faltrim.gds: layout/faltrim.py layout/primitives.py $(LEAVES:%=layout/%.py) | klayout-module
	python3 layout/faltrim.py $@

build/layout/faltrim.lef: build/layout/faltrim.gds layout/faltrim_lef.tcl | layout-tools
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/faltrim_lef.tcl > build/layout/faltrim_lef.log 2>&1 || { cat build/layout/faltrim_lef.log >&2; exit 1; }
	@test -s $@ || { echo "make: Magic wrote no $@" >&2; exit 1; }

layout: layout-tools gds
	for config in $(ANALOG) signoff/faltrim.toml; do signoff run $$config || exit 1; done

layout-plot: gds
	python3 doc/plot_layout.py build/layout/faltrim.gds doc/layout.png --cell faltrim

symbol:
	python3 -m faltrim.symbol

# Reads the gm_tap1_mismatch samples of the last run of signoff/faltrim.toml.
yield:
	python3 -m faltrim.trim_yield

# The stage's largest output with under 1% gain error at each corner and temperature.
window:
	python3 -m faltrim.window --jobs $(or $(JOBS),4)
