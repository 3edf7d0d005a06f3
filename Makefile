PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all chain test pytest signoff deps clean

all: test

# main job: the whole chain at the typical corner, output power and rejection
chain:
	signoff sim signoff/lodoubler.toml chain --corner tt --samples 0

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
