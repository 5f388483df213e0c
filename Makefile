# ----------------------------------------------------------------------------
# Makefile -- benches, sign-off and longer runs of calmloop
# ----------------------------------------------------------------------------

CONFIG  := signoff/calmloop.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all driver test pytest signoff sim coefficients pending layout \
        ota1 ota2 noise offset deadtime startup clkgen ffcomp idle drive \
        clock-stop en-release power-up edge-to-sample cfb-settle crossings \
        volt-seconds benches model-corners model-measures model-level \
        model-ripple model-sweep error-budget datasheet datasheet-plots \
        efficiency-sweep full-scale burst sine sampletime layout-png

all: driver

# main job: the whole driver at the typical corner
driver:
	signoff sim $(CONFIG) drive --corner tt

# test command of the README
test: signoff pytest

# every configuration in signoff/, each run whole even when another fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: pending layout
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending (rows, cells and faults not met or not built yet):"
	@sed 's/^/  /' signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# one bench at one corner: make sim BENCH=noise CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

ota1 ota2:
	signoff sim $(CONFIG) $@_ac --corner $(CORNER)

noise deadtime startup clkgen ffcomp idle drive:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

offset:
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 30

coefficients:
	$(PYTHON) model/coefficients.py

# longer runs, results recorded in doc/design_notes.md
clock-stop:
	signoff sim $(CONFIG) clockstop --corner ff_cold
	signoff sim $(CONFIG) clockstop --corner ss_hot
	signoff sim $(CONFIG) clockstop --corner ss_cold

en-release:
	signoff sim $(CONFIG) enrelease --corner tt

power-up:
	signoff sim $(CONFIG) powerup --corner ss_cold,ff_cold

edge-to-sample:
	signoff sim $(CONFIG) drive --corner ss_hot,ff_cold --at duty=0.45,0.55

cfb-settle:
	signoff sim $(CONFIG) cfbsettle --corner tt,ss_cold --at duty=0.5,0.55

# each block's shortest bench at the crossings of the ranges
CROSSINGS := crossings/crossings.toml
SHORT     := startup clkgen ffcomp deadtime ota1_ac ota2_ac noise cfbsettle

crossings:
	signoff sim $(CONFIG) $(SHORT) --corner ss_cold
	signoff sim $(CROSSINGS) $(SHORT) --corner ff_hot_low,ss_low_rc,ff_high_rc

volt-seconds:
	cd model && $(PYTHON) volt_seconds.py

# layouts of the drawn blocks, one Magic script each
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

FOLDED  := $(patsubst layout/%.tcl,build/extracted/%.folded.spice,$(wildcard layout/*.tcl))

layout: $(LAYOUTS) $(FOLDED)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null
	test -s $@

# Magic's extraction with the fingers of each transistor folded into one
# device, the netlist that the whole-driver benches simulate
build/extracted/%.folded.spice: build/layout/%.gds layout/fold_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/fold_fingers.py build/extracted/$*.spice $@

# generated testbenches
benches:
	$(PYTHON) benches/gen/clkgen_bench.py
	$(PYTHON) benches/gen/ffcomp_bench.py

# loop model: block parameters of the four corners, then the model's runs.
# signoff sim judges each row at all four corners here and exits 1 when the
# sndr row, named at ss_hot, misses at ff_cold; corners.py then reads every
# corner's logs back and fails on a missing or unreadable one.
model-corners:
	-signoff sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/model-corners
	$(PYTHON) model/corners.py build/model-corners --label "signoff sim signoff/calmloop.toml model (ota1 and sc1 extracted, other blocks schematic)"

model-measures:
	$(PYTHON) model/measures.py -j 2

model-level model-ripple model-sweep:
	$(PYTHON) model/longruns.py $(subst model-,,$@) -j 2

error-budget:
	$(PYTHON) model/budget.py -j 2

# datasheet: tables from the last whole sign-off run, plots (matplotlib)
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/calmloop/report.json

datasheet-plots:
	signoff sim $(CONFIG) model --corner ss_hot --out build/datasheet/model
	$(PYTHON) doc/plots.py spectrum build/datasheet/model/spec/model/ss_hot
	$(PYTHON) doc/plots.py efficiency
	$(PYTHON) doc/plots.py corners build/signoff/calmloop/report.json

efficiency-sweep:
	$(PYTHON) doc/plots.py efficiency-runs

# full scale at 19 kHz and 1 kHz, and recovery from 1.2 of full scale
full-scale:
	signoff sim $(CONFIG) fs19k fs1k --corner ss_hot,ss_cold -j 2

burst:
	signoff sim $(CONFIG) burst --corner tt,ss_cold -j 2

# -6 dBFS sine of 5 kHz on the transistors and on the loop model, one record
sine:
	signoff sim $(CONFIG) sine --corner tt,ss_hot -j 2 --out build/sine
	$(PYTHON) model/sine.py build/sine --corner tt,ss_hot

# sample instant, lnch and hard edge period by period, as CI runs them
sampletime:
	signoff sim $(CONFIG) sampletime --corner tt,ss_cold,ff_cold -j 3

# pictures of the drawn blocks, with KLayout's Python module
layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} doc/layout_png.py ota1 sc1
