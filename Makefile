# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the fessa macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
export PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG  := signoff/fessa.toml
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

tests: all
	$(PYTHON) -m pytest -q tests

pattern: all
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Open items, signoff/pending:"
	@cat signoff/pending

check: check-generated tests signoff

clean:
	rm -rf build
