# girdlesigma

PYTHON ?= python3
CONFIG := signoff/girdlesigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RUN := build/signoff/girdlesigma.sim.modulator/spec/modulator/$(CORNER)

.PHONY: all modulator test tables sizing-report design signoff ci clean

all: test

# the main job: the modulator converting a DC input on transistors
modulator: design
	signoff sim $(CONFIG) modulator --corner $(CORNER)
	$(PYTHON) benches/plot_modulator.py $(RUN)/modulator.txt build/modulator_$(CORNER).png

test: design
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) sizing/tables.py

# every IC label beside the IC that the tables give at the tt operating point
sizing-report: design
	$(PYTHON) sizing/report.py

design: design/capacitor_arrays.sp

design/capacitor_arrays.sp: design/capacitor_arrays.py
	$(PYTHON) design/capacitor_arrays.py

signoff: design
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

ci: test signoff

clean:
	rm -rf build
