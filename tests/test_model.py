# ----------------------------------------------------------------------------
# test_model.py  model bench helpers on netlists of known shape
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "model.py"


def load_tool():
    spec = importlib.util.spec_from_file_location("model", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load_tool()

# ============================================================================
# Netlists
# ============================================================================
# Both forms hold two pair units a side, a diode and an output mirror unit
# a side (one with drain and source swapped, as extraction writes them),
# and the devices that share a gate net but are no pair or mirror unit: a
# dummy, the stage1 capacitor unit and the second stage.

EXTRACTED = """\
.subckt fessa_slice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd vss
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.45 pd=3.6 as=4.7 ps=39.5 w=1.5 l=1
X1 xsa_mirror dl xsa_tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=1
X2 xsa_tail dl xsa_mirror vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=1
X3 xsa_stage1 dlb xsa_tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=1
X4 xsa_stage1 dlb xsa_tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=1
X5 xsa_vamp xsa_mirror xsa_mirror vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=1
X6 xsa_mirror xsa_mirror xsa_vamp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=1
X7 xsa_stage1 xsa_mirror xsa_vamp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=1
X8 xsa_vamp xsa_mirror xsa_stage1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=1
X9 xsa_vamp xsa_stage1 xsa_vamp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=1
X10 xsa_balance xsa_mirror xsa_vamp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=0.5
X11 bl0 col dl vpre sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.35
.ends
"""

SCHEMATIC = """\
.subckt fessa_sa dl dlb amp_en sa_en rst_n vbias q vdd vss
XM1A mirror dl  tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00
XM1B mirror dl  tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00
XM2A stage1 dlb tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00
XM2B stage1 dlb tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00
XM3A mirror mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00
XM3B mirror mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00
XM4A stage1 mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00
XM4B stage1 mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00
XM27 vamp stage1 vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00
XM8B balance mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=0.50
.ends fessa_sa
.subckt fessa_slice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd vss
Xsa dl dlb amp_en sa_en rst_n vbias q vdd vss fessa_sa
.ends fessa_slice
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return model.Netlist(path)


def roles(devices):
    counted = {}
    for *_, role in devices:
        counted[role] = counted.get(role, 0) + 1
    return counted


def test_extracted_slice_names_flat_nets(tmp_path):
    cells = netlist(tmp_path, EXTRACTED)
    assert cells.extracted
    assert cells.inner("xslice3", "hold_n") == "xslice3.xsa_hold_n"


def test_schematic_slice_names_nested_nets(tmp_path):
    cells = netlist(tmp_path, SCHEMATIC)
    assert not cells.extracted
    assert cells.inner("xslice3", "hold_n") == "xslice3.xsa.hold_n"


def test_extracted_units_found_in_both_terminal_orders(tmp_path):
    devices = netlist(tmp_path, EXTRACTED).amplifier_devices()
    assert roles(devices) == {"pair_dl": 2, "pair_dlb": 2, "mirror_diode": 2, "mirror_output": 2}
    assert {path for path, *_ in devices} == {f"x{n}" for n in range(1, 9)}


def test_schematic_units_carry_the_amplifier_path(tmp_path):
    devices = netlist(tmp_path, SCHEMATIC).amplifier_devices()
    assert roles(devices) == {"pair_dl": 2, "pair_dlb": 2, "mirror_diode": 2, "mirror_output": 2}
    assert all(path.startswith("xsa.xm") for path, *_ in devices)
    assert "xsa.xm27" not in {path for path, *_ in devices}


def test_netlist_without_slice_fails(tmp_path):
    with pytest.raises(model.ModelError):
        netlist(tmp_path, ".subckt fessa_bias vbias vdd vss\n.ends\n")


# ============================================================================
# Offset equation and access error
# ============================================================================

def test_pair_alone_gives_its_own_sigma():
    sigma = model.offset_sigma_mv(3.356, 4.0, 100e-6, 10.89, 3.0, 0.0)
    assert sigma == pytest.approx(math.sqrt(2) * 3.356 / 2.0, rel=1e-9)


def test_mirror_term_scales_with_gm_ratio():
    sigma = model.offset_sigma_mv(3.356, 4.0, 100e-6, 10.89, 3.0, 50e-6)
    pair = math.sqrt(2) * 3.356 / 2.0
    mirror = math.sqrt(2) * 10.89 / math.sqrt(3.0)
    assert sigma == pytest.approx(math.hypot(pair, 0.5 * mirror), rel=1e-9)


def test_gm_order_matters():
    forward = model.offset_sigma_mv(3.356, 4.0, 100e-6, 10.89, 3.0, 50e-6)
    swapped = model.offset_sigma_mv(3.356, 4.0, 50e-6, 10.89, 3.0, 100e-6)
    assert swapped > 1.5 * forward


def test_offset_equation_rejects_zero_area():
    with pytest.raises(model.ModelError):
        model.offset_sigma_mv(3.356, 0.0, 100e-6, 10.89, 3.0, 50e-6)


def test_access_error_in_both_directions():
    assert model.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)


def test_access_error_rejects_missing_time():
    with pytest.raises(model.ModelError):
        model.access_error_pct(1.9, -1.0)


# ============================================================================
# Figures
# ============================================================================

def test_missed_edge_fails():
    with pytest.raises(model.ModelError):
        model.require({"t_clk": 1e-8, "t_q": -1}, ["t_clk", "t_q"], "test")


def test_missing_figure_fails():
    with pytest.raises(model.ModelError):
        model.require({"t_clk": 1e-8}, ["t_clk", "t_q"], "test")


def test_edges_pass():
    model.require({"t_clk": 1e-8, "t_q": 1.2e-8}, ["t_clk", "t_q"], "test")
