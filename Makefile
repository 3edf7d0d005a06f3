PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSING_BENCHES := stability stability_strap dcop drive band chain oneport unit
CROSSINGS := $(shell sed -n 's/^name = "\(x[a-z]*_[0-9]*_[a-z]*\)"/\1/p' crossings/lodoubler.toml | paste -sd, -)
JOBS ?= $(shell nproc)

# at most four signoff jobs: eight ngspice runs on eight cores cost about 15 % more CPU each
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all chain crossings layout density layout-png datasheet-plots datasheet test pytest signoff deps clean

all: test

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the drawn core, with the marker layers that Magic leaves out of its GDS, and its extraction
layout: build/layout/core.gds
	signoff extract signoff/core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

build/layout/core.gds: layout/core.tcl layout/draw.tcl layout/driver.tcl layout/bias.tcl layout/doubler.tcl layout/fix_gds.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT must name the folder of the process kits"; exit 1; }
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	$(PYTHON) layout/fix_gds.py build/layout/core_raw.gds $@

# DC current of the core's main paths (layout/current_paths.txt) against the kit's limits
density: build/layout/core.gds
	$(PYTHON) layout/density.py build/layout/core.gds layout/current_paths.txt signoff/pending

# the layout picture of the README, committed
layout-png: build/layout/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/png.py build/layout/core.gds doc/layout.png

# the datasheet curves in doc/ from a finished signoff run of signoff/lodoubler.toml, committed
PLOTS_RUN ?= build/signoff/lodoubler
datasheet-plots:
	$(PYTHON) doc/plots.py $(PLOTS_RUN)

# the datasheet's generated parts, from a finished sign-off run
datasheet: datasheet-plots layout-png
	$(PYTHON) doc/results.py signoff/lodoubler.toml $(PLOTS_RUN)/spec/values.csv doc/results.rst

# main job: the whole chain at the typical corner, output power and rejection
# signoff sim exits 1 for a missed row too, so only a run that left no chain figures fails here
chain: layout
	@signoff sim signoff/lodoubler.toml chain --corner tt --samples 0 --out build/chain; status=$$?; \
	if [ $$status -ne 0 ] && ! grep -q '^pout_high,tt,' build/chain/spec/values.csv 2>/dev/null; then exit $$status; fi

# each block's shortest benches at the sixteen crossed corners, outside CI
# misses are expected to be read, so the run does not stop make; the table is build/crossings/spec/table.md
crossings: layout
	-signoff sim crossings/lodoubler.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

test: layout density pytest signoff

clean:
	rm -rf build
