PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_1p20V_27C
JOBS ?= 6

.PHONY: all rtl layout wiring wired design netlists stimulus generated sizing test signoff ci function settling macro sequencer flow model million crossings clean

all: rtl generated sizing wired

rtl: build/rtl/wake_sequencer.spice

build/rtl/wake_sequencer.spice: rtl/wake_sequencer.sv scripts/synth_sequencer.sh scripts/verilog_to_spice.py
	bash scripts/synth_sequencer.sh

layout:
	$(PYTHON) layout/sense_slice.py

# the drawn wiring of the sense nodes, typed from the slice's extraction
wiring: layout
	$(SIGNOFF) extract signoff/sense_slice.toml sense_slice
	$(PYTHON) scripts/slice_wiring.py type

# the slice's schematic with its drawn wiring, which design runs simulate
wired:
	$(PYTHON) scripts/slice_wiring.py wire

# one design run on the wired schematic: make design BENCH=settling CORNER=ss_1p08V_m40C
BENCH ?= settling
design: rtl wired
	$(SIGNOFF) sim benches/design.toml $(BENCH) --corner $(CORNER) --out build/signoff/design_$(BENCH)_$(CORNER)

netlists:
	$(PYTHON) scripts/type_column.py
	$(PYTHON) scripts/type_netlists.py

stimulus:
	$(PYTHON) scripts/type_stimulus.py

# committed netlists and stimulus must equal what their scripts type out now
generated:
	rm -rf build/generated && mkdir -p build/generated
	$(PYTHON) scripts/type_column.py build/generated/column.spice
	$(PYTHON) scripts/type_netlists.py --out build/generated
	$(PYTHON) scripts/type_stimulus.py --out build/generated
	$(PYTHON) layout/sense_slice.py
	$(SIGNOFF) extract signoff/sense_slice.toml sense_slice
	$(PYTHON) scripts/slice_wiring.py type --out build/generated/sense_slice_wiring.spice
	for file in build/generated/*; do diff -q $$file $$(ls cells/$$(basename $$file) benches/$$(basename $$file) 2>/dev/null | head -n 1) || exit 1; done

sizing:
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/first_cut.py

test:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

ci: all layout test
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; echo "pending:"; cat signoff/pending; exit $$status

function: all layout
	$(SIGNOFF) sim signoff/regfile.toml function --corner tt_1p20V_27C

settling: all layout
	for corner in ss_1p08V_m40C sf_1p08V_m40C; do \
	  $(SIGNOFF) sim benches/targets.toml settling --corner $$corner --out build/signoff/settling_$$corner || exit 1; \
	done

sequencer: rtl
	$(PYTHON) benches/sequencer.py --strict

macro: rtl generated layout
	$(SIGNOFF) sim benches/targets.toml macro --corner $(CORNER) --out build/signoff/macro_$(CORNER)

# wake sequencer through the stock OpenROAD flow, under build/flow
flow:
	bash scripts/flow_sequencer.sh

model: rtl generated layout
	$(SIGNOFF) sim signoff/regfile.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# a million reads from the model at each corner, with 16 offset samples each, about three CPU hours
SAMPLES ?= 16
million: rtl generated layout
	$(PYTHON) model/million.py --samples $(SAMPLES) --jobs $(JOBS)

# every bench at every crossing, about four CPU hours, so outside ci
crossings: all layout
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --signoff "$(SIGNOFF)"

clean:
	rm -rf build
