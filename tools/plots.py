#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots of the fessa macro from run folders
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/fessa.toml"
LIMITS = ROOT / "signoff/fessa.limits.toml"

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLORS  = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}

WIDTH_IN  = 5.0
HEIGHT_IN = 3.2
DPI       = 110
FONT_PT   = 8
LIMIT_KB  = 100

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", re.MULTILINE)


class PlotError(Exception):
    pass


# ============================================================================
# Common
# ============================================================================

def figures(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return {name.lower(): float(value) for name, value in FIGURE_LINE.findall(path.read_text())}


def specification():
    rows, corners = [], {}
    for path in (LIMITS, CONFIG):
        table = tomllib.loads(path.read_text())
        rows += table.get("spec", [])
        corners.update({corner["name"]: corner for corner in table.get("corner", [])})
    return rows, corners


def new_figure(columns=1, height=HEIGHT_IN):
    plt.rcParams.update({"font.size": FONT_PT})
    return plt.subplots(1, columns, figsize=(WIDTH_IN, height), dpi=DPI, squeeze=False)


def run_names(runs):
    parents = {str(run.parent) for run in runs}
    if len(runs) > 1 and len(parents) == 1:
        return f"{parents.pop()}/" + "{" + ",".join(run.name for run in runs) + "}"
    return ", ".join(str(run) for run in runs)


# A run folder outside the project is named by the run that made it
RUN_NAME = None


def save(figure, out, runs, legend_top=False):
    source = RUN_NAME or run_names(runs)
    figure.text(0.99, 0.01, f"run: {source}", ha="right", va="bottom", fontsize=FONT_PT - 2, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 0.92 if legend_top else 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    note = f"made by tools/plots.py from {source}"
    figure.savefig(out, dpi=DPI, metadata={"Comment": note, "Software": "tools/plots.py"})
    plt.close(figure)

    size_kb = out.stat().st_size / 1024
    if size_kb > LIMIT_KB:
        raise PlotError(f"{out} is {size_kb:.0f} kB, over {LIMIT_KB} kB")
    print(f"{out}: {size_kb:.0f} kB from {source}")


# ============================================================================
# Access against supply
# ============================================================================
# A folder of `signoff sim` or of a whole `signoff run` holds spec/values.csv
# with a line for each row and corner, the corner first in its where column.

def access_values(runs, rows):
    wanted = {row["name"] for row in rows if row.get("figure") == "read.access_ns" and not row.get("stretch")}
    if not wanted:
        raise PlotError("no row of the specification reads read.access_ns")

    found = {}
    for run in runs:
        path = run / "spec" / "values.csv"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        with path.open(newline="") as file:
            for line in csv.DictReader(file):
                if line["row"] not in wanted:
                    continue
                corner = line["where"].split(",")[0].strip()
                value = float(line["value"])
                if corner in found and found[corner][0] != value:
                    raise PlotError(f"corner {corner} has two access figures, in {found[corner][1]} and {run}")
                found[corner] = (value, run)
    if not found:
        raise PlotError(f"no read access figure in {', '.join(str(run) for run in runs)}")
    return {corner: value for corner, (value, _) in found.items()}


def plot_access(runs, out):
    rows, corners = specification()
    values = access_values(runs, rows)
    limit = next(row["max"] for row in rows if row.get("figure") == "read.access_ns" and not row.get("stretch"))
    stretch = [row["max"] for row in rows if row.get("figure") == "read.access_ns" and row.get("stretch")]

    figure, axes = new_figure()
    axis = axes[0][0]

    # Three corners share 1.62 V, so their labels are stacked by value.
    for corner in [name for name in CORNERS if name in values]:
        supply = corners[corner]["vdd"]
        label = f"{corner}, {corners[corner]['temp']} C"
        axis.plot(supply, values[corner], "o", color=COLORS[corner], label=label)
        axis.annotate(f"{values[corner]:.2f} ns", (supply, values[corner]), xytext=(6, -3),
                      textcoords="offset points", fontsize=FONT_PT - 1)

    axis.axhline(limit, color="red", linestyle="--", linewidth=1)
    axis.text(1.60, limit, f"limit {limit:g} ns", va="bottom", fontsize=FONT_PT - 1, color="red")
    for value in stretch:
        axis.axhline(value, color="grey", linestyle=":", linewidth=1)
        axis.text(1.60, value, f"stretch {value:g} ns", va="bottom", fontsize=FONT_PT - 1, color="grey")

    axis.set_xlim(1.58, 2.06)
    axis.set_ylim(0, limit * 1.15)
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("read access (ns)")
    axis.set_title("Read access, clock edge to valid q")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", ncol=2, fontsize=FONT_PT - 1)
    save(figure, out, runs)


# ============================================================================
# Offset histogram
# ============================================================================
# A mismatch run keeps each sample's printout in spec/offset/CORNER_sample_N.

def offset_samples(run, corner):
    folders = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{run} holds no offset samples at {corner}")
    samples = []
    for folder in folders:
        values = figures(folder / "command.log")
        if "offset_mv" not in values:
            raise PlotError(f"{folder / 'command.log'} prints no offset_mv")
        samples.append(values["offset_mv"])
    return samples


def plot_offset(runs, out, corner="tt"):
    if len(runs) != 1:
        raise PlotError("the offset histogram takes one run folder")
    run = runs[0]
    samples = offset_samples(run, corner)
    rows, _ = specification()
    limit = next(row["max"] for row in rows if row.get("figure") == "offset.offset_mv"
                 and row.get("statistic") == "sigma" and not row.get("stretch"))
    sigma = statistics.stdev(samples)
    mean = statistics.fmean(samples)

    figure, axes = new_figure()
    axis = axes[0][0]
    span = max(limit, max(abs(value) for value in samples)) * 1.1
    bins = [-span + index * span / 10 for index in range(21)]
    axis.hist(samples, bins=bins, color="lightsteelblue", edgecolor="black", linewidth=0.5)

    for side in (-1, 1):
        axis.axvline(mean + side * sigma, color="black", linestyle="-", linewidth=1)
        axis.axvline(side * limit, color="red", linestyle="--", linewidth=1)
    top = axis.get_ylim()[1]
    axis.text(mean + sigma, top * 0.95, f" sigma {sigma:.2f} mV", fontsize=FONT_PT - 1, va="top")
    axis.text(limit, top * 0.80, f" limit on sigma\n {limit:g} mV", fontsize=FONT_PT - 1, va="top", color="red")

    axis.set_xlabel("input offset, bl - blb at the flip of q (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Sense amplifier offset at {corner}, {len(samples)} mismatch samples")
    axis.grid(True, linewidth=0.3)
    save(figure, out, runs)


# ============================================================================
# Read waveforms
# ============================================================================
# benches/waves.sp writes waves.txt with a header line of vector names.

WAVES = [
    ("v(xmacro.xslice7.dl)",           "dl",       "tab:blue",   "-"),
    ("v(xmacro.xslice7.dlb)",          "dlb",      "tab:orange", "-"),
    ("v(xmacro.xslice7.xsa_latch_in)", "latch_in", "tab:green",  "-"),
    ("v(q7)",                          "q",        "black",      "-"),
    ("v(xmacro.sa_en)",                "sa_en",    "grey",       ":"),
]
READS = [("read of zeros", 60e-9), ("read of ones", 100e-9)]
WINDOW_NS = (-0.3, 3.0)


def waveforms(run):
    paths = sorted(run.glob("**/waves.txt"))
    if len(paths) != 1:
        raise PlotError(f"{run} holds {len(paths)} waves.txt files, not one")
    lines = paths[0].read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split()):
            columns[name].append(float(value))
    missing = [name for name, *_ in WAVES if name not in columns]
    if missing:
        raise PlotError(f"{paths[0]} lacks {', '.join(missing)}")
    return columns


def plot_waves(runs, out):
    if len(runs) != 1:
        raise PlotError("the read waveforms take one run folder")
    columns = waveforms(runs[0])
    time = columns["time"]

    figure, axes = new_figure(columns=2, height=3.0)
    for axis, (title, edge) in zip(axes[0], READS):
        chosen = [index for index, moment in enumerate(time)
                  if WINDOW_NS[0] <= 1e9 * (moment - edge) <= WINDOW_NS[1]]
        shown = [1e9 * (time[index] - edge) for index in chosen]
        for name, label, color, style in WAVES:
            axis.plot(shown, [columns[name][index] for index in chosen],
                      color=color, linestyle=style, linewidth=1, label=label)
        axis.set_title(f"{title}, bit 7 of word 31")
        axis.set_xlabel("time after the clock edge (ns)")
        axis.set_xlim(*WINDOW_NS)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("V")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=len(WAVES), fontsize=FONT_PT - 1, frameon=False)
    save(figure, out, runs, legend_top=True)


# ============================================================================
# Energy breakdown
# ============================================================================
# tools/energy.py writes groups.csv into its run folder, one row a group of
# nets with the read of zeros, the read of ones and the budget in pJ, and a
# last row with the read bench's own figures.

def plot_energy(runs, out):
    if len(runs) != 1:
        raise PlotError("the energy breakdown takes one run folder")
    path = runs[0] / "groups.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing; run make energy")
    rows = list(csv.DictReader(path.open()))
    groups = [row for row in rows if row["group"] != "bench"]
    bench = [row for row in rows if row["group"] == "bench"]
    if not groups or len(bench) != 1:
        raise PlotError(f"{path} holds no groups or no bench row")
    try:
        labels = [row["label"] for row in groups]
        zeros = [float(row["zeros_pj"]) for row in groups]
        ones = [float(row["ones_pj"]) for row in groups]
        budget = [float(row["budget_pj"]) for row in groups]
        totals = (float(bench[0]["zeros_pj"]), float(bench[0]["ones_pj"]))
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path} has an unreadable row: {error}") from error

    figure, axes = new_figure(height=3.8)
    axis = axes[0][0]
    places = range(len(labels))
    height = 0.27
    axis.barh([place - height for place in places], zeros, height, color="tab:blue",
              label=f"read of zeros, {totals[0]:.2f} pJ in all")
    axis.barh(list(places), ones, height, color="tab:orange",
              label=f"read of ones, {totals[1]:.2f} pJ in all")
    axis.barh([place + height for place in places], budget, height, color="white", edgecolor="black",
              linewidth=0.6, label=f"budget, {sum(budget):.2f} pJ")
    axis.set_yticks(list(places))
    axis.set_yticklabels([label.replace(", ", ",\n", 1) for label in labels], fontsize=FONT_PT - 2)
    axis.invert_yaxis()
    axis.set_xlabel("energy per read at tt (pJ)")
    axis.set_title("Read energy by group of nets")
    axis.grid(True, axis="x", linewidth=0.3)
    axis.legend(loc="upper right", fontsize=FONT_PT - 1)
    save(figure, out, runs)


# ============================================================================
# Main
# ============================================================================

PLOTS = {
    "access": (plot_access, "doc/access_supply.png"),
    "offset": (plot_offset, "doc/offset_histogram.png"),
    "waves":  (plot_waves,  "doc/read_waveforms.png"),
    "energy": (plot_energy, "doc/energy_breakdown.png"),
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from run folders.")
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("runs", nargs="+", type=Path, help="run folders, as --out of signoff")
    parser.add_argument("--out", type=Path, help="PNG to write, by default the one in doc/")
    parser.add_argument("--run-name", help="name of the run in the plot, by default its folder")
    arguments = parser.parse_args()

    global RUN_NAME
    RUN_NAME = arguments.run_name

    function, default = PLOTS[arguments.plot]
    out = arguments.out or ROOT / default
    missing = [str(run) for run in arguments.runs if not run.is_dir()]
    try:
        if missing:
            raise PlotError(f"no run folder {', '.join(missing)}")
        function(arguments.runs, out)
    except PlotError as error:
        print(f"plots.py {arguments.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
