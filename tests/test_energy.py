# ----------------------------------------------------------------------------
# test_energy.py  metering and grouping of the energy tool
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("energy", ROOT / "tools" / "energy.py")
energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy)

SWITCH = "XM28 vamp amp_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.00 l=0.15  $ source switch"
TAIL   = "XM5A tail_drain vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00"
GATE   = "XM26 split_cell vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"

# ============================================================================
# Charged net
# ============================================================================

def test_charged_net_is_across_the_channel():
    assert energy.charged(["vamp", "amp_en_n", "vdd", "vdd"], "vdd") == "vamp"
    assert energy.charged(["vdd", "amp_en_n", "vamp", "vdd"], "vdd") == "vamp"
    assert energy.charged(["tail_drain", "vbias", "vss", "vss"], "vss") == "tail_drain"


def test_device_between_supplies_charges_nothing():
    assert energy.charged(["vdd", "vdd", "vdd", "vdd"], "vdd") == ""


# ============================================================================
# Meters
# ============================================================================

def subcircuit(*devices):
    return [".subckt cell a b vdd vss", *devices, ".ends cell"]


def test_meter_on_source_only():
    text, meters = energy.metered(subcircuit(SWITCH), [], devices=["vdd"])
    assert "Vvdd_xm28 vdd vdd_xm28 0" in text
    line = next(line for line in text if line.startswith("XM28"))
    assert line.split()[1:5] == ["vamp", "amp_en_n", "vdd_xm28", "vdd"]
    assert [meter[:3] for meter in meters] == [("xm28", "sky130_fd_pr__pfet_01v8", "vdd")]


def test_gate_on_a_supply_gets_no_meter():
    text, meters = energy.metered(subcircuit(GATE), [], devices=["vdd"])
    assert meters == []
    assert GATE in text


def test_ground_meter_only_where_wanted():
    text, meters = energy.metered(subcircuit(TAIL, SWITCH), [], devices=["vdd", "vss"], wanted=energy.slice_meter)
    assert sorted(meter[:3] for meter in meters) == [("xm28", "sky130_fd_pr__pfet_01v8", "vdd"),
                                                     ("xm5a", "sky130_fd_pr__nfet_01v8", "vss")]
    nmos = SWITCH.replace("vdd vdd", "vss vss").replace("pfet", "nfet")
    _, meters = energy.metered(subcircuit(nmos), [], devices=["vss"], wanted=energy.slice_meter)
    assert meters == []


def test_garbled_device_line_fails():
    with pytest.raises(IndexError):
        energy.metered(subcircuit("XM1 vamp sky130_fd_pr__pfet_01v8"), [], devices=["vdd"])


def test_missing_subcircuit_fails():
    with pytest.raises(StopIteration):
        energy.ports(subcircuit(SWITCH), "fessa_sa")


# ============================================================================
# Groups
# ============================================================================

def test_slice_groups():
    assert energy.device_group("vdd", ["xsa_sa_en_n", "sa_en", "vdd", "vdd"]) == "enables"
    assert energy.device_group("vdd", ["amp_en_n", "amp_en", "vdd", "vdd"]) == "enables"
    assert energy.device_group("vdd", ["q", "xsa_hold_n", "vdd", "vdd"]) == "outputs"
    assert energy.device_group("vdd", ["xsa_vamp", "xsa_amp_en_n", "vdd", "vdd"]) == "slice"
    assert energy.device_group("vss", ["xsa_latch_in", "xsa_balance", "vss", "vss"]) == "amplifier"
    assert energy.device_group("vss", ["sa_en_n", "sa_en", "vss", "vss"]) is None


def test_chain_groups():
    assert energy.chain_group(["pre_n", "clk_n", "vdd", "vdd"]) == "clock"
    assert energy.chain_group(["dummy_wordline", "dummy_row_n", "vdd", "vdd"]) == "wordline"
    assert energy.chain_group(["sense_ramp", "sense_start", "vdd", "vdd"]) == "chain"


def test_logic_groups_follow_the_column_drivers():
    cells = [
        ("xlatch", "sky130_fd_sc_hd__dlrtn_1", "vdd", ["a0", "clk", "rst_n", "address0"]),
        ("xinverter", "sky130_fd_sc_hd__clkinv_1", "vdd", ["address0", "address0_n"]),
        ("xcol", "sky130_fd_sc_hd__buf_2", "vdd", ["address0", "col"]),
        ("xcol_n", "sky130_fd_sc_hd__buf_2", "vdd", ["address0_n", "col_n"]),
        ("xgate", "sky130_fd_sc_hd__nor3b_1", "vdd", ["read", "sae_pulse", "sa_enable"]),
        ("xsa_en", "sky130_fd_sc_hd__buf_4", "vdd", ["sa_enable", "sa_en"]),
    ]
    assert energy.logic_groups(cells) == {"xlatch": "latches", "xinverter": "column", "xcol": "column",
                                          "xcol_n": "column", "xgate": "gates", "xsa_en": "enables"}
