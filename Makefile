# pucora: build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/pucora.toml
CORNER ?= typical
BENCH ?= whole
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export ROOT := $(CURDIR)

.PHONY: all rtl test-measure test-rtl test typical bench signoff pending check clean layout layout-png

all: rtl

# LOGIC
rtl: build/rtl/calibration_cosim.vvp

build/rtl/calibration_cosim.vvp: rtl/calibration.sv rtl/calibration_cosim.sv tests/rtl/build.sh
	tests/rtl/build.sh

# TESTS
test-measure:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test-rtl:
	tests/rtl/run.sh

test: test-measure test-rtl

# SIMULATION
# The whole circuit with its logic at one corner, printing its figures.
typical: rtl
	signoff sim $(CONFIG) whole --corner typical

# One bench at one corner while designing.
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LAYOUT
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py \
		-rd schematic=ip/core.spice -rd output=build/layout/core.gds

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py \
		-rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# SIGN-OFF
signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Everything CI runs, in order. The sign-off verdict comes last, after the pending list.
check: rtl test
	@$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)

clean:
	rm -rf build
