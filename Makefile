# OUTLIM build and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG := signoff/outlim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := surge surge20 leakage knee step startup thresholds quiescent system stability model model_power_good fade
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
CORNER ?= tt

.PHONY: all system check-env gds lef $(BENCHES) signoff $(SIGNOFF_RUNS) test test-measures crossings field pg-figures negative-surge hbm ripple stress sensitivity knee-mismatch trim conditions plots clean

all: system

# Check the tools and the kit before anything runs
check-env:
	@for tool in signoff ngspice python3 iverilog vvp verilator magic; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || \
	  { echo "error: IHP SG13G2 models not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# Draw every block from its KLayout script, every time, because a patched copy may keep an older GDS
# The leaves come first, because the top cell reads their GDS.
# Each KLayout run gets its own TMPDIR: the kit's PCell library writes fixed file names there at start-up
# and deletes them, so two runs that start together can lose each other's files.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUTS := rectifier limiter pg_divider pg_comparator pg_switch pin_diodes outlim

gds:
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH"; exit 1; }
	@test -d "$(KLAYOUT_PATH)" || { echo "error: KLayout technology not found under $(KLAYOUT_PATH)"; exit 1; }
	@for cell in $(LAYOUTS); do \
	  tmp=$$(mktemp -d /tmp/outlim-klayout.XXXXXX) || exit 1; \
	  TMPDIR=$$tmp klayout -zz -r layout/$$cell.py; status=$$?; rm -rf $$tmp; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# Write the top cell's LEF abstract from its GDS, with the kit's Magic set-up
# Magic's log goes to build/lef/lef.log, and its tail is printed when the script fails.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: check-env gds
	@test -f "$(MAGICRC)" || { echo "error: Magic set-up not found at $(MAGICRC)"; exit 1; }
	@mkdir -p build/lef && rm -f build/lef/outlim.lef
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl </dev/null >build/lef/lef.log 2>&1 || \
	  { tail -20 build/lef/lef.log; exit 1; }
	@test -s build/lef/outlim.lef || { echo "error: Magic wrote no build/lef/outlim.lef"; exit 1; }
	@echo "wrote build/lef/outlim.lef"

# Main job: the whole circuit through the coil at the typical corner
system: check-env gds
	signoff sim $(CONFIG) system --corner $(CORNER)

# One bench at one corner, for example: make surge CORNER=slow
$(filter-out system,$(BENCHES)): check-env gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Negative surge out of each pin at one corner, outside CI; the runs are kept in build/negative-surge
# SIM_FLAGS=--schematic simulates the schematics, pin diodes included, in place of the extracted top cell.
SIM_FLAGS ?=
negative-surge: check-env gds
	signoff sim $(CONFIG) negative_surge --corner $(CORNER) --at pin=LA,LB,VSTORE -j 2 \
	  --out build/negative-surge $(SIM_FLAGS)

# HBM-style discharges into each pin at every level, bare and with the 1 nF mounted; runs kept in build/hbm
hbm: check-env gds
	signoff sim $(CONFIG) hbm --corner $(CORNER) --at pin=LA,LB,VSTORE --at level=250,500,1000,2000 \
	  --at mounted=0,1 -j 2 --out build/hbm $(SIM_FLAGS)

# Largest voltage across every device in the surge, system, negative-surge and HBM-style benches at the three
# corners, outside CI; runs kept in build/stress, and the table of all runs in build/stress/stress.md
STRESS_CORNERS := tt,slow,fast
STRESS_JOBS ?= 2

stress: check-env gds
	@rm -rf build/stress; mkdir -p build/stress; status=0; \
	cases() { name=$$1; shift; echo "stress: $$name"; \
	  signoff sim crossings/outlim.toml stress --corner $(STRESS_CORNERS) -j $(STRESS_JOBS) "$$@" \
	    --out build/stress/$$name > build/stress/$$name.log 2>&1 || status=1; \
	  grep -E "^stress " build/stress/$$name.log; }; \
	cases plain --at bench=surge,surge20,system; \
	cases negative_surge --at bench=negative_surge --at pin=LA,LB,VSTORE; \
	cases hbm --at bench=hbm --at pin=LA,LB,VSTORE --at polarity=pos,neg; \
	python3 benches/stress.py --summary build/stress || status=1; \
	exit $$status

# Tests of the benches' own measurements on signals with known answers
test-measures: check-env
	@python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

# Whole sign-off on every configuration, all at once, because the short ones would otherwise leave cores idle
# Each run's output is printed whole when it ends, and each run has its own TMPDIR for the same reason as gds.
signoff: check-env gds lef
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(CONFIGS)) $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@tmp=$$(mktemp -d /tmp/outlim-signoff.XXXXXX) || exit 1; \
	echo "signoff run signoff/$*.toml"; \
	TMPDIR=$$tmp signoff run signoff/$*.toml; status=$$?; rm -rf $$tmp; exit $$status

test: test-measures signoff

# Crossings of the corner ranges, run outside CI; every run is kept in build/crossings
# The six crossings of one bench run side by side, one core each.
CROSSINGS := slow_hot,fast_cold,tt_bcs,tt_wcs,slow_bcs,fast_wcs
CROSSING_BENCHES := knee leakage step surge surge20 thresholds startup

crossings: check-env gds
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim crossings/outlim.toml $$bench --corner $(CROSSINGS) --samples 0 -j 6 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E "^(row|$$bench) " build/crossings/$$bench.log; \
	done; exit $$status

# Field at which the unloaded rail reaches 3.6 V on average and the pins reach 5.3 V, in volts of coil
# peak and in A/m for the reference coil, outside CI
field: check-env gds
	signoff sim crossings/outlim.toml field --corner tt,slow,fast --samples 0 -j 3 --out build/field

# Static power-good thresholds and fall delay at the three corners, outside CI
pg-figures: check-env gds
	signoff sim crossings/outlim.toml pg_static --corner tt,slow,fast --samples 0 -j 2 --out build/pg-figures

# Rail ripple in a surge taken apart at the three corners, outside CI: stiff clamp, bridge alone, limiter alone
ripple: check-env gds
	signoff sim crossings/outlim.toml ripple_clamp ripple_bridge ripple_limiter --corner tt,slow,fast \
	  --samples 0 -j 2 --out build/ripple

# Operating conditions for the datasheet, outside CI, kept in build/conditions: the limiter loop and the
# surge and start-up with other storage capacitors and ESR, the thresholds with VREF and IBIAS off their
# nominal values, and the pin levels. A row missed off the rated conditions is printed, and the runs go on.
conditions: check-env gds
	@mkdir -p build/conditions; status=0; \
	sweep() { name=$$1; shift; echo "conditions: $$name"; \
	  signoff sim "$$@" --corner tt,slow,fast --samples 0 --out build/conditions/$$name \
	    > build/conditions/$$name.log 2>&1 || status=1; \
	  grep -E "^(row|pin_levels) " build/conditions/$$name.log; }; \
	sweep stability $(CONFIG) stability --at cstore=0.68n,1n,2.2n --at esr=0.01,0.1,1 -j 4; \
	sweep capacitor $(CONFIG) surge startup --at cstore=0.68n,2.2n -j 4; \
	sweep vref $(CONFIG) thresholds --at vref=0.588,0.612 -j 4; \
	sweep ibias $(CONFIG) thresholds --at ibias=40n,60n -j 4; \
	sweep pins crossings/outlim.toml pin_levels -j 3; \
	exit $$status

# Knee against one factor at a time and against mismatch at tt, outside CI
# RUN names the folder under build/sensitivity, so that each attempt's runs are kept.
RUN ?= latest
SENSITIVITY_CORNERS := tt,ss_typical,ff_typical,tt_cold,tt_hot,tt_bcs,tt_wcs

sensitivity: check-env gds
	signoff sim crossings/outlim.toml knee --corner $(SENSITIVITY_CORNERS) \
	  --samples 0 --out build/sensitivity/$(RUN)/corners
	signoff sim crossings/outlim.toml knee --corner tt --samples 100 \
	  --out build/sensitivity/$(RUN)/mismatch_tt

# Knee over 100 mismatch samples at the slow and fast corners, outside CI
knee-mismatch: check-env gds
	signoff sim $(CONFIG) knee --corner slow,fast --samples 100 --out build/knee-mismatch/$(RUN)

# Leakage and surge at each trim code, outside CI
trim: check-env gds
	signoff sim $(CONFIG) leakage surge --corner $(CORNER) --samples 0 \
	  --at trim1=0,1 --at trim0=0,1 --out build/trim

# Datasheet plots from signoff sim runs, outside CI
plots: check-env gds
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	rm -rf build/plots
	python3 doc/plots.py

clean:
	rm -rf build
