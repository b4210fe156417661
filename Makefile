# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the fessa macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
VENV    := build/venv
CONFIG  := signoff/fessa.toml
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists benches tests pattern energy signoff check check-generated clean
.PHONY: reset-write power-up crossings layout layout-plot model-parameters model-records plots flow

all: ctrl layout

include rtl/ctrl.mk

# ============================================================================
# Generated netlists and benches
# ============================================================================

netlists:
	$(PYTHON) tools/array.py cells/fessa_array.spice
	$(PYTHON) tools/macro.py cells/fessa_macro.spice

benches:
	$(PYTHON) tools/benches.py benches
	$(PYTHON) tools/records.py benches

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

energy: all
	$(PYTHON) tools/energy.py . > build/energy_extracted.txt
	$(PYTHON) tools/energy.py . --schematic > build/energy_schematic.txt
	cat build/energy_extracted.txt build/energy_schematic.txt

# The committed model parameters come from the model bench at tt
model-parameters: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_parameters
	cp build/model_parameters/spec/model/tt/fessa_model_parameters.svh model/

model-records:
	$(PYTHON) tools/model_records.py

flow: ctrl
	$(PYTHON) tools/flow.py

PLOT_RUN ?= build/signoff/fessa
plots:
	$(PYTHON) tools/plots.py access $(PLOT_RUN)
	$(PYTHON) tools/plots.py offset $(PLOT_RUN)
	$(PYTHON) tools/plots.py waves build/work/noise/waves_tt
	$(PYTHON) tools/plots.py energy build/work/energy/extracted

reset-write: all
	status=0; for corner in tt ss; do $(SIGNOFF) sim benches/records.toml reset_write --corner $$corner --out build/records/reset_write_$$corner || status=1; done; exit $$status

power-up: all
	status=0; for corner in tt ss; do $(SIGNOFF) sim benches/records.toml power_up --corner $$corner --out build/records/power_up_$$corner || status=1; done; exit $$status

crossings: all
	status=0; for corner in ss_cold_high ff_hot_low tt_rc_high tt_rc_low sf_cold_high; do \
	  $(SIGNOFF) sim benches/crossings.toml timing rowdec headroom sense offset write --corner $$corner \
	    --samples 0 --out build/crossings/$$corner || status=1; done; exit $$status

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Open items, signoff/pending:"
	@cat signoff/pending

check: check-generated tests signoff

clean:
	rm -rf build

# ============================================================================
# Slice layout
# ============================================================================

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SLICE_GDS      := build/layout/fessa_slice.gds
BIAS_GDS       := build/layout/fessa_bias.gds

layout: $(SLICE_GDS) $(BIAS_GDS)

$(SLICE_GDS): layout/slice.py layout/draw.py
	$(KLAYOUT_PYTHON) layout/slice.py $@

$(BIAS_GDS): layout/bias.py layout/draw.py
	$(KLAYOUT_PYTHON) layout/bias.py $@

layout-plot: doc/slice_layout.png

doc/slice_layout.png: $(SLICE_GDS) layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@
