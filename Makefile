CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all selftest selftest-dead test pytest logic signoff sizes clean crossings osc-mismatch cmfb-check budget targets tune-search layout layout-png model plots datasheet-tables flow fault-sample seqpower fine-selftest

all: selftest

include rtl/cosim.mk

selftest: cosim
	signoff sim signoff/pavetestfilter.toml selftest --corner typical

test: pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/sequencer_tb.vvp rtl/clock_gate.sv rtl/sequencer.sv tests/sequencer_tb.sv
	vvp -n build/logic/sequencer_tb.vvp | tee build/logic/sequencer_tb.log
	grep -qx 'failures = 0' build/logic/sequencer_tb.log

signoff: cosim layout model
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

sizes:
	for block in ota bias pfota preamp thresh logic trim ladder; do $(PYTHON) sizing/$$block.py || exit 1; done

model:
	mkdir -p build/model
	openvaf model/filter.va -o build/model/filter.osdi

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl

layout-png: layout
	klayout -zz -r layout/png.py

# datasheet curves and tables, from the whole sign-off run unless told otherwise
PLOT_RUNS ?= build/signoff/pavetestfilter
RUN ?= build/signoff/pavetestfilter

plots:
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

datasheet-tables:
	@test -n "$(LABEL)" || { echo 'name the run: make datasheet-tables LABEL="the CI run of revision ..."'; exit 1; }
	$(PYTHON) doc/tables.py $(RUN) --label "$(LABEL)"

flow:
	sh flow/run.sh

# the sequencer's vccd current as kit cells, with the filter's power decks, at typical
seqpower: layout
	signoff sim signoff/pavetestfilter.toml seqpower --corner typical

clean:
	rm -rf build

# whole circuit with the pfota held off: the sequencer must read fail for both sections
selftest-dead: cosim
	rm -rf build/dead && mkdir -p build/dead
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/dead
	mkdir -p build/dead/build && cp -r build/cosim build/dead/build/
	cd build/dead && patch -p1 < tests/cases/pfota_off.patch
	cd build/dead && signoff sim signoff/pavetestfilter.toml selftest --corner typical | tee selftest.log || true
	grep -q 'sections_passed=0,' build/dead/selftest.log

# runs outside sign-off, three cores each
# each prints its table and keeps the exit status of signoff, which fails on any missed row
run_table = signoff sim $(1) -j 3 --out build/signoff/$(2); status=$$?; cat build/signoff/$(2)/spec/table.md; exit $$status
CROSSING_BENCHES := ac wake osc startup cmfb cmfb_break pdown powerup tune selftest

crossings: layout cosim
	$(call run_table,runs/crossings.toml $(CROSSING_BENCHES),crossings)

osc-mismatch: layout
	$(call run_table,runs/mismatch.toml osc --corner typical --samples 30,mismatch)

# the injected common-mode margin against the loop broken at the sense devices, on the schematic
cmfb-check:
	$(call run_table,runs/cmfb.toml cmfb cmfb_break --schematic,cmfb-check)

# every element-level fault in its own copy of the project at typical, on transistors with the core extracted,
# three copies at a time, each running its two sections side by side
fault-sample: model
	$(PYTHON) benches/faultsample.py --jobs 3

# amplitude code on the model at the corners and crossings and over 30 mismatch samples at typical, then the good-part budget
budget: layout model
	signoff sim runs/budget.toml amplitude -j 2 --out build/signoff/budget; status=$$?; \
	signoff sim runs/budget.toml amplitude --corner typical --samples 30 -j 2 --out build/signoff/budget-mismatch || status=1; \
	$(PYTHON) benches/budget.py --combine build/signoff/budget build/signoff/budget-mismatch || status=1; exit $$status

# search targets of section 1's count at the corners and crossings on the model, then the sequencer's two parameters
targets: layout model
	signoff sim runs/targets.toml targets -j 3 --out build/signoff/targets; status=$$?; \
	$(PYTHON) benches/targets.py --combine build/signoff/targets || status=1; exit $$status

# the whole circuit through the fine-mode self-test at typical, about 220 us of transient on one core
fine-selftest: cosim layout
	$(call run_table,runs/fineselftest.toml fineselftest --corner typical,fine-selftest)

# the whole circuit through the cutoff search at typical, then the ac testbench at the code it chose
tune-search: cosim layout
	$(call run_table,runs/tunesearch.toml tunesearch --corner typical,tune-search)
