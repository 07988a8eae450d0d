# ABAT: the project's jobs. Each target says what it runs; results land in build/ (not
# committed) and, for recorded sweeps, in doc/.
#
#   make signoff          the main job: `signoff run` on each configuration in signoff/,
#                         whole, then its table (build/signoff/abat/spec/table.md)
#   make test             the project's tests (pytest)
#   make check            what CI runs (.ci/run): the tests, then the whole sign-off
#   make sim BENCH=step CORNER=tt    one bench at one corner, while designing
#   make margins          Vds - Vdsat of every device at every corner, DC points 0.4, 0.6 and
#                         0.8 V per side (DR3, DR8, DR13), recorded in doc/margins.md
#   make plots            the datasheet's curves from the last runs, doc/*.png

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= function
CORNER ?= tt

.PHONY: signoff test check pending sim margins plots clean

signoff:
	@set -e; for c in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$c; done

test:
	$(PYTHON) -m pytest -q tests

check: test pending signoff

pending:
	@echo "signoff/pending: what is not met or not built yet"; cat signoff/pending

sim:
	signoff sim signoff/abat.toml $(BENCH) --corner $(CORNER)

margins:
	$(PYTHON) benches/margins.py

plots:
	$(PYTHON) doc/make_plots.py

clean:
	rm -rf build
