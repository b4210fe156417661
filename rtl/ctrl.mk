# ----------------------------------------------------------------------------
# ctrl.mk  build rules for the fessa_ctrl netlists
# ----------------------------------------------------------------------------

# Paths follow this file, so it works alone or included from the top level
CTRL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CTRL_BUILD := $(CTRL_ROOT)/build/ctrl
PDK_ROOT   ?= /opt/pdk
YOSYS      ?= yosys
PYTHON     ?= python3

# Keep the includer's default goal
CTRL_DEFAULT_GOAL := $(.DEFAULT_GOAL)

# ============================================================================
# Targets
# ============================================================================

.PHONY: ctrl ctrl-clean

ctrl: $(CTRL_BUILD)/fessa_ctrl.spice

$(CTRL_BUILD)/fessa_ctrl.json: $(CTRL_ROOT)/rtl/fessa_ctrl.sv $(CTRL_ROOT)/rtl/synth.tcl
	@mkdir -p $(CTRL_BUILD)
	PDK_ROOT=$(PDK_ROOT) CTRL_BUILD=$(CTRL_BUILD) $(YOSYS) -q -l $(CTRL_BUILD)/synth.log -c $(CTRL_ROOT)/rtl/synth.tcl

$(CTRL_BUILD)/fessa_ctrl.spice: $(CTRL_BUILD)/fessa_ctrl.json $(CTRL_ROOT)/tools/ctrl_netlist.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) $(CTRL_ROOT)/tools/ctrl_netlist.py $< $@

ctrl-clean:
	rm -rf $(CTRL_BUILD)

.DEFAULT_GOAL := $(CTRL_DEFAULT_GOAL)
