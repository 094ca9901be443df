CONFIG := signoff/faltrim.toml
BENCHES := trim gm ratio compliance supply startup wake power loop whole mode ring dnl release stage
CORNER ?= tt
SEED ?=

.PHONY: setup typ corners trim test signoff plots gds layout layout-plot yield window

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

gds: build/layout/faltrim_core.gds build/layout/faltrim_mirror.gds

build/layout/faltrim_core.gds: layout/faltrim_core.py
	@python3 -c "import klayout.db" 2>/dev/null || { echo "make: the klayout Python module is missing (pip install klayout)" >&2; exit 1; }
	python3 layout/faltrim_core.py $@

build/layout/faltrim_mirror.gds: layout/faltrim_mirror.py layout/faltrim_core.py layout/primitives.py
	@python3 -c "import klayout.db" 2>/dev/null || { echo "make: the klayout Python module is missing (pip install klayout)" >&2; exit 1; }
	python3 layout/faltrim_mirror.py $@

layout: gds
	@for tool in magic netgen; do command -v $$tool >/dev/null || { echo "make layout: $$tool is not on PATH" >&2; exit 1; }; done
	signoff run signoff/faltrim_core.toml
	signoff run signoff/faltrim.toml

layout-plot: gds
	python3 doc/plot_layout.py build/layout/faltrim_core.gds doc/layout.png

# Reads the gm_tap1_mismatch samples of the last run of signoff/faltrim.toml.
yield:
	python3 -m faltrim.trim_yield

# The stage's largest output with under 1% gain error at each corner and temperature.
window:
	python3 -m faltrim.window --jobs $(or $(JOBS),4)
