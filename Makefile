CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all selftest selftest-dead test pytest logic signoff sizes clean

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

signoff: cosim
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

sizes:
	for block in ota bias pfota preamp logic ladder; do $(PYTHON) sizing/$$block.py || exit 1; done

clean:
	rm -rf build

# whole circuit with the pfota unbiased: the sequencer must read fail for both sections
selftest-dead: cosim
	rm -rf build/dead && mkdir -p build/dead
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/dead
	mkdir -p build/dead/build && cp -r build/cosim build/dead/build/
	cd build/dead && patch -p1 < tests/cases/pfota_unbiased.patch
	cd build/dead && signoff sim signoff/pavetestfilter.toml selftest --corner typical | tee selftest.log || true
	grep -q 'sections_passed=0,' build/dead/selftest.log
