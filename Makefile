# ----------------------------------------------------------------------------
# Makefile -- benches, sign-off and longer runs of calmloop
# ----------------------------------------------------------------------------

CONFIG  := signoff/calmloop.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all driver test pytest signoff sim coefficients pending \
        ota1 ota2 noise offset deadtime startup clkgen ffcomp idle drive \
        clock-stop en-release crossings volt-seconds benches

all: driver

# main job: the whole driver at the typical corner
driver:
	signoff sim $(CONFIG) drive --corner tt

# test command of the README
test: signoff pytest

signoff: pending
	signoff run $(CONFIG)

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

en-release:
	signoff sim $(CONFIG) enrelease --corner tt

crossings:
	for corner in ss_cold ff_cold; do \
	  for bench in startup clkgen ffcomp deadtime ota1_ac ota2_ac; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner; done; done

volt-seconds:
	cd model && $(PYTHON) volt_seconds.py

# generated testbenches
benches:
	$(PYTHON) benches/gen/clkgen_bench.py
	$(PYTHON) benches/gen/ffcomp_bench.py
