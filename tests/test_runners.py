# ----------------------------------------------------------------------------
# test_runners.py  figure readers of the logic and flow benches
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load_tool("logic")
flow = load_tool("flow")

# ============================================================================
# Logic bench figures
# ============================================================================

def test_logic_figures_read():
    output = "coverage reads 10\ntransactions = 1275\nmismatches = 3\n"
    assert logic.figures(output, ["transactions", "mismatches"]) == {"transactions": 1275, "mismatches": 3}


def test_logic_missing_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.figures("transactions = 1275\n", ["transactions", "mismatches"])


def test_logic_repeated_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.figures("mismatches = 0\nmismatches = 2\n", ["mismatches"])


def test_logic_garbled_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.figures("unknown_bits = many\n", ["unknown_bits"])


# ============================================================================
# Flow routing and netlists
# ============================================================================

def route_files(tmp_path, listed, counted):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text("".join(f"violation type: Short\n  bbox\n" for _ in range(listed)))
    (logs / "5_2_route.log").write_text(f"[INFO DRT-0199]   Number of violations = {counted}.\n")
    return reports, logs


def test_route_violations_counted(tmp_path):
    assert flow.route_violations(*route_files(tmp_path, 2, 2)) == 2


def test_route_report_and_log_disagree(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*route_files(tmp_path, 0, 3))


def test_route_log_without_count_fails(tmp_path):
    reports, logs = route_files(tmp_path, 0, 0)
    (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(reports, logs)


NETLIST = """\
module fessa_ctrl (clk, q);
  sky130_fd_sc_hd__buf_4 sa_en_driver (.A(sa_enable), .X(sa_en));
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(b), .Y(y));
  {extra}
endmodule
"""


def test_netlists_equal_but_for_tap_cells(tmp_path):
    simulated, routed = tmp_path / "simulated.v", tmp_path / "routed.v"
    simulated.write_text(NETLIST.format(extra=""))
    routed.write_text(NETLIST.format(extra="sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();"))
    assert flow.compare_netlists(simulated, routed, tmp_path) == 0


def test_resized_and_inserted_cells_are_differences(tmp_path):
    simulated, routed = tmp_path / "simulated.v", tmp_path / "routed.v"
    simulated.write_text(NETLIST.format(extra=""))
    changed = NETLIST.format(extra="sky130_fd_sc_hd__buf_1 rebuffer1 (.A(y), .X(z));")
    routed.write_text(changed.replace("sky130_fd_sc_hd__buf_4 sa_en_driver", "sky130_fd_sc_hd__buf_8 sa_en_driver"))
    assert flow.compare_netlists(simulated, routed, tmp_path) == 2
