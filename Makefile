# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the fessa macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
VENV    := build/venv
CONFIG  := signoff/fessa.toml
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists benches tests pattern signoff check check-generated clean

all: ctrl

include rtl/ctrl.mk

# ============================================================================
# Generated netlists and benches
# ============================================================================

netlists:
	$(PYTHON) tools/array.py cells/fessa_array.spice
	$(PYTHON) tools/macro.py cells/fessa_macro.spice

benches:
	$(PYTHON) tools/benches.py benches

check-generated: netlists benches
	git diff --exit-code -- cells/fessa_array.spice cells/fessa_macro.spice benches/

# ============================================================================
# Tests and runs
# ============================================================================

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest

tests: all $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

pattern: all
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Open items, signoff/pending:"
	@cat signoff/pending

check: check-generated tests signoff

clean:
	rm -rf build
