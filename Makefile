# girdlesigma

PYTHON ?= python3
CONFIG := signoff/girdlesigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RUN := build/signoff/girdlesigma.sim.modulator/spec/modulator/$(CORNER)_vin_cm_0.9_vin_fs_0.5

.PHONY: all modulator test tables sizing-report crossings design layout layout-png signoff ci clean

all: test

# the Python packages of the tests, the layout scripts and the plots
PACKAGES := pytest matplotlib numpy gdstk

.PHONY: packages
packages:
	@$(PYTHON) -c "import pytest, matplotlib, numpy, gdstk" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir $(PACKAGES)

# the main job: the modulator converting a DC input on transistors
modulator: packages design layout
	signoff sim $(CONFIG) modulator --corner $(CORNER) --at vin_fs=0.5 --at vin_cm=0.9
	$(PYTHON) benches/plot_modulator.py $(RUN)/modulator.txt build/modulator_$(CORNER).png

test: packages design model calibrate
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) sizing/tables.py

# block benches at the range crossings, outside CI
CORES ?= 2
crossings: design layout
	$(PYTHON) benches/crossings.py --cores $(CORES)

# the comparator's offset over 30 mismatch samples at typical, for the
# datasheet, outside CI
.PHONY: comparator-offset
comparator-offset: design layout
	signoff sim benches/comparator_offset.toml comparator_offset --out build/comparator_offset

# every IC label beside the IC that the tables give at the tt operating point
sizing-report: design
	$(PYTHON) sizing/report.py

# the real-number model, built by Verilator
VERILATOR ?= verilator
MODEL_SOURCES := model/girdlesigma_noise.sv model/girdlesigma_model.sv model/model_run.sv

.PHONY: model
model: build/model/model_run build/model/decimate

build/model/model_run: $(MODEL_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary --timing --no-sched-zero-delay -CFLAGS -O2 --build-jobs 2 \
		--top-module model_run -Mdir build/model/obj -o ../model_run $(MODEL_SOURCES)

# the RTL decimator on a stimulus file, for the model's words
DECIMATE_SOURCES := rtl/clock_gate.sv rtl/sinc3.sv benches/decimate.sv

build/model/decimate: $(DECIMATE_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -CFLAGS -O2 --build-jobs 2 \
		--top-module decimate -Mdir build/model/decimate_obj -o ../decimate $(DECIMATE_SOURCES)

# the datasheet's plots from a sign-off run's bench folders
SPEC ?= build/signoff/girdlesigma/spec
PLOTS ?= doc
RUN_LABEL ?= Sign-off run in $(SPEC)
DATASHEET_PLOTS := $(PYTHON) benches/datasheet_plots.py --spec $(SPEC) --run "$(RUN_LABEL)" \
	--scratch build/datasheet_plots

.PHONY: datasheet-plots
datasheet-plots: model
	@mkdir -p $(PLOTS)
	$(DATASHEET_PLOTS) spectrum $(PLOTS)/spectrum_ss_cold.png
	$(DATASHEET_PLOTS) sndr-level $(PLOTS)/sndr_level.png
	$(DATASHEET_PLOTS) offset $(PLOTS)/offset_calibration.png
	$(DATASHEET_PLOTS) states $(PLOTS)/integrator_states.png
	$(DATASHEET_PLOTS) loop $(PLOTS)/ota1_loop_gain.png
	$(DATASHEET_PLOTS) decimator $(PLOTS)/decimator.png

design: design/capacitor_arrays.sp

design/capacitor_arrays.sp: design/capacitor_arrays.py
	$(PYTHON) design/capacitor_arrays.py

layout: build/layout/ota1.gds build/layout/ota2.gds build/layout/comparator.gds

build/layout/ota1.gds: layout/ota1.py layout/devices.py layout/cmfb.py | packages
	@mkdir -p build/layout
	$(PYTHON) layout/ota1.py $@

build/layout/ota2.gds: layout/ota2.py layout/devices.py layout/cmfb.py | packages
	@mkdir -p build/layout
	$(PYTHON) layout/ota2.py $@

build/layout/comparator.gds: layout/comparator.py layout/devices.py | packages
	@mkdir -p build/layout
	$(PYTHON) layout/comparator.py $@

# the committed pictures of the layouts, drawn by KLayout
layout-png: doc/ota1_layout.png doc/ota2_layout.png doc/comparator_layout.png doc/drawn_cells_layout.png

# the three drawn cells side by side, for the datasheet
build/layout/drawn_cells.gds: layout/drawn_cells.py build/layout/ota1.gds build/layout/ota2.gds build/layout/comparator.gds
	$(PYTHON) layout/drawn_cells.py $(filter %.gds,$^) $@

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@ \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

signoff: design layout model calibrate
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

ci: test signoff

clean:
	rm -rf build

# the calibration logic: one calibration on the model, its bench, its reset test and its flow
CALIBRATE_SOURCES := rtl/clock_gate.sv rtl/cal_ctrl.sv model/girdlesigma_noise.sv model/girdlesigma_model.sv model/calibrate.sv

.PHONY: calibrate logic-bench logic-reset flow
calibrate: build/model/calibrate

build/model/calibrate: $(CALIBRATE_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -CFLAGS -O2 --build-jobs 2 \
		--top-module calibrate -Mdir build/model/calibrate_obj -o ../calibrate $(CALIBRATE_SOURCES)

logic-bench:
	$(PYTHON) benches/logic_bench.py

logic-reset:
	$(PYTHON) benches/logic_reset.py

# the sinc3 decimator against its reference, with the model's sine as one case
.PHONY: decimator-bench
decimator-bench: model
	$(PYTHON) benches/decimator_bench.py

# about 7 minutes of CPU, results under build/flow
flow: build/model/model_run
	$(PYTHON) flow/run.py build/flow
