PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSING_BENCHES := stability stability_strap dcop drive band chain
CROSSINGS := $(shell sed -n 's/^name = "\(x[a-z]*_[0-9]*_[a-z]*\)"/\1/p' crossings/lodoubler.toml | paste -sd, -)
JOBS ?= $(shell nproc)

# at most four signoff jobs: eight ngspice runs on eight cores cost about 15 % more CPU each
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all chain crossings test pytest signoff deps clean

all: test

# main job: the whole chain at the typical corner, output power and rejection
# signoff sim exits 1 for a missed row too, so only a run that left no chain figures fails here
chain:
	@signoff sim signoff/lodoubler.toml chain --corner tt --samples 0 --out build/chain; status=$$?; \
	if [ $$status -ne 0 ] && ! grep -q '^pout_high,tt,' build/chain/spec/values.csv 2>/dev/null; then exit $$status; fi

# each block's shortest benches at the sixteen crossed corners, outside CI
# misses are expected to be read, so the run does not stop make; the table is build/crossings/spec/table.md
crossings:
	-signoff sim crossings/lodoubler.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

test: pytest signoff

clean:
	rm -rf build
