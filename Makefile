CORNER ?= tt
PYTHON ?= python3
JOBS ?= 1
WIRELOADS ?=
CROSSINGS ?=
BENCH = VINSCO_CORNER=$(CORNER) $(PYTHON) -m

.PHONY: all setup build test dco tdc tdc_mismatch divider blocks model logic loop cycles jitter power flow \
	count-sweep wireloads crossings plots plant-tables signoff clean

all: build test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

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
