# wursense-skew-sram: benches and views of the 16x16 skewed-sense SRAM macro
CONFIG := signoff/sram16x16.toml
CORNERS := tt ss_cold ff_hot fs_cold sf_hot
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all typical corners resolved mc aging model-parameters test unit signoff views update-views layout extract layout-png datasheet clean timing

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

# Runs of the targets below go under OUT. JOBS is the number of cores they use at once, one
# ngspice thread each; SAMPLES is the mismatch samples of make mc (CI keeps 40).
OUT ?= build/make
JOBS ?= 2
SAMPLES ?= 200
CROSSINGS := characterise/crossings.toml
SWEEP := ss_cold ss_low_hot ss_high_cold ss_high_hot ff_low_cold ff_low_hot ff_high_cold ff_hot \
	fs_cold sf_hot ff_hot_high_passives ss_cold_low_passives

typical: views layout
	@echo "make typical: writes a checkerboard and its inverse into the 16 words and reads them back,"
	@echo "one word a cycle at 100 MHz, at tt, 1.8 V, 27 C, with the column pairs as extracted from their layout."
	@echo "It is one ngspice run of about 12 minutes (the bench took 11.8 CPU minutes at tt in the CI run of 88b1d03); signoff's rows go to $(OUT)/typical.log."
	@rm -rf $(OUT)/typical && mkdir -p $(OUT)
	@status=0; $(SIM) pattern --corner tt -j 1 --out $(OUT)/typical > $(OUT)/typical.log 2>&1 || status=$$?; \
	  [ $$status -eq 0 ] || echo "signoff sim ended with status $$status: a row missed or the run failed, see $(OUT)/typical.log"; \
	  $(PYTHON) -m wursense.corners access $(OUT)/typical tt || status=1; exit $$status

# pattern, then powerdown, at each corner of the sweep, JOBS corners at once
corners: views layout
	@rm -rf $(OUT)/corners
	@$(MAKE) --no-print-directory -j $(JOBS) $(addprefix sweep-,$(SWEEP))
	@$(PYTHON) -m wursense.corners table $(CROSSINGS) $(OUT)/corners $(SWEEP)

# Exit status 1 also means a missed row, so the sweep goes on and the table judges each run.
sweep-%:
	@mkdir -p $(OUT)/corners/$*
	@for bench in pattern powerdown; do \
	  echo "$$bench at $*"; status=0; \
	  signoff sim $(CROSSINGS) $$bench --corner $* -j 1 --out $(OUT)/corners/$*/$$bench \
	    > $(OUT)/corners/$*/$$bench.log 2>&1 || status=$$?; \
	  echo $$status > $(OUT)/corners/$*/$$bench.status; \
	done

# the pattern and powerdown benches with every read resolved, at the five locked corners: the reads
# that CI resolves must set the split, the access time and the holding bits' excursion
resolved: views layout
	@rm -rf $(OUT)/resolved && mkdir -p $(OUT)
	signoff sim characterise/resolved.toml pattern_resolved powerdown_resolved -j $(JOBS) --out $(OUT)/resolved

# fixed-seed mismatch on the column slice, both amplifiers of the skewed and balanced cells at every corner
mc: views layout
	@rm -rf $(OUT)/mc && mkdir -p $(OUT)/mc
	@status=0; for corner in $(CORNERS); do for bench in offset balanced; do \
	  echo "$$bench at $$corner, $(SAMPLES) samples"; \
	  $(SIM) $$bench --corner $$corner --samples $(SAMPLES) -j $(JOBS) --out $(OUT)/mc/$${bench}_$$corner \
	    > $(OUT)/mc/$${bench}_$$corner.log 2>&1 || { status=1; echo "  signoff sim failed or missed a row, see $(OUT)/mc/$${bench}_$$corner.log"; }; \
	done; done; \
	$(PYTHON) -m wursense.offset_report --config $(CONFIG) mc --corners "$(CORNERS)" \
	  $(foreach corner,$(CORNERS),$(OUT)/mc/offset_$(corner)/spec/values.csv $(OUT)/mc/balanced_$(corner)/spec/values.csv) \
	  || status=1; exit $$status

# both cells aged by 30 mV on the pair that a read-1 stresses, both amplifiers of each, at tt
aging: views layout
	$(SIM) aged --corner tt --samples 40 -j $(JOBS) --out $(OUT)/aging
	$(PYTHON) -m wursense.offset_report --config $(CONFIG) aged $(OUT)/aging/spec/values.csv

# the model bench at the five corners, its parameters into the committed file that wursense.model reads
model-parameters: views layout
	@rm -rf $(OUT)/model
	$(SIM) model -j $(JOBS) --out $(OUT)/model
	$(PYTHON) -m wursense.model_bench collect $(OUT)/model characterise/model_parameters.toml "$$(git describe --always --dirty)"

unit:
	$(PYTHON) -m unittest discover -s tests -v

# the drawn core first (DRC, LVS, extraction, its own read row), then the macro on its extraction
signoff: views layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	$(PYTHON) scripts/cpu_report.py build/signoff/sram16x16

test: unit signoff

# the drawn column pair core: build/layout/column_pair.gds and column_pair_balanced.gds, then the kit's implant
# enclosure rules (psd.5a, psd.5b, nsd.5a, nsd.5b) that signoff's KLayout deck does not hold; a marker fails
layout:
	$${PYTHON_EXE:-$(PYTHON)} layout/column_pair.py
	$${PYTHON_EXE:-$(PYTHON)} layout/implants.py build/layout/column_pair.gds build/layout/column_pair_balanced.gds

# LVS of the drawn core, then Magic's netlists of it, as signoff simulates them
extract: layout
	signoff run signoff/core.toml --only lvs
	signoff extract signoff/core.toml column_pair column_pair_balanced

# a PNG of each drawn cell for doc/img
layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py

# doc/datasheet.md and its plots from the runs that make test leaves; MACRO=, CORE=, CORNERS= and TIMING= on the
# command line name other run folders (CORNERS a make corners run, which build/make/corners is by default,
# and TIMING one or more make timing runs, build/make/timing by default)
datasheet: RUNS = $(if $(MACRO),--macro $(MACRO)) $(if $(CORE),--core $(CORE)) \
	$(if $(filter command line,$(origin CORNERS)),--corners $(CORNERS)) \
	$(if $(filter command line,$(origin TIMING)),$(foreach run,$(TIMING),--timing $(run)))
datasheet:
	$(PYTHON) scripts/datasheet.py $(strip $(RUNS))

clean:
	rm -rf build

# setup and hold of every input, and the clock-to-Q of the kit flop that drives them, at the three
# locked corners and the kit cells' fastest and slowest crossings, JOBS corners at once, then one table;
# outside CI, each corner one ngspice session of eight runs of the whole macro
TIMING_CORNERS := ss_cold tt ff_hot ff_high_cold ss_low_hot

timing: views layout
	@rm -rf $(OUT)/timing && mkdir -p $(OUT)/timing/flop
	@$(MAKE) --no-print-directory -j $(JOBS) $(addprefix timing-,$(TIMING_CORNERS))
	@$(PYTHON) -m wursense.setup_hold table $(foreach corner,$(TIMING_CORNERS),$(OUT)/timing/$(corner)/spec/timing/$(corner))

timing-%:
	@echo "timing at $*"
	@signoff sim characterise/timing.toml flop --corner $* -j 1 --out $(OUT)/timing/flop/$* > $(OUT)/timing/flop/$*.log 2>&1 \
	  || echo "signoff sim of the flop failed at $*, see $(OUT)/timing/flop/$*.log"
	@signoff sim characterise/timing.toml timing --corner $* -j 1 --out $(OUT)/timing/$* > $(OUT)/timing/$*.log 2>&1 \
	  || echo "signoff sim failed at $*, see $(OUT)/timing/$*.log"
