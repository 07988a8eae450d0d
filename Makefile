# ABAT: the project's jobs. Each target says what it runs; results land in build/ (not
# committed) and, for recorded sweeps, in doc/.
#
#   make signoff          the main job: the blocks' GDS (make layout), then `signoff run` on
#                         each configuration in signoff/, whole, one after the other (tables in
#                         build/signoff/NAME/spec/table.md)
#   make test             the project's tests (pytest)
#   make check            what CI runs (.ci/run): the tests, the pending list, the layout
#                         rules check (make rules), then the whole sign-off
#   make rules            the kit's LU.b and M1.f to M5.f, in the form that signoff's run of
#                         the kit's deck does not check, on every drawn block's GDS
#                         (layout/rules.py; README, Known issues)
#   make sim BENCH=step CORNER=tt    one bench at one corner, while designing
#   make margins          Vds - Vdsat of every device at every corner, DC points 0.4, 0.6 and
#                         0.8 V per side (DR3, DR8, DR13), recorded in doc/margins.md
#   make plots            the datasheet's curves from the last runs, doc/*.png
#   make tables           the datasheet's tables by corner from the last runs
#   make box              the model bench at the eight points of the supply and temperature
#                         box at the typical process (benches/box.toml), for the drift record;
#                         build/signoff/box/
#   make spread100        the trim bench on 100 mismatch samples at tt with a fixed seed (the
#                         transistors' check of the model's spread); build/signoff/spread100/
#   make records          the model's long records in doc/records/ (all 128 trim codes at
#                         every corner, 1000-sample offset spread and drift at tt), from the
#                         model bench's parameter files of the last signoff run and of
#                         `make box`, or from MODEL_PARAMETERS="a.json b.json ..."; RUN_NAME
#                         names those runs on the records, as on the tables and plots

#   make layout           every drawn block's GDS, build/layout/BLOCK.gds, by Magic from
#                         layout/BLOCK.tcl
#   make layout-plot      the pictures of the drawn core (doc/abat_core_layout.png) and of the
#                         five drawn blocks side by side (doc/abat_blocks_layout.png)

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= function
CORNER ?= tt

.PHONY: signoff test check pending rules sim margins plots tables box spread100 records layout layout-plot clean

# The configurations run one after the other, each on all the machine's cores, printing
# into build/NAME.signoff.log, shown whole once all have ended. Side by side, each took all
# the cores too, so twice as many ngspice runs as cores ran at once. Any run that fails
# fails the target.
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

signoff: layout
	@mkdir -p build; status=0; \
	for c in $(RUN_CONFIGS); do \
		signoff run $$c > build/$$(basename $$c .toml).signoff.log 2>&1 || status=1; \
	done; \
	for c in $(RUN_CONFIGS); do echo "== signoff run $$c"; cat build/$$(basename $$c .toml).signoff.log; done; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

check: test pending rules signoff

rules: layout
	$(PYTHON) layout/rules.py $(BLOCKS:%=build/layout/%.gds)

pending:
	@echo "signoff/pending: what is not met or not built yet"; cat signoff/pending

sim: layout
	signoff sim signoff/abat.toml $(BENCH) --corner $(CORNER)

margins:
	$(PYTHON) benches/margins.py

plots:
	$(PYTHON) doc/make_plots.py

tables:
	$(PYTHON) doc/tables.py

MODEL_PARAMETERS ?=
JOBS ?= 7
BOX_CORNERS := $(shell sed -n 's/^name = "\(tt_.*\)"/\1/p' benches/box.toml | paste -sd, -)
# the transistor check of the spread: signoff's draw with this seed, named for the record
SPREAD_SEED_TRANSISTORS = 100

box: layout
	signoff sim benches/box.toml model --corner $(BOX_CORNERS) -j $(JOBS) --out build/signoff/box

spread100: layout
	signoff sim signoff/abat.toml trim --corner tt --samples 100 --seed $(SPREAD_SEED_TRANSISTORS) \
		-j $(JOBS) --out build/signoff/spread100

records:
	$(PYTHON) model/records.py $(MODEL_PARAMETERS)

# Magic writes its generated cells beside the script's output, so each block runs in a
# folder of its own under build/layout/; HOME points there too, away from any user's .magicrc.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := abat_core abat_fb abat_stage2 abat_cmfb abat_bias

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && HOME=$$PWD magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1
	@if grep -q "^Error" build/layout/$*/magic.log || [ ! -s build/layout/$*/$*.gds ]; then \
		tail -20 build/layout/$*/magic.log; exit 1; fi
	klayout -zz -r layout/extblock.py -rd source=build/layout/$*/$*.gds -rd target=$@

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/abat_core.gds -rd png=doc/abat_core_layout.png
	klayout -zz -r layout/plot.py -rd gds="$(BLOCKS:%=build/layout/%.gds)" -rd png=doc/abat_blocks_layout.png

clean:
	rm -rf build
