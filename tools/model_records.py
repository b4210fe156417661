#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py  model read failures against split and clock period
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PERIODS_NS           = [10.0, 8.0, 6.0, 5.0, 4.5, 4.0, 3.5, 3.0]
CELL_CURRENT_FACTORS = [1.0, 0.3, 0.1, 0.05, 0.03, 0.02, 0.015, 0.01]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RecordError(Exception):
    pass


def run_point(folder, period_ns, factor):
    name = f"p{period_ns:g}_f{factor:g}"
    binary = folder / f"{name}.vvp"
    sources = [ROOT / "model" / "fessa_records_bench.sv", ROOT / "model" / "fessa_model.sv",
               ROOT / "rtl" / "fessa_ctrl.sv"]
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "fessa_records_bench",
         f"-Pfessa_records_bench.PERIOD_NS={period_ns}",
         f"-Pfessa_records_bench.CELL_CURRENT_FACTOR={factor}",
         "-o", str(binary)] + [str(source) for source in sources],
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed at {name}: {(build.stdout + build.stderr).strip()[:300]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RecordError(f"vvp exited with code {run.returncode} at {name}")
    figures = {}
    for line in run.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    for needed in ("bits", "failures", "sense_split_mv"):
        if needed not in figures:
            raise RecordError(f"the records bench printed no {needed} at {name}")
    return figures


def main():
    folder = ROOT / "build" / "model_records"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["cell_current_factor,sense_split_mv,period_ns,bits,failures,failure_rate"]
    try:
        for factor in CELL_CURRENT_FACTORS:
            for period_ns in PERIODS_NS:
                figures = run_point(folder, period_ns, factor)
                rate = figures["failures"] / figures["bits"]
                lines.append(f"{factor:g},{figures['sense_split_mv']:.1f},{period_ns:g},"
                             f"{int(figures['bits'])},{int(figures['failures'])},{rate:.5f}")
                print(lines[-1], flush=True)
    except RecordError as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1
    (folder / "records.csv").write_text("\n".join(lines) + "\n")
    print(f"written {folder / 'records.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
