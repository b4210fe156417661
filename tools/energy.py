#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# energy.py  read energy of the fessa macro by group of nets
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG   = "signoff/fessa.toml"
BENCH    = "read"
CORNER   = "tt"
BUILD    = "build/energy"
SUPPLIES = ("vdd", "vpre")
GROUND   = "vss"
KIT      = "sky130_fd_sc_hd__"
SLICE    = "fessa_slice"
METERED  = "_metered"
TIMING   = "fessa_timing"

# ============================================================================
# Groups of nets
# ============================================================================
# The groups and budgets of the fessa architecture, section 6, in pJ.

GROUPS = [
    ("bitlines",   "bitlines and data lines from vpre",                   0.25),
    ("wordline",   "wordline, decode, predecode, dummy wordline",         0.32),
    ("clock",      "pre_n and clk_n",                                     0.26),
    ("chain",      "chain stages and their MIMs",                         0.15),
    ("column",     "col and col_n",                                       0.30),
    ("latches",    "control latches",                                     0.18),
    ("gates",      "wl_en and the control gates",                         0.20),
    ("enables",    "sa_en, amp_en and their inverses in the slices",      0.27),
    ("amplifier",  "amplifier current over its window",                   0.38),
    ("restart",    "first-stage restart, vamp, output latch and driver",  0.12),
    ("outputs",    "q loads and output drivers",                          0.32),
    ("bias",       "bias and any replica level",                          0.10),
]

# Nets charged from vdd inside the chain that belong to the precharge clock
CLOCK_NETS = {"clk_n", "pre_n", "pre_mid"}

# Nets whose supply current inside the chain is the dummy wordline's
DUMMY_NET = re.compile(r"dummy")

# Enable nets of the slice and their local inverses
ENABLE_NET = re.compile(r"^(amp_en|sa_en|amp_start)(_n\w*)?$")

# Channel nets of the tail and of the second stage's pull-downs, whose
# current to vss is the amplifier's own
AMPLIFIER_NET = re.compile(r"^(tail\w*|latch_in|balance)$")


# ============================================================================
# Netlists
# ============================================================================

def lines_of(path):
    return re.sub(r"\n\+", " ", Path(path).read_text()).split("\n")


def instance(line):
    words = [word for word in line.split("$")[0].split() if "=" not in word]
    return words[0].lower(), words[1:-1], words[-1]


def ports(lines, name=r"\S+"):
    header = next(line for line in lines if re.match(rf"(?i)\.subckt\s+{name}\s", line))
    return header.split()[1], header.split()[2:]


def is_mosfet(cell):
    return "fet_" in cell.lower()


def charged(nodes, supply):
    # A device's supply current charges the net on the other side of its channel.
    drain, _, source = nodes[:3]
    others = [net for net in (drain, source) if net != supply]
    return others[0].lower() if others else ""


def write(path, lines, source):
    note = f"* Metered copy of {source.name}, made by tools/energy.py. Not for sign-off."
    path.write_text("\n".join([*lines[:1], note, *lines[1:]] if lines[0][:1] not in "*." else [note, *lines]) + "\n")


def metered(lines, supplies, folder=None, devices=(), wanted=lambda supply, nodes: True):
    # Each instance that touches a supply gets its own zero-volt meter. A kit
    # MOSFET is metered on the supplies in `devices` where they reach its
    # drain or source, and its body stays on the rail, because a meter in
    # every body stalled the operating point. The copies live in build/energy,
    # so their includes are made absolute.
    text, meters, inside = [], [], False
    for line in lines:
        words = line.split()
        if folder and words[:1] == [".include"]:
            line = f".include {(folder / words[1]).resolve()}"
        inside = (inside or line.lower().startswith(".subckt")) and not line.lower().startswith(".ends")
        if inside and line[:1].lower() == "x":
            name, nodes, cell = instance(line)
            if is_mosfet(cell):
                for supply in dict.fromkeys(devices):
                    if supply in (nodes[0], nodes[2]) and nodes[0] != nodes[2] and wanted(supply, nodes):
                        head, *rest = line.split(None, 5)
                        terminals = [f"{supply}_{name}" if net == supply else net for net in rest[:3]]
                        line = " ".join([head, *terminals, *rest[3:]])
                        text.append(f"V{supply}_{name} {supply} {supply}_{name} 0")
                        meters.append((name, cell, supply, nodes))
            else:
                for supply in [net for net in supplies if net in nodes]:
                    line = re.sub(rf"(?<=\s){supply}(?=\s)", f"{supply}_{name}", line)
                    text.append(f"V{supply}_{name} {supply} {supply}_{name} 0")
                    meters.append((name, cell, supply, nodes))
        text.append(line)
    return text, meters


def slice_meter(supply, nodes):
    # Ground is metered only under the amplifier's own current paths.
    return supply != GROUND or device_group(supply, nodes) == "amplifier"


# ============================================================================
# Metered copy, deck and configuration
# ============================================================================

def renamed(lines, names):
    # The listed subcircuits take the metered name, in their headers and instances.
    pattern = "|".join(re.escape(name) for name in names)
    return [re.sub(rf"(?i)(^\.subckt\s+|^x.*\s)({pattern})(?=\s*$|\s)", rf"\g<1>\g<2>{METERED}", line)
            for line in lines]


def slice_netlist(project, folder, extracted):
    # One slice is metered device by device under its own name, and the other
    # seven keep the netlist that signoff supplies, because meters in all eight
    # left the metered read bench over two hours in its operating point and
    # transient. The schematic slice is metered inside its amplifier and write
    # driver, the extracted one device by device, since its netlist is flat
    # with the schematic's names.
    if extracted:
        run = subprocess.run(["signoff", "extract", CONFIG, SLICE], cwd=project, capture_output=True, text=True)
        source = project / "build/extracted" / f"{SLICE}.spice"
        if run.returncode or not source.exists():
            sys.exit(f"energy: signoff extract failed\n{run.stdout}{run.stderr}")
        lines, meters = metered(lines_of(source), [], devices=["vdd", GROUND], wanted=slice_meter)
        target = folder / f"{SLICE}{METERED}.spice"
        write(target, renamed(lines, [SLICE]), source)
        return [("", *meter) for meter in meters], target
    source = project / "cells" / f"{SLICE}.spice"
    children = [source.parent / line.split()[1] for line in lines_of(source) if line.split()[:1] == [".include"]]
    names = [SLICE] + [ports(lines_of(child))[0] for child in children]
    text, devices = [], []
    for line in lines_of(source):
        words = line.split()
        if words[:1] == [".include"]:
            child = source.parent / words[1]
            lines, meters = metered(lines_of(child), [], devices=["vdd", GROUND], wanted=slice_meter)
            copy = folder / f"{child.stem}{METERED}.spice"
            write(copy, renamed(lines, names), child)
            line = f".include {copy}"
            prefix = next((instance(other)[0] for other in lines_of(source) if other[:1].lower() == "x"
                           and instance(other)[2] == ports(lines_of(child))[0]), "")
            devices += [(prefix, *meter) for meter in meters]
        text.append(line)
    target = folder / f"{SLICE}{METERED}.spice"
    write(target, renamed(text, names), source)
    return devices, target


def timing_netlist(project, folder, config):
    source = project / "cells" / f"{TIMING}.spice"
    lines, meters = metered(lines_of(source), [], devices=["vdd"])
    target = folder / source.name
    write(target, lines, source)
    config["cell"].append({"name": TIMING, "schematic": str(target.relative_to(project))})
    return meters


def build(project, extracted):
    folder = project / BUILD / ("extracted" if extracted else "schematic")
    folder.mkdir(parents=True, exist_ok=True)
    config = tomllib.loads((project / CONFIG).read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == BENCH)
    deck_path = project / bench["deck"]
    deck = deck_path.read_text()
    included = [deck_path.parent / name for name in re.findall(r"(?m)^\.include\s+(\S+)", deck)]
    harness_path = next(path for path in included if ".include" in path.read_text())
    harness = lines_of(harness_path)

    # macro, a meter for each block and supply, written once the far slice is renamed
    macro_include = next(line for line in harness if line.startswith(".include"))
    macro_path = harness_path.parent / macro_include.split()[1]
    macro_cell, _ = ports(lines_of(macro_path))
    macro_line = next(line for line in harness if line[:1].lower() == "x" and instance(line)[2] == macro_cell)
    macro = instance(macro_line)[0]
    macro_lines, blocks = metered(lines_of(macro_path), SUPPLIES, macro_path.parent)

    # synthesised logic, a meter for each kit cell
    logic = next(cell for cell in config["cell"] if cell["name"] in [block[1] for block in blocks])
    logic_path = project / logic["schematic"]
    logic_block, _, _, logic_nodes = next(block for block in blocks if block[1] == logic["name"])
    logic_vdd = ports(lines_of(logic_path), logic["name"])[1][logic_nodes.index(SUPPLIES[0])]
    logic_lines, cells = metered(lines_of(logic_path), [logic_vdd])
    logic["schematic"] = str((folder / logic_path.name).relative_to(project))
    write(folder / logic_path.name, logic_lines, logic_path)

    # chain, a meter for each device, and the far slice, a meter for each device under its own name
    chain = timing_netlist(project, folder, config)
    timing = next(block[0] for block in blocks if block[1] == TIMING)
    slices = [block[0] for block in blocks if block[1] == SLICE and block[2] == "vdd"]
    devices, slice_copy = slice_netlist(project, folder, extracted)
    far = slices[-1]
    macro_lines = [f"{line.rsplit(None, 1)[0]} {SLICE}{METERED}" if line[:1].lower() == "x" and instance(line)[0] == far
                   else line for line in macro_lines]
    first = next(index for index, line in enumerate(macro_lines) if line.startswith(".include"))
    macro_lines.insert(first, f".include {slice_copy}")
    write(folder / macro_path.name, macro_lines, macro_path)

    # harness, pointed at the metered macro
    text = [f".include {folder / macro_path.name}" if line is macro_include else line for line in harness]
    write(folder / harness_path.name, text, harness_path)

    # deck, the bench's own windows for every meter
    # Every probe is a plain current. ngspice makes a behavioural source of each par() in a measure,
    # and 66 of them on the meters left the operating point in gmin stepping for over half an hour.
    windows = re.findall(r"(?im)^\.meas tran charge_vdd_(\w+) integ i\(vdd\) from=(\S+) to=(\S+)", deck)
    probes = [(f"block_{supply}_{name}", f"i(v.{macro}.v{supply}_{name})") for name, _, supply, _ in blocks]
    probes += [(f"cell_{name}", f"i(v.{macro}.{logic_block}.v{logic_vdd}_{name})") for name, _, _, _ in cells]
    for prefix, name, _, supply, _ in devices:
        path = ".".join(part for part in (macro, far, prefix) if part)
        probes.append((f"device_{supply}_{far}_{prefix}_{name}", f"i(v.{path}.v{supply}_{name})"))
    probes += [(f"chain_{name}", f"i(v.{macro}.{timing}.vvdd_{name})") for name, _, _, _ in chain]
    measures = ["* meters, added by tools/energy.py"] + [f".meas tran volts_{supply} param='{supply}'" for supply in SUPPLIES]
    measures += [f".meas tran q_{name}_{read} integ {probe} from={start} to={end}"
                 for read, start, end in windows for name, probe in probes]
    # Only the energy measures stay, and the run ends with the last window, which halves its length.
    deck = "\n".join(line for line in deck.split("\n")
                     if not line.lower().startswith(".meas") or re.match(r"(?i)\.meas tran (charge|energy)_", line))
    # KLU stopped the metered deck on a too small time step, so it runs on the default solver.
    deck = re.sub(r"(?m)^\.options klu\s*$", "* KLU left out: with it the metered deck stopped on a too small time step", deck)
    stop = max(float(end.rstrip("n")) for _, _, end in windows)
    deck = re.sub(r"(?m)^\.tran\s+(\S+)\s+\S+", lambda match: f".tran {match[1]} {stop:g}n", deck)
    deck = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(deck_path.parent / match[1]).resolve()}", deck)
    deck = deck.replace(f".include {harness_path.resolve()}", f".include {folder / harness_path.name}")
    deck = re.sub(r"(?m)^\.end\s*$", "\n".join(measures) + "\n\n.end", deck)
    write(folder / deck_path.name, deck.split("\n"), deck_path)

    # configuration, the read bench alone on the metered netlists
    # signoff supplies fessa_ctrl, the slice and the chain from the configuration and drops a deck's own
    # copies, so the metered netlists enter through a copy of the configuration that names them.
    config = {key: value for key, value in config.items() if key not in ("spec", "fault", "goal")}
    config["bench"] = [dict(bench, deck=str((folder / deck_path.name).relative_to(project)), minutes=120)]
    (folder / "fessa.toml").write_text(toml(config))
    return {"blocks": blocks, "cells": cells, "logic": logic_block, "reads": [read for read, _, _ in windows],
            "devices": devices, "slices": slices, "far": far, "chain": chain, "timing": timing}


def toml(config):
    rule = "# " + "-" * 76
    text = [rule, "# fessa.toml  read bench on metered netlists, made by tools/energy.py", rule, ""]
    tables = {key: value for key, value in config.items() if isinstance(value, (dict, list)) and key != "include"}
    text += [f"{key} = {json.dumps(value)}" for key, value in config.items() if key not in tables]
    for key, value in tables.items():
        for table in value if isinstance(value, list) else [value]:
            text += ["", f"[[{key}]]" if isinstance(value, list) else f"[{key}]"]
            text += [f"{name} = {json.dumps(item)}" for name, item in table.items()]
    return "\n".join(text) + "\n"


# ============================================================================
# Grouping
# ============================================================================

def logic_groups(cells):
    # Latches by kind, the column drivers and every cell that feeds only them,
    # the enable drivers, and the rest as wl_en and the gates.
    outputs = {name: nodes[-1] for name, _, _, nodes in cells}
    readers = {}
    for name, _, _, nodes in cells:
        for net in nodes[:-1]:
            readers.setdefault(net, set()).add(name)
    group = {}
    for name, cell, _, nodes in cells:
        if re.search(r"__dl", cell):
            group[name] = "latches"
        elif outputs[name] in ("col", "col_n"):
            group[name] = "column"
        elif outputs[name] in ("amp_en", "sa_en"):
            group[name] = "enables"
    changed = True
    while changed:
        changed = False
        for name in outputs:
            users = readers.get(outputs[name], set())
            if name not in group and users and all(group.get(user) == "column" for user in users):
                group[name] = "column"
                changed = True
    return {name: group.get(name, "gates") for name in outputs}


def device_group(supply, nodes):
    net = re.sub(r"^xsa[_.]", "", charged(nodes, supply))
    if supply == GROUND:
        return "amplifier" if AMPLIFIER_NET.match(net) else None
    if net == "q":
        return "outputs"
    return "enables" if ENABLE_NET.match(net) else "slice"


def chain_group(nodes):
    net = charged(nodes, "vdd")
    if net in CLOCK_NETS:
        return "clock"
    return "wordline" if DUMMY_NET.search(net) else "chain"


# ============================================================================
# Run and report
# ============================================================================

def simulate(project, out, extracted):
    config = f"{BUILD}/{'extracted' if extracted else 'schematic'}/fessa.toml"
    command = ["signoff", "sim", config, BENCH, "--corner", CORNER, "--out", out] + ([] if extracted else ["--schematic"])
    run = subprocess.run(command, cwd=project, capture_output=True, text=True)
    log = project / out / "spec" / BENCH / CORNER / "run.log"
    if not log.exists() or not re.search(r"(?m)^energy_pj\s*=", log := log.read_text()):
        sys.exit(f"energy: the metered read bench gave no energy_pj\n{run.stdout}{run.stderr}")
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log)}


def report(values, meters, table):
    reads = meters["reads"]

    def energy(name, supply="vdd", sign=1):
        return [sign * 1e12 * values[f"volts_{supply}"] * values[f"q_{name}_{read}"] for read in reads]

    def total(rows):
        return [sum(column) for column in zip(*rows)] if rows else [0.0] * len(reads)

    def minus(left, right):
        return [a - b for a, b in zip(left, right)]

    def row(label, figures, budget=None):
        tail = f"{budget:>9.2f}" if budget is not None else ""
        print(f"  {label:<56}" + "".join(f"{round(figure, 3) + 0:>9.3f}" for figure in figures) + tail)

    blocks = {(name, supply): energy(f"block_{supply}_{name}", supply) for name, _, supply, _ in meters["blocks"]}
    kinds = {(name, supply): cell for name, cell, supply, _ in meters["blocks"]}

    def block_total(cell, supply):
        return total([blocks[key] for key in blocks if kinds[key] == cell and key[1] == supply])

    groups = {key: [0.0] * len(reads) for key, _, _ in GROUPS}

    def add(key, figures):
        groups[key] = [a + b for a, b in zip(groups[key], figures)]

    # rails and whole blocks
    add("bitlines", block_total(SLICE, "vpre"))
    add("wordline", block_total("fessa_rowdec", "vdd"))
    add("bias", block_total("fessa_bias", "vdd"))

    # control logic by kit cell
    logic = logic_groups(meters["cells"])
    cell_energy = {name: energy(f"cell_{name}") for name, _, _, _ in meters["cells"]}
    for name, figures in cell_energy.items():
        add(logic[name], figures)
    inside = total(list(cell_energy.values()))
    add("gates", minus(blocks[meters["logic"], "vdd"], inside))

    # chain by charged net
    chain = {}
    for name, _, _, nodes in meters["chain"]:
        chain.setdefault(chain_group(nodes), []).append(energy(f"chain_{name}"))
    for key, rows in chain.items():
        add(key, total(rows))
    add("chain", minus(block_total(TIMING, "vdd"), total([rows for group in chain.values() for rows in group])))

    # slices by charged net
    # Every slice reads the same word, so the far slice's devices, times the
    # number of slices, split the slices' measured vdd charge.
    count = len(meters["slices"])
    parts, nets = {"enables": [], "amplifier": [], "outputs": []}, {}
    for prefix, name, _, supply, nodes in meters["devices"]:
        figures = [count * figure for figure in
                   energy(f"device_{supply}_{meters['far']}_{prefix}_{name}", "vdd", -1 if supply == GROUND else 1)]
        kind = device_group(supply, nodes)
        if kind in parts:
            parts[kind].append(figures)
        if supply == "vdd":
            net = charged(nodes, supply) or "(supply to supply)"
            nets[net] = [a + b for a, b in zip(nets.get(net, [0.0] * len(reads)), figures)]
    # The amplifier's current to ground came from vdd through the slice, so
    # the rest of the slice's vdd charge is the restart, latch and driver.
    rest = block_total(SLICE, "vdd")
    for key, rows in parts.items():
        add(key, total(rows))
        rest = minus(rest, total(rows))
    add("restart", rest)

    # table
    print(f"Read energy at {CORNER} by group of nets, in pJ")
    print(f"  {'':<56}" + "".join(f"{read:>9}" for read in reads) + f"{'budget':>9}")
    for key, label, budget in GROUPS:
        row(label, groups[key], budget)
    whole = total(list(groups.values()))
    bench = [values[f"energy_{read}_pj"] for read in reads]
    row("sum of the groups", whole, sum(budget for _, _, budget in GROUPS))
    row("energy of each read in the read bench", bench)
    row("held by no meter", minus(bench, whole))

    print(f"\nSlice supply charge by charged net, {meters['far']} times {count}")
    for net in sorted(nets, key=lambda net: -max(nets[net])):
        if max(abs(figure) for figure in nets[net]) >= 0.001:
            row(net, nets[net])

    print("\nControl logic by kit cell and output net")
    cells = {(name, cell.replace(KIT, ""), nodes[-1]): cell_energy[name] for name, cell, _, nodes in meters["cells"]}
    for key in sorted(cells, key=lambda key: -cells[key][0]):
        row(" ".join(key) + f" ({logic[key[0]]})", cells[key])

    print("\nChain by charged net")
    for name, _, _, nodes in sorted(meters["chain"], key=lambda meter: -energy(f"chain_{meter[0]}")[0]):
        figures = energy(f"chain_{name}")
        if max(abs(figure) for figure in figures) >= 0.001:
            row(f"{name} {charged(nodes, 'vdd')} ({chain_group(nodes)})", figures)

    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "label", *[f"{read}_pj" for read in reads], "budget_pj"])
        for key, label, budget in GROUPS:
            writer.writerow([key, label, *[f"{figure:.4f}" for figure in groups[key]], f"{budget:.2f}"])
        writer.writerow(["bench", "energy of each read in the read bench", *[f"{figure:.4f}" for figure in bench], ""])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="read energy by group of nets")
    parser.add_argument("project", nargs="?", default=".")
    parser.add_argument("--schematic", action="store_true", help="the schematic slice in place of the extracted one")
    arguments = parser.parse_args()
    project = Path(arguments.project).resolve()
    out = "build/work/energy/" + ("schematic" if arguments.schematic else "extracted")
    meters = build(project, not arguments.schematic)
    values = simulate(project, out, not arguments.schematic)
    print(f"Run in {project / out}")
    report(values, meters, project / out / "groups.csv")
