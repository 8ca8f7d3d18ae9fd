# wursense-skew-sram: benches and views of the 16x16 skewed-sense SRAM macro
CONFIG := signoff/sram16x16.toml
CORNERS := tt ss_cold ff_hot fs_cold sf_hot
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all typical corners mc aging test unit signoff views update-views layout extract datasheet clean

all: views

# Generated views are built here and compared with the committed copies by signoff's rebuilt check;
# make update-views copies them into place after a change to a generator.
VIEWS := build/views/array.spice build/views/sequencer.spice \
	build/views/pattern_stimulus.spice build/views/powerdown_stimulus.spice

views: $(VIEWS)

build/views/array.spice: scripts/gen_array.py
	mkdir -p build/views
	$(PYTHON) scripts/gen_array.py $@

build/views/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/netlist_to_spice.py
	mkdir -p build/views build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -p "tcl scripts/synth_sequencer.tcl rtl/sequencer.sv build/sequencer/sequencer.json"
	$(PYTHON) scripts/netlist_to_spice.py --command "make views" build/sequencer/sequencer.json $@

build/views/%_stimulus.spice: wursense/schedule.py wursense/stimulus.py
	mkdir -p build/views
	$(PYTHON) -m wursense.stimulus $* $@

update-views: views
	cp build/views/array.spice build/views/sequencer.spice cells/
	cp build/views/pattern_stimulus.spice build/views/powerdown_stimulus.spice benches/

# checkerboard and its inverse at tt, 1.8 V, 27 C; prints the access time among the figures
typical: views
	$(SIM) pattern --corner tt --out build/make/typical

# the same at the four other corners, then power-down, retention and wake-up at every corner
corners: views
	for corner in $(filter-out tt,$(CORNERS)); do $(SIM) pattern --corner $$corner --out build/make/pattern_$$corner || exit 1; done
	for corner in $(CORNERS); do $(SIM) powerdown --corner $$corner --out build/make/powerdown_$$corner || exit 1; done

# fixed-seed mismatch on the column slice, skewed at every corner and balanced at tt
mc: views
	for corner in $(CORNERS); do $(SIM) offset --corner $$corner --samples 40 --out build/make/mc_$$corner || exit 1; \
	  $(PYTHON) -m wursense.offset_report build/make/mc_$$corner/spec/values.csv offset $$corner || exit 1; done
	$(SIM) balanced --corner tt --samples 40 --out build/make/mc_balanced
	$(PYTHON) -m wursense.offset_report build/make/mc_balanced/spec/values.csv balanced tt

# both amplifiers aged by 30 mV on the pair that a read-1 stresses, at tt
aging: views
	$(SIM) aged --corner tt --samples 40 --out build/make/aging
	$(PYTHON) -m wursense.offset_report build/make/aging/spec/values.csv aged tt

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: views
	signoff run $(CONFIG)
	$(PYTHON) scripts/cpu_report.py build/signoff/sram16x16

test: unit signoff

layout extract datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
