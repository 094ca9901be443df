CONFIG := signoff/faltrim.toml
BENCHES := trim gm ratio compliance supply startup wake power loop whole mode ring dnl release stage
CORNER ?= tt
SEED ?=

.PHONY: setup typ corners trim test signoff plots layout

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

signoff:
	for config in $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

plots:
	python3 doc/plot_datasheet.py

# The drawn core is not built yet, so this target fails rather than pass on nothing.
layout:
	@echo "make layout: the drawn core is not built yet (see signoff/pending)" >&2
	@exit 1
