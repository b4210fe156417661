# ----------------------------------------------------------------------------
# test_offset.py  offset tool on stand-in slices of known offset
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
TOOL  = ROOT / "tools" / "offset.py"
CASES = Path(__file__).resolve().parent / "cases"

TOLERANCE_MV = 0.2

CORNER = {
    "SIGNOFF_CORNER":  "tt",
    "SIGNOFF_PROCESS": "tt",
    "SIGNOFF_VDD":     "1.8",
    "SIGNOFF_TEMP":    "27",
    "SIGNOFF_SEED":    "1",
    "SIGNOFF_VPRE":    "1.2",
}


# ============================================================================
# Helpers
# ============================================================================

def load_tool():
    spec = importlib.util.spec_from_file_location("offset", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset = load_tool()


def write_header(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"the kit's ngspice library is not at {library}")

    header = folder / "header.spice"
    header.write_text(
        "* stand-in header, typical corner\n"
        f".lib {library} tt\n"
        ".param vdd=1.8 vpre=1.2\n"
        ".temp 27\n"
    )
    return header


def run_tool(folder, netlist, header=None, path=None):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, **CORNER)
    environment["SIGNOFF_HEADER"] = str(header if header else write_header(folder))
    environment["SIGNOFF_NETLIST"] = str(netlist)
    environment["SIGNOFF_DIR"] = str(folder / "run")
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(
        [sys.executable, str(TOOL)],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Each stand-in is simulated once and shared by the tests that read it."""
    results = {}

    def measure(case):
        if case not in results:
            folder = tmp_path_factory.mktemp(case)
            results[case] = run_tool(folder, CASES / f"imposed_{case}.spice")
        return results[case]

    return measure


# ============================================================================
# Known offsets
# ============================================================================

@pytest.mark.parametrize("case, imposed_mv", [
    ("plus_5mv",   5.0),
    ("minus_5mv", -5.0),
    ("zero",       0.0),
])
def test_imposed_offset_comes_back(measured, case, imposed_mv):
    result = measured(case)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["offset_mv"] == pytest.approx(imposed_mv, abs=TOLERANCE_MV)
    assert values["offset_abs_mv"] == pytest.approx(abs(values["offset_mv"]), abs=1e-4)


def test_sign_follows_bl0_side(measured):
    plus = figures(measured("plus_5mv"))["offset_mv"]
    minus = figures(measured("minus_5mv"))["offset_mv"]
    assert plus > 0 > minus


def test_double_offset_is_twice(measured):
    single = measured("plus_5mv")
    double = measured("plus_10mv")
    assert single.returncode == 0, single.stderr
    assert double.returncode == 0, double.stderr
    assert figures(double)["offset_mv"] == pytest.approx(2 * figures(single)["offset_mv"], abs=TOLERANCE_MV)


def test_flip_outside_range_fails(measured):
    result = measured("plus_300mv")
    assert result.returncode != 0
    assert "never crosses" in result.stderr
    assert "offset_mv" not in result.stdout


# ============================================================================
# Bad inputs
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    result = run_tool(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
    assert "offset_mv" not in result.stdout


def test_missing_header_fails(tmp_path):
    result = run_tool(tmp_path, CASES / "imposed_zero.spice", header=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    result = run_tool(tmp_path, CASES / "garbled.spice")
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert "offset_mv" not in result.stdout


def test_unparsed_output_fails(tmp_path):
    # This stand-in ngspice exits cleanly and writes a table that holds no sweep.
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nprintf 'v-sweep v(q)\\nnan nan\\n' > coarse.txt\ncp coarse.txt fine.txt\n")
    fake.chmod(0o755)

    result = run_tool(tmp_path, CASES / "imposed_zero.spice", path=bin_folder)
    assert result.returncode != 0
    assert "not a sweep point" in result.stderr


# ============================================================================
# Crossing search
# ============================================================================

def test_crossing_interpolates_between_points():
    points = [(-2e-3, 0.0), (-1e-3, 0.4), (0.0, 1.4), (1e-3, 1.8)]
    assert offset.flip(points, 0.9, "test") == pytest.approx(-0.5e-3)


def test_crossing_rejects_falling_output():
    points = [(-1e-3, 1.8), (0.0, 1.2), (1e-3, 0.0)]
    with pytest.raises(offset.OffsetError, match="polarity"):
        offset.flip(points, 0.9, "test")


def test_crossing_rejects_no_flip():
    points = [(-1e-3, 0.0), (0.0, 0.1), (1e-3, 0.2)]
    with pytest.raises(offset.OffsetError, match="never crosses"):
        offset.flip(points, 0.9, "test")


def test_crossing_rejects_double_flip():
    points = [(-2e-3, 0.0), (-1e-3, 1.8), (0.0, 0.0), (1e-3, 1.8)]
    with pytest.raises(offset.OffsetError, match="3 times"):
        offset.flip(points, 0.9, "test")
