CORNER ?= tt
SYSTEM_PYTHON ?= python3
VENV ?= .venv
JOBS ?= 1
WIRELOADS ?=
CROSSINGS ?=

# python packages go into the interpreter's own site when it can take them (CI runs as root), else into a
# virtual environment whose bin folder leads the PATH, so that the benches that signoff starts find it too
OWN_SITE := $(shell $(SYSTEM_PYTHON) -c "import os, sysconfig; \
	managed = os.path.exists(os.path.join(sysconfig.get_path('stdlib'), 'EXTERNALLY-MANAGED')); \
	print('yes' if os.access(sysconfig.get_path('purelib'), os.W_OK) and not managed else 'no')")
ifeq ($(OWN_SITE),yes)
PYTHON ?= $(SYSTEM_PYTHON)
SETUP_NEEDS =
else
PYTHON ?= $(abspath $(VENV))/bin/python3
SETUP_NEEDS = $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
endif

BENCH = VINSCO_CORNER=$(CORNER) $(PYTHON) -m

.PHONY: all setup build test dco tdc tdc_mismatch tdc_stop divider blocks model logic loop cycles jitter power flow \
	count-sweep wireloads crossings plots plant-tables signoff clean

all: build test

setup: $(SETUP_NEEDS)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

$(VENV)/bin/python3:
	$(SYSTEM_PYTHON) -m venv $(VENV)

build/rtl/vinsco_logic.vvp: rtl/*.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/vinsco_loop.vvp -s vinsco_loop rtl/*.sv
	iverilog -g2012 -Wall -o $@ -s vinsco_logic rtl/*.sv

build: build/rtl/vinsco_logic.vvp

test: setup build
	$(PYTHON) -m pytest -q tests

dco tdc divider blocks model logic loop cycles jitter power:
	$(BENCH) vinsco.$@

flow:
	$(PYTHON) -m vinsco.flow

tdc_mismatch:
	$(BENCH) vinsco.tdc --mismatch

tdc_stop:
	$(BENCH) vinsco.tdc --short-stop

count-sweep: CORNER = ff
count-sweep:
	$(BENCH) vinsco.count_sweep

# plant tables of the logic bench's cases and the count sweep, from the model bench at each corner
PLANT_TABLES ?= tests/cases
PLANT_CORNERS ?= tt ss ff

plant-tables:
	mkdir -p $(PLANT_TABLES)
	for corner in $(PLANT_CORNERS); do \
		VINSCO_CORNER=$$corner $(PYTHON) -m vinsco.model --table $(PLANT_TABLES)/plant_$$corner.json || exit 1; \
	done

wireloads:
	$(PYTHON) -m vinsco.wireloads -j $(JOBS) $(WIRELOADS)

crossings:
	$(PYTHON) -m vinsco.crossings -j $(JOBS) $(CROSSINGS)

plots:
	$(BENCH) vinsco.dco --plot doc/plots/dco_tuning_tt.png
	$(BENCH) vinsco.loop --plot doc/plots/lock_transient_tt.png
	VINSCO_CORNER=tt $(PYTHON) -m vinsco.jitter --plot doc/plots/phase_noise_tt.png

signoff: setup build
	signoff run signoff/vinsco.toml

clean:
	rm -rf build
