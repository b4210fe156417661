#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Icarus runs of the model's logic and reset benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

# ============================================================================
# Benches
# ============================================================================

SOURCES = ["model/fessa_model.sv", "rtl/fessa_ctrl.sv"]
INCLUDE = "model"

BENCHES = {
    "logic": ("model/fessa_logic_bench.sv", ["transactions", "mismatches"]),
    "reset": ("model/fessa_reset_bench.sv", ["unknown_bits"]),
}

SHOWN_LINES = re.compile(r"^(mismatch|unknown at|coverage|logic bench|reset bench)\b")


class LogicError(Exception):
    pass


# ============================================================================
# Run
# ============================================================================

def run_folder(name):
    value = os.environ.get("SIGNOFF_DIR")
    folder = Path(value) if value else Path("build/logic") / name
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def execute(command, folder, log_name):
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} cannot be started ({error.strerror})")
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        shown = "\n  ".join(log.strip().splitlines()[-10:])
        raise LogicError(f"{command[0]} exited with code {result.returncode} (see {folder / log_name}):\n  {shown}")
    return result.stdout


def figures(output, names):
    found = {}
    for name in names:
        lines = [line for line in output.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
        if not lines:
            raise LogicError(f"the bench printed no {name} line")
        if len(lines) > 1:
            raise LogicError(f"the bench printed {len(lines)} {name} lines")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise LogicError(f"the {name} line cannot be read: {lines[0].strip()!r}")
        found[name] = int(match.group(1))
    return found


def simulate(name):
    bench, names = BENCHES[name]
    for source in SOURCES + [bench]:
        if not Path(source).is_file():
            raise LogicError(f"{source} is missing")
    folder = run_folder(name)
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)

    execute(["iverilog", "-g2012", "-I", INCLUDE, "-o", str(program)] + SOURCES + [bench],
            folder, "compile.log")
    output = execute(["vvp", "-n", str(program)], folder, f"{name}.log")

    found = figures(output, names)
    for line in output.splitlines():
        if SHOWN_LINES.match(line):
            print(line)
    return found


# ============================================================================
# Main
# ============================================================================

def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: logic.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        found = simulate(sys.argv[1])
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
