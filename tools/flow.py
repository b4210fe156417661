#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  routes fessa_ctrl and prints its flow figures
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

# ============================================================================
# Settings
# ============================================================================

ROOT      = Path(__file__).resolve().parent.parent
KIT_LIB   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS   = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
THREADS   = "1"
FIGURE    = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
PHYSICAL  = ("sky130_fd_sc_hd__tapvpwrvgnd", "sky130_fd_sc_hd__decap", "sky130_fd_sc_hd__fill")


class FlowError(Exception):
    pass


# ============================================================================
# Flow
# ============================================================================

def run_flow(work):
    log = work / "flow.log"
    environment = dict(os.environ, FLOW_THREADS=THREADS)
    with open(log, "w") as stream:
        status = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow/run.sh failed with status {status}, see {log}")


def require(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


# ============================================================================
# Routing
# ============================================================================

def route_violations(reports, logs):
    listed = sum(1 for line in require(reports / "5_route_drc.rpt").read_text().splitlines()
                 if line.startswith("violation type"))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", require(logs / "5_2_route.log").read_text())
    if not counts:
        raise FlowError("the router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router counts {counts[-1]} violations and its report lists {listed}")
    return listed


# ============================================================================
# Timing
# ============================================================================

def run_sta(corner, results, work):
    environment = dict(os.environ,
                       FLOW_LIB=str(require(KIT_LIB / CORNERS[corner])),
                       FLOW_RESULTS=str(results),
                       FLOW_SDC=str(require(ROOT / "flow/constraint.sdc")))
    command = ["openroad", "-no_init", "-exit", "-threads", THREADS, str(ROOT / "flow/sta.tcl")]
    done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    (work / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner failed, see {work}/sta_{corner}.log")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    wanted = ("setup_slack_ns", "hold_slack_ns", "late_derate_pct", "early_derate_pct", "antenna_violations")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"OpenSTA at the {corner} corner printed no {', '.join(missing)}")
    return figures


# ============================================================================
# Netlist comparison
# ============================================================================

def instances(path):
    text = re.sub(r"/\*.*?\*/", "", require(path).read_text(), flags=re.S)
    found = {}
    for cell, name, body in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, flags=re.M | re.S):
        if not cell.startswith(PHYSICAL):
            pins = {pin: net.strip().lstrip("\\") for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
            found[name.lstrip("\\")] = (cell, pins)
    if not found:
        raise FlowError(f"no kit cells found in {path}")
    return found


def compare_netlists(simulated, routed, work):
    before, after = instances(simulated), instances(routed)
    lines = []
    for name in sorted(set(before) | set(after)):
        if before.get(name) != after.get(name):
            lines.append(f"{name}: {before.get(name, 'absent')} -> {after.get(name, 'absent')}")
    summary = f"{len(before)} simulated cells, {len(after)} routed cells, {len(lines)} differences"
    (work / "netlist_differences.txt").write_text("\n".join([summary] + lines) + "\n")
    return len(lines)


# ============================================================================
# Main
# ============================================================================

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)

    base    = Path("sky130hd/fessa_ctrl/base")
    results = work / "results" / base
    reports = work / "reports" / base
    logs    = work / "logs" / base
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        require(results / name)

    differences = compare_netlists(ROOT / "build/ctrl/fessa_ctrl.v", results / "6_final.v", work)

    violations = route_violations(reports, logs)
    timing = {corner: run_sta(corner, results, work) for corner in CORNERS}

    # The delay calculator leaves a few ten-thousandths of a percent, so
    # the derate is rounded to a hundredth of a percent
    derate = min(min(figures["late_derate_pct"], figures["early_derate_pct"]) for figures in timing.values())
    violations += int(timing["slow"]["antenna_violations"])

    print(f"netlist_differences = {differences}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {round(derate, 2):.2f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
