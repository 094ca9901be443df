CONFIG := signoff/faltrim.toml
BENCHES := trim gm ratio compliance supply startup wake power loop whole mode
CORNER ?= tt
SEED ?=

.PHONY: typ corners trim test signoff layout

typ:
	signoff sim $(CONFIG) whole --corner tt

corners:
	signoff sim $(CONFIG) $(BENCHES)

trim:
	python3 -m faltrim.trim --corner $(CORNER) $(if $(SEED),--seed $(SEED))

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# The drawn core is not built yet, so this target fails rather than pass on nothing.
layout:
	@echo "make layout: the drawn core is not built yet (see signoff/pending)" >&2
	@exit 1
