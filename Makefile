# novtank phase rotator: build, size, test and sign off.
# Everything generated goes under build/ (not committed).
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid size layout test pytest signoff rotate results crossings clean startup-slow

all: gmid size

# gm/ID tables from ngspice at the three corners (build/gmid/DEVICE.CORNER.csv)
gmid: build/gmid/.stamp
build/gmid/.stamp: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --corner tt
	$(PYTHON) sizing/gmid.py --corner ss_cold
	$(PYTHON) sizing/gmid.py --corner ff_hot
	touch $@

# every block's sizes, as its sizing script derives them
size: gmid
	@for s in sizing/size_*.py; do echo "== $$s"; $(PYTHON) $$s || exit 1; done

pytest: gmid
	$(PYTHON) -m pytest -q tests

# the project's test command: unit tests, then the sign-off of every configuration in signoff/
test: pytest signoff

# the drawn bank (build/layout/bank.gds, bank_unit.gds)
layout:
	$(PYTHON) layout/bank.py

signoff: layout
	@echo "== signoff/pending (figures not met yet and parts not built yet)"
	@cat signoff/pending
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# the main job: the trimmed circuit at tt through the quadrants, phases printed,
# build/rotation.png drawn, the run time printed
rotate: layout
	$(PYTHON) -m novtank.rotate

clean:
	rm -rf build

# the README's results table (doc/results.md) from the last whole sign-off run
results:
	$(PYTHON) -m novtank.results build/signoff/novtank/spec/values.csv doc/results.md "$(RUN)"

# each block's shortest bench and the whole bench at the crossings of the corners, outside CI;
# writes doc/crossings.md; JOBS simulator runs at once (default 2)
JOBS ?= 2
crossings: layout
	$(PYTHON) -m novtank.crossings run $(JOBS)

# the reference through a 10 us supply ramp with the clock running (hours; not in CI); a missed
# row still writes the record, a run without the figure does not
startup-slow:
	mkdir -p build
	git describe --always --dirty > build/startup-slow.commit
	-signoff sim slow/startup.toml startup_slow --corner tt > build/startup-slow.log 2>&1
	$(PYTHON) slow/record.py build/startup-slow.log doc/startup-slow.md "$$(cat build/startup-slow.commit)"
