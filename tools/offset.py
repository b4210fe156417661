#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py  sense amplifier input offset through slice and bias
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

# ============================================================================
# Sweep
# ============================================================================
# The fine sweep spans two coarse steps either side of the coarse flip, so it
# always holds the true flip, and its step sets the resolution. Each sweep
# stops half a step past its last point, because ngspice's rounding otherwise
# drops that point in some sweeps.

COARSE_RANGE_V = 0.200
COARSE_STEP_V  = 1e-3
FINE_SPAN_V    = 4e-3
FINE_STEP_V    = 1e-5

DECK_NAME   = "offset.sp"
LOG_NAME    = "offset.log"
COARSE_NAME = "coarse.txt"
FINE_NAME   = "fine.txt"

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|no such (command|vector)|undefined parameter|"
    r"unable to open|too (few|many) parameters for subcircuit|is not a valid .* line, ignored|"
    r"analysis failed|aborted",
    re.IGNORECASE)

DECK = """\
fessa offset bench
* ----------------------------------------------------------------------------
* {deck}  written by tools/offset.py
* ----------------------------------------------------------------------------

.include "{header}"
.include "{netlist}"

* slice and bias
Xslice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd vss fessa_slice
Xbias  vbias vdd vss fessa_bias

* supplies
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vpre vpre 0 {vpre}

* precharge off, column 0 selected, write off, latch open
Vpre_n  pre_n  0 {vdd}
Vcol    col    0 0
Vcol_n  col_n  0 {vdd}
Vwdata  wdata  0 0
Vwd_en  wd_en  0 0
Vamp_en amp_en 0 {vdd}
Vsa_en  sa_en  0 {vdd}
Vrst_n  rst_n  0 {vdd}

* bitlines about the rail, bl0 - blb0 = v(split)
Vsplit split 0 0
Ebl0   bl0   vpre split 0  0.5
Eblb0  blb0  vpre split 0 -0.5
Vbl1   bl1   0 {vpre}
Vblb1  blb1  0 {vpre}

.control
set num_threads=1
set wr_singlescale
save q

* coarse sweep
dc Vsplit {coarse_start} {coarse_stop} {coarse_step}
wrdata {coarse} v(q)

* fine sweep about the coarse flip
meas dc coarse_flip when v(q)={half} cross=1
let fine_start = coarse_flip - {fine_half_span}
let fine_stop  = coarse_flip + {fine_stop_offset}
dc Vsplit $&fine_start $&fine_stop {fine_step}
wrdata {fine} v(q)

quit
.endc

.end
"""


class OffsetError(Exception):
    pass


class NoFlipError(OffsetError):
    pass


# ============================================================================
# Inputs
# ============================================================================

def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise OffsetError(f"{name} is not set")
    path = Path(value).resolve()
    if not path.is_file():
        raise OffsetError(f"{name} names {path}, which is not a file")
    try:
        path.read_bytes()
    except OSError as error:
        raise OffsetError(f"{name} names {path}, which cannot be read ({error.strerror})")
    return path


def environment_number(name):
    value = os.environ.get(name)
    if not value:
        raise OffsetError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise OffsetError(f"{name} is {value!r}, not a number")


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise OffsetError("SIGNOFF_DIR is not set")
    folder = Path(value).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ============================================================================
# Simulation
# ============================================================================

def write_deck(folder, header, netlist, vdd, vpre):
    text = DECK.format(
        deck=DECK_NAME,
        header=header,
        netlist=netlist,
        vdd=vdd,
        vpre=vpre,
        half=vdd / 2,
        coarse_start=-COARSE_RANGE_V,
        coarse_stop=COARSE_RANGE_V + COARSE_STEP_V / 2,
        coarse_step=COARSE_STEP_V,
        fine_half_span=FINE_SPAN_V / 2,
        fine_stop_offset=FINE_SPAN_V / 2 + FINE_STEP_V / 2,
        fine_step=FINE_STEP_V,
        coarse=COARSE_NAME,
        fine=FINE_NAME,
    )
    deck = folder / DECK_NAME
    deck.write_text(text)
    return deck


def simulate(folder, deck):
    for stale in (COARSE_NAME, FINE_NAME):
        (folder / stale).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, capture_output=True, text=True,
        )
    except OSError as error:
        raise OffsetError(f"ngspice cannot be started ({error.strerror})")

    log = result.stdout + result.stderr
    (folder / LOG_NAME).write_text(log)
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    return result.returncode, errors


# ============================================================================
# Crossing
# ============================================================================

def sweep_points(span, step):
    return round(span / step) + 1


def read_sweep(path, expected):
    if not path.is_file():
        raise OffsetError(f"ngspice wrote no {path.name}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            points.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise OffsetError(f"{path.name} line {number} is not a sweep point: {line.strip()!r}")
    if len(points) < expected:
        raise OffsetError(f"{path.name} holds {len(points)} of the {expected} sweep points")
    return points


def crossings(points, level):
    found = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 - level) * (y1 - level) < 0 or (y1 == level and y0 != level):
            found.append((x0 + (level - y0) * (x1 - x0) / (y1 - y0), y1 > y0))
    return found


def flip(points, level, sweep):
    found = crossings(points, level)
    if not found:
        raise NoFlipError(
            f"q never crosses {level:.3f} V in the {sweep} sweep from "
            f"{1e3 * points[0][0]:+.2f} to {1e3 * points[-1][0]:+.2f} mV "
            f"(q from {points[0][1]:.3f} to {points[-1][1]:.3f} V)")
    if len(found) > 1:
        listed = ", ".join(f"{1e3 * x:+.3f}" for x, _ in found)
        raise OffsetError(f"q crosses {level:.3f} V {len(found)} times in the {sweep} sweep, at {listed} mV")
    x, rising = found[0]
    if not rising:
        raise OffsetError(f"q falls through {level:.3f} V as bl0 - blb0 rises, so the output polarity is inverted")
    return x


# ============================================================================
# Main
# ============================================================================

def measure():
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    vdd = environment_number("SIGNOFF_VDD")
    vpre = environment_number("SIGNOFF_VPRE")
    folder = run_folder()
    level = vdd / 2

    deck = write_deck(folder, header, netlist, vdd, vpre)
    code, errors = simulate(folder, deck)
    log = folder / LOG_NAME

    # A missing flip breaks the fine sweep too, so it is named ahead of the
    # errors that follow from it.
    coarse = None
    try:
        coarse = flip(read_sweep(folder / COARSE_NAME, sweep_points(2 * COARSE_RANGE_V, COARSE_STEP_V)),
                      level, "coarse")
    except NoFlipError:
        raise
    except OffsetError:
        if not errors:
            raise

    if errors:
        shown = "\n  ".join(errors[:10])
        raise OffsetError(f"ngspice reported errors (see {log}):\n  {shown}")
    if code != 0:
        raise OffsetError(f"ngspice exited with code {code} (see {log})")

    fine = flip(read_sweep(folder / FINE_NAME, sweep_points(FINE_SPAN_V, FINE_STEP_V)), level, "fine")
    if abs(fine - coarse) > COARSE_STEP_V:
        raise OffsetError(
            f"the fine flip at {1e3 * fine:+.3f} mV lies outside the coarse bracket at {1e3 * coarse:+.3f} mV")
    return 1e3 * fine


def main():
    try:
        offset_mv = measure()
    except OffsetError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset_mv:.4f}")
    print(f"offset_abs_mv = {abs(offset_mv):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
