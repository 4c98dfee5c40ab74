# pucora: build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/pucora.toml
CORNER ?= typical
BENCH ?= whole
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export ROOT := $(CURDIR)

.PHONY: all rtl noise test-measure test-rtl test typical bench bands convergence crossed swing layout extract layout-png plots signoff pending check clean thresholds detscan offsets

all: rtl

# LOGIC
rtl: build/rtl/calibration_cosim.vvp

build/rtl/calibration_cosim.vvp: rtl/calibration.sv rtl/calibration_cosim.sv tests/rtl/build.sh
	tests/rtl/build.sh

# TANK NOISE
# The seeded noise table that every simulation includes, generated here and not committed.
NOISE := build/noise/tank_noise.spice
noise: $(NOISE)

$(NOISE): ip/tank_noise.py
	$(PYTHON) ip/tank_noise.py $@

# TESTS
test-measure: $(NOISE)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test-rtl:
	tests/rtl/run.sh

test: test-measure test-rtl

# SIMULATION
# The whole circuit with its logic at typical, printing its figures and its run time. The design
# configuration holds no rows, so a row not built yet does not fail the command.
typical: rtl extract
	signoff sim benches/design.toml whole --corner typical

# One bench at one corner while designing.
bench: rtl extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# DESIGN RUNS
# Lock band against fine code at every corner, the corners side by side with three trials each.
bands: rtl extract
	mkdir -p build/bands
	for corner in typical slow_cold fast_hot; do \
	    BANDS_JOBS=3 signoff sim $(CONFIG) bands --corner $$corner --out build/bands/$$corner \
	        > build/bands/$$corner.log 2>&1 & \
	done; wait; cat build/bands/*.log

# Free running and both capture edges at typical at three trapezoidal steps, six trials side by
# side, at the corner's fine code and about its tabled edges.
convergence: rtl extract
	mkdir -p build/convergence
	CONVERGENCE_JOBS=6 signoff sim $(CONFIG) convergence --corner typical --out build/convergence/typical \
	    > build/convergence/typical.log 2>&1; cat build/convergence/typical.log

# Each block's shortest bench once at the crossed corners of benches/design.toml, four runs
# side by side. The core is judged by capture at 60 GHz at fine codes 4, 8 and 12.
CROSSED_CORNERS := ss_cold_high ss_hot ff_hot_low ss_bcs ff_wcs
CROSSED_BENCHES := bands injection track_hold strongarm_block bank_driver_block amp_detector_block
crossed: rtl extract
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	    echo "$$bench $$corner"; done; done | BANDS_GRID_GHZ=60 BANDS_CODES=4,8,12 xargs -P 4 -L 1 sh -c \
	    'signoff sim benches/design.toml $$0 --corner $$1 --out build/crossed/$$0_$$1 \
	        > build/crossed/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	cat build/crossed/*.log

# Locked swing and the oscillator tail's mean current at 60 GHz at every crossing of supply and
# temperature with typical, slow and fast transistors, eight runs side by side.
SWING_CORNERS := typical,slow_cold,fast_hot,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot,ss_hot_high,ff_cold_low,ff_cold_high,ff_hot_low
swing: rtl extract
	mkdir -p build/swing
	signoff sim benches/design.toml swing --corner $(SWING_CORNERS) --out build/swing \
	    > build/swing.log 2>&1; status=$$?; cat build/swing.log; exit $$status

# The datasheet's detector and swing curves: detscan at typical, fine code 7, 56 to 64.5 GHz in
# 0.5 GHz steps, four trials at a time.
DETSCAN_GRID := $(shell seq -s, -f '7:%g' 56 0.5 64.5)
detscan: rtl extract
	mkdir -p build/detscan
	DETSCAN_POINTS=$(DETSCAN_GRID) DETSCAN_JOBS=4 signoff sim benches/design.toml detscan \
	    --corner typical --out build/detscan > build/detscan.log 2>&1; status=$$?; \
	    cat build/detscan.log; exit $$status

# The lock comparator's untrimmed offset in the 16 mismatch samples of its block bench, carried
# through the calibration's choice on the held outputs of the last sign-off run's calibration at
# 58 GHz (the startup bench at typical).
offsets: $(NOISE)
	mkdir -p build/offsets
	signoff sim benches/design.toml strongarm_offset --corner typical -j 2 --out build/offsets \
	    > build/offsets.log 2>&1; status=$$?; cat build/offsets.log; exit $$status
	$(PYTHON) benches/offsets.py build/signoff/pucora/spec/startup/typical/command.log \
	    build/offsets/spec/strongarm_offset

# VRL and VRA from a seed set other than the sign-off's: lockdet at typical and in its 16 samples
# and at the other corners, and the amplitude detector's block bench with the tank quiet at the
# corners and in 16 samples. The outputs come from the trial notes, so a lockdet run that fails
# still gives the trials it made, and make goes on.
THRESHOLD_SEED ?= 1000
thresholds: rtl extract
	mkdir -p build/thresholds
	-signoff sim $(CONFIG) lockdet --corner typical --seed $(THRESHOLD_SEED) \
	    --out build/thresholds/lockdet > build/thresholds/lockdet.log 2>&1
	-signoff sim $(CONFIG) lockdet --corner slow_cold,fast_hot --samples 0 \
	    --out build/thresholds/lockdet_corners > build/thresholds/lockdet_corners.log 2>&1
	signoff sim benches/design.toml amp_detector_block --seed $(THRESHOLD_SEED) \
	    --out build/thresholds/amp_samples > build/thresholds/amp_samples.log 2>&1
	signoff sim benches/design.toml amp_detector_block --corner typical,slow_cold,fast_hot \
	    --samples 0 --out build/thresholds/amp_corners > build/thresholds/amp_corners.log 2>&1
	$(PYTHON) benches/thresholds.py build/thresholds/lockdet/spec/lockdet \
	    build/thresholds/lockdet_corners/spec/lockdet \
	    build/thresholds/amp_samples/spec/amp_detector_block \
	    build/thresholds/amp_corners/spec/amp_detector_block

# LAYOUT
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py ip/core.spice
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py \
		-rd schematic=ip/core.spice -rd output=build/layout/core.gds

# Magic's flat extraction, with MOS fingers that share every node joined back into the
# schematic's devices. Resistor stripes and every capacitor stay where Magic puts them.
extract: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds layout/merge.py | $(NOISE)
	signoff extract layout/extract.toml core
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py \
		-rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# DATASHEET
# The curves, with the model's bands from the parameter files of the last sign-off run.
plots:
	$(PYTHON) doc/plots.py $(foreach corner,typical slow_cold fast_hot,\
	    $(corner)=build/signoff/pucora/spec/calibration/$(corner)/model_parameters.json)
	$(PYTHON) doc/results.py build/signoff/pucora/spec/values.csv $(CONFIG)

# SIGN-OFF
signoff: rtl extract
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	signoff run signoff/crossings.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Everything CI runs, in order. The drawn core's configuration and the crossings' run beside the
# whole circuit's, because each holds a lock-range search that takes most of an hour, and their
# logs follow. The verdicts come last, after the pending list.
check: rtl extract test
	@$(MAKE) --no-print-directory pending
	@mkdir -p build/logs
	@signoff run signoff/core.toml > build/logs/core.log 2>&1 & core=$$!; \
	    signoff run signoff/crossings.toml > build/logs/crossings.log 2>&1 & crossings=$$!; \
	    signoff run $(CONFIG); whole=$$?; \
	    wait $$core; drawn=$$?; wait $$crossings; crossed=$$?; \
	    echo; echo "signoff run signoff/core.toml"; cat build/logs/core.log; \
	    echo; echo "signoff run signoff/crossings.toml"; cat build/logs/crossings.log; \
	    test $$whole -eq 0 && test $$drawn -eq 0 && test $$crossed -eq 0

clean:
	rm -rf build
