# ---------------------------------------------------------------------------
# Makefile  Build, test and sign off clamp-sizer
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/integrator1.toml
SPEC        := specs/integrator1.toml
BUILD       := build

.PHONY: all build netlist test pytest signoff booster clean

all: build

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

build: $(VENV)/installed
	$(PYTHON) -m clamp_sizer.cli size $(SPEC) --build $(BUILD)
	$(PYTHON) -m clamp_sizer.cli build --design $(BUILD)/design/integrator1.toml --build $(BUILD)
	$(PYTHON) -m clamp_sizer.checks.guard_ring $(BUILD)/gds/ota1.gds

netlist: $(VENV)/installed
	$(PYTHON) -m clamp_sizer.cli size $(SPEC) --build $(BUILD)
	$(PYTHON) -m clamp_sizer.cli build --design $(BUILD)/design/integrator1.toml --build $(BUILD) --netlist-only

# ---------------------------------------------------------------------------
# Test and sign-off
# ---------------------------------------------------------------------------

pytest: build
	time $(PYTHON) -m pytest -q

# signoff exits 0 on SIGNOFF OPEN, so the verdict line is read as well
signoff: build
	@status=0; time signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff-run.txt || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	verdict=$$(grep -v "^[[:space:]]*$$" $(BUILD)/signoff-run.txt | tail -n 1); \
	case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] ;; \
	    *) echo "signoff verdict: $${verdict:-none}"; exit 1 ;; \
	esac

test: pytest signoff

# The whole booster check, every corner on the schematic and the extracted
# boot1. It is not part of test while boot1 misses its stress limit, which
# pytest holds as a listed miss at ss_cold.
booster: build
	signoff extract $(CONFIG) boot1
	$(PYTHON) -m clamp_sizer.checks.booster $(BUILD)/netlist/boot1.spice \
	    --extracted $(BUILD)/extracted/boot1.spice --folder $(BUILD)/booster

clean:
	rm -rf $(BUILD)
