#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# energy.py  per-block read energy of the fessa macro
# ----------------------------------------------------------------------------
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
OUT      = "build/work/energy/sim"
SUPPLIES = ("vdd", "vpre")
GROUND   = "vss"
KIT      = "sky130_fd_sc_hd__"

# budget lines of the architecture, by block and supply
LINES = [
    ("bitlines from vpre",                                 "fessa_slice",  "vpre"),
    ("amplifiers, output latches, drivers and q loads",    "fessa_slice",  "vdd"),
    ("control latches, col and row lines, clock, enables", "fessa_ctrl",   "vdd"),
    ("delay chain and pre_n driver",                       "fessa_timing", "vdd"),
    ("predecode, decode, wordline",                        "fessa_rowdec", "vdd"),
    ("bias",                                               "fessa_bias",   "vdd"),
]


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


def write(path, lines, source):
    note = f"* Metered copy of {source.name}, made by tools/energy.py. Not for sign-off."
    path.write_text("\n".join([*lines[:1], note, *lines[1:]] if lines[0][:1] not in "*." else [note, *lines]) + "\n")


def metered(lines, supplies, folder=None):
    # The copies live in build/energy, so their includes are made absolute.
    text, meters, inside = [], [], False
    for line in lines:
        words = line.split()
        if folder and words[:1] == [".include"]:
            line = f".include {(folder / words[1]).resolve()}"
        inside = (inside or line.lower().startswith(".subckt")) and not line.lower().startswith(".ends")
        if inside and line[:1].lower() == "x":
            name, nodes, cell = instance(line)
            for supply in [net for net in supplies if net in nodes]:
                line = re.sub(rf"(?<=\s){supply}(?=\s)", f"{supply}_{name}", line)
                text.append(f"V{supply}_{name} {supply} {supply}_{name} 0")
                meters.append((name, cell, supply, nodes))
        text.append(line)
    return text, meters


# ============================================================================
# Metered copy, deck and configuration
# ============================================================================

def build(project):
    folder = project / BUILD
    folder.mkdir(parents=True, exist_ok=True)
    config = tomllib.loads((project / CONFIG).read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == BENCH)
    deck_path = project / bench["deck"]
    deck = deck_path.read_text()
    included = [deck_path.parent / name for name in re.findall(r"(?m)^\.include\s+(\S+)", deck)]
    harness_path = next(path for path in included if ".include" in path.read_text())
    harness = lines_of(harness_path)

    # macro, a meter for each block and supply
    macro_include = next(line for line in harness if line.startswith(".include"))
    macro_path = harness_path.parent / macro_include.split()[1]
    macro_cell, macro_ports = ports(lines_of(macro_path))
    macro_line = next(line for line in harness if line[:1].lower() == "x" and instance(line)[2] == macro_cell)
    macro, pins, _ = instance(macro_line)
    macro_lines, blocks = metered(lines_of(macro_path), SUPPLIES, macro_path.parent)
    write(folder / macro_path.name, macro_lines, macro_path)

    # synthesised logic, a meter for each kit cell
    logic = next(cell for cell in config["cell"] if cell["name"] in [block[1] for block in blocks])
    logic_path = project / logic["schematic"]
    logic_block, _, _, logic_nodes = next(block for block in blocks if block[1] == logic["name"])
    logic_vdd = ports(lines_of(logic_path), logic["name"])[1][logic_nodes.index(SUPPLIES[0])]
    logic_lines, cells = metered(lines_of(logic_path), [logic_vdd])
    logic["schematic"] = str((folder / logic_path.name).relative_to(project))
    write(folder / logic_path.name, logic_lines, logic_path)

    # harness, a meter for each macro pin
    driven = {instance(line)[1][-1] for line in harness if line[:1].lower() == "x" and line is not macro_line}
    signals = [pin for port, pin in zip(macro_ports, pins) if port not in (*SUPPLIES, GROUND)]
    text = []
    for line in harness:
        if line is macro_include:
            line = f".include {folder / macro_path.name}"
        elif line is macro_line:
            for pin in signals:
                line = re.sub(rf"(?<=\s){pin}(?=\s)", f"{pin}_pin", line)
                text.append(f"Vpin_{pin} {pin} {pin}_pin 0")
        text.append(line)
    write(folder / harness_path.name, text, harness_path)

    # deck, the bench's own windows for every meter
    # A vpre meter's net charge hides what flows back into vpre, so its negative part is kept apart.
    # Driven pins count the charge into the macro, which vbench pays, and the q pins the charge out.
    windows = re.findall(r"(?im)^\.meas tran charge_vdd_(\w+) integ i\(vdd\) from=(\S+) to=(\S+)", deck)
    probes = [(f"block_{supply}_{name}", f"i(v.{macro}.v{supply}_{name})") for name, _, supply, _ in blocks]
    probes += [(f"returned_{name}", f"par('min(i(v.{macro}.vvpre_{name}),0)')")
               for name, _, supply, _ in blocks if supply == "vpre"]
    probes += [(f"cell_{name}", f"i(v.{macro}.{logic_block}.v{logic_vdd}_{name})") for name, _, _, _ in cells]
    probes += [(f"pin_{pin}", f"par('{'max' if pin in driven else 'min'}(i(vpin_{pin}),0)')") for pin in signals]
    measures = ["* meters, added by tools/energy.py"] + [f".meas tran volts_{supply} param='{supply}'" for supply in SUPPLIES]
    measures += [f".meas tran q_{name}_{read} integ {probe} from={start} to={end}"
                 for read, start, end in windows for name, probe in probes]
    deck = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(deck_path.parent / match[1]).resolve()}", deck)
    deck = deck.replace(f".include {harness_path.resolve()}", f".include {folder / harness_path.name}")
    deck = re.sub(r"(?m)^\.end\s*$", "\n".join(measures) + "\n\n.end", deck)
    write(folder / deck_path.name, deck.split("\n"), deck_path)

    # configuration, the read bench alone on the metered netlists
    # signoff supplies fessa_ctrl from the configuration and drops a deck's own copy, so the metered
    # logic enters through a copy of the configuration that names it.
    config = {key: value for key, value in config.items() if key not in ("spec", "fault", "goal")}
    config["bench"] = [dict(bench, deck=str((folder / deck_path.name).relative_to(project)))]
    (folder / "fessa.toml").write_text(toml(config))
    return {"blocks": blocks, "cells": cells, "logic": logic_block, "driven": driven, "signals": signals,
            "reads": [read for read, _, _ in windows]}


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
# Run and report
# ============================================================================

def simulate(project):
    command = ["signoff", "sim", f"{BUILD}/fessa.toml", BENCH, "--corner", CORNER, "--out", OUT]
    run = subprocess.run(command, cwd=project, capture_output=True, text=True)
    log = project / OUT / "spec" / BENCH / CORNER / "run.log"
    if not log.exists() or not re.search(r"(?m)^energy_pj\s*=", log := log.read_text()):
        sys.exit(f"energy: the metered read bench gave no energy_pj\n{run.stdout}{run.stderr}")
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log)}


def report(values, meters):
    reads = meters["reads"]

    def energy(name, supply="vdd", sign=1):
        return [sign * 1e12 * values[f"volts_{supply}"] * values[f"q_{name}_{read}"] for read in reads]

    def total(rows):
        return [sum(column) for column in zip(*rows)] if rows else [0.0] * len(reads)

    def row(label, figures):
        print(f"  {label:<54}" + "".join(f"{round(figure, 3) + 0:>9.3f}" for figure in figures))

    print(f"Read energy at {CORNER} in pJ")
    print(f"  {'':<54}" + "".join(f"{read:>9}" for read in reads))

    # budget lines
    print("\nBudget lines")
    blocks = {(name, supply): energy(f"block_{supply}_{name}", supply) for name, _, supply, _ in meters["blocks"]}
    kinds = {(name, supply): cell for name, cell, supply, _ in meters["blocks"]}
    for label, cell, supply in LINES:
        row(label, total([blocks[key] for key in blocks if kinds[key] == cell and key[1] == supply]))
    for key in blocks:
        if (kinds[key], key[1]) not in [(cell, supply) for _, cell, supply in LINES]:
            row(f"{kinds[key]} from {key[1]}, no budget line", blocks[key])
    whole = total(list(blocks.values()))
    # The read bench gives each read its own figure and energy_pj as the larger.
    bench = [values.get("energy_zeros_pj", values["energy_pj"]), values["energy_ones_pj"]]
    row("sum of the block meters", whole)
    row("energy of each read in the read bench", bench)
    row("held by no meter", [part - meter for part, meter in zip(bench, whole)])

    # between the rails
    print("\nBetween vdd and vpre")
    slices = [name for name, supply in blocks if supply == "vpre"]
    returned = total([energy(f"returned_{name}", "vpre", -1) for name in slices])
    row("returned into vpre by the slices", returned)
    net = total([blocks[name, "vpre"] for name in slices])
    row("drawn from vpre by the slices", [part + back for part, back in zip(net, returned)])

    # synthesised logic
    print("\nControl logic by kit cell and output net")
    cells = {(name, cell.replace(KIT, ""), nodes[-1]): energy(f"cell_{name}") for name, cell, _, nodes in meters["cells"]}
    for key in sorted(cells, key=lambda key: -cells[key][0]):
        row(" ".join(key), cells[key])
    inside = total(list(cells.values()))
    row("outside the kit cells", [block - part for block, part in zip(blocks[meters["logic"], "vdd"], inside)])

    # macro pins
    print("\nMacro pins, from vbench into the inputs and from the macro into the q loads")
    groups = {}
    for pin in meters["signals"]:
        groups.setdefault(re.sub(r"\d+$", "", pin), []).append(pin)
    for group, pins in groups.items():
        inward = pins[0] in meters["driven"]
        direction = "into" if inward else "out of"
        label = f"{group}, {len(pins)} pin{'s' * (len(pins) > 1)}, {direction} the macro"
        row(label, total([energy(f"pin_{pin}", sign=1 if inward else -1) for pin in pins]))
    row("all inputs, paid by the bench", total([energy(f"pin_{pin}") for pin in meters["signals"] if pin in meters["driven"]]))


if __name__ == "__main__":
    project = Path(sys.argv[1] if len(sys.argv) > 1 else ".").resolve()
    meters = build(project)
    values = simulate(project)
    print(f"Run in {project / OUT}")
    report(values, meters)
