# HIPRIM supply ripple monitor
PYTHON ?= python3
CORNER ?= tt
JOBS ?= 4
export MPLCONFIGDIR := $(CURDIR)/build/mpl

.PHONY: setup demo test pytest layout rules signoff crossings drift trim-record steady-tones two-tone vdd-tone false-flags model-corners datasheet-plots clean

# Install the Python packages the model, the reading and the plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Whole macro at tt: 40 mV pp at the centre, set time and a plot
demo: setup
	benches/blocks/run $(CORNER) benches/demo.sp build/demo/$(CORNER)
	$(PYTHON) scripts/plot_demo.py build/demo/$(CORNER)/demo.txt doc/demo_tt.png

# Python tests, the drawn cells and their rule checks, then every sign-off configuration
test: setup pytest layout rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Drawn cells: Magic writes the GDS, then the resistor layers it leaves out are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := hiprim_detector_pair hiprim_replica_tap hiprim_comparator hiprim_tap_mux
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/add_resistor_layers.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	$(PYTHON) layout/add_resistor_layers.py $@

# Latch-up and wide-metal spacing rules on each drawn cell
rules: layout
	@status=0; for cell in $(DRAWN); do \
	  $(PYTHON) rules/latchup.py build/layout/$$cell.gds $$cell || status=1; \
	  $(PYTHON) rules/wide_metal.py build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# Every configuration under signoff/, each timed, then each bench's CPU time
# The macro's three configurations run side by side, so that the trim bench's
# long runs and the crossings fill the cores while the mismatch samples run.
# Their logs are printed whole once all three have ended.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
MACRO_CONFIGS := signoff/hiprim.toml signoff/hiprim_trim.toml signoff/hiprim_crossings.toml
CELL_CONFIGS := $(filter-out $(MACRO_CONFIGS),$(CONFIGS))
signoff:
	@mkdir -p build/logs; status=0; \
	for config in $(MACRO_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config started, log in build/logs/$$name.log"; \
	  ( start=$$(date +%s); signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc; \
	    echo "== $$config took $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log ) & \
	done; wait; \
	for config in $(MACRO_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	for config in $(CELL_CONFIGS); do \
	  start=$$(date +%s); \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	$(PYTHON) scripts/bench_times.py || status=1; \
	exit $$status

# Records outside CI: each runs a configuration under signoff/records and keeps
# its rows and figures under runs/, failures included; a second argument names
# the make target where it differs from the configuration
define record
	@mkdir -p runs build; status=0; \
	signoff run signoff/records/$(1).toml 2>&1 | tee build/$(1).log; \
	$(PYTHON) scripts/record_figures.py build/signoff/hiprim_$(1)_record runs/$(1).csv \
	  --command "make $(or $(2),$(1)) (signoff run signoff/records/$(1).toml)" --verdict "$$(tail -n 1 build/$(1).log)" || status=1
endef

# Crossings of process, supply, temperature, passives and IBIAS: runs/crossings.{md,csv}
crossings: layout
	$(call record,crossings); exit $$status

# Threshold drift against each process's 27 C and 1.2 V: runs/drift.{md,csv,txt}
drift: layout
	$(call record,drift); \
	$(PYTHON) scripts/drift_record.py build/signoff/hiprim_drift_record runs/drift.txt \
	  --command "make drift (signoff run signoff/records/drift.toml)" || status=1; exit $$status

# Threshold at codes spread over the DAC at tt, and the model's trim codes at
# each process's 27 C and 1.2 V: runs/trim.{md,csv,txt}. FOUND names a signoff
# run of signoff/hiprim_trim.toml whose trim bench's codes are listed beside them.
FOUND ?= build/signoff/hiprim_trim
trim-record: layout
	$(call record,trim,trim-record); \
	$(PYTHON) scripts/trim_record.py build/signoff/hiprim_trim_record runs/trim.txt --found $(FOUND) \
	  --command "make trim-record (signoff run signoff/records/trim.toml)" || status=1; exit $$status

# Steady tones 5 % around the tt threshold for 100 us: runs/steady_tones.csv
steady-tones:
	$(PYTHON) scripts/steady_tones.py --jobs $(JOBS)

# Tone at the centre beside a 60 mV pp interferer at a tenth and ten times the centre: runs/two_tone.csv
two-tone:
	$(PYTHON) scripts/steady_tones.py --two-tone --jobs $(JOBS)

# Tone on VDD at each centre with VMON quiet: runs/vdd_tone.csv
vdd-tone:
	$(PYTHON) scripts/steady_tones.py --vdd-tone --jobs $(JOBS)

# Seeded transistor runs near the 20 MHz threshold beside the model's prediction: runs/false_flags*.{csv,txt}
# The mismatch sigmas are the threshold sigma rows at slow_cold of the last
# signoff run of signoff/hiprim.toml (make signoff), drawn core extracted.
false-flags:
	$(PYTHON) scripts/false_flags.py --jobs $(JOBS); status=$$?; \
	$(PYTHON) scripts/false_flag_record.py --sigmas build/signoff/hiprim/spec/values.csv || status=1; \
	exit $$status

# Model bench at the two extreme corners, outside CI: runs/model_corners.txt
model-corners:
	@status=0; { echo "# written by make model-corners (signoff sim signoff/hiprim.toml model --corner CORNER --out build/signoff/model_CORNER) on $$(date +%F), drawn core extracted"; \
	for corner in slow_cold fast_hot; do \
	  signoff sim signoff/hiprim.toml model --corner $$corner --out build/signoff/model_$$corner || status=1; \
	done; } > runs/model_corners.txt 2>&1; cat runs/model_corners.txt; exit $$status

# Datasheet plots from the folder that signoff run leaves
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/hiprim --crossings runs/crossings.csv --out doc/datasheet $(if $(LABEL),--label "$(LABEL)")

clean:
	rm -rf build
