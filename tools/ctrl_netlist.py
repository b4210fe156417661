#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_netlist.py  transistor netlist of fessa_ctrl from Yosys JSON
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

TOP = "fessa_ctrl"

# Kit supply pins
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

TIE_CELL = "sky130_fd_sc_hd__conb_1"


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cells
# ============================================================================

def kit_spice_path():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")


def read_kit(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError(f"kit netlist {path} is not text")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    devices = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
            devices[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            devices[current].append(nodes[-1])

    if not pins:
        raise NetlistError(f"no .subckt lines in kit netlist {path}")
    return pins, devices


def count_mosfets(cell, devices, cache):
    if cell not in cache:
        total = 0
        for model in devices.get(cell, []):
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                total += 1
            elif model in devices:
                total += count_mosfets(model, devices, cache)
        cache[cell] = total
    return cache[cell]


# ============================================================================
# Yosys netlist
# ============================================================================

def read_module(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error.msg} at line {error.lineno}")
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not text")

    module = design.get("modules", {}).get(TOP) if isinstance(design, dict) else None
    if not module:
        raise NetlistError(f"{path} holds no module {TOP}")
    return module


def bit_name(base, index, width):
    base = re.sub(r"[^A-Za-z0-9_]", "_", base.lstrip("\\"))
    return base if width == 1 else f"{base}{index}"


def name_nets(module):
    names = {}
    port_order = []

    # Ports, flattened without brackets
    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        upto = info.get("upto", 0)
        indices = [offset + i for i in range(len(bits))]
        if upto:
            indices.reverse()
        named = []
        for bit, index in zip(bits, indices):
            name = bit_name(port, index, len(bits))
            if isinstance(bit, str):
                raise NetlistError(f"port bit {name} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            named.append(name)
        port_order.append((info["direction"], list(reversed(named))))

    # Inner nets, public names first
    netnames = sorted(module.get("netnames", {}).items(),
                      key=lambda item: (item[1].get("hide_name", 0), item[0]))
    used = set(names.values()) | {"vdd", "vss"}
    for net, info in netnames:
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        offset = info.get("offset", 0)
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = bit_name(net, offset + i, len(bits))
            if name in used:
                name = f"{name}_{bit}"
            names[bit] = name
            used.add(name)

    return names, port_order


def subckt_ports(port_order):
    inputs = [name for direction, bits in port_order if direction == "input" for name in bits]
    outputs = [name for direction, bits in port_order if direction != "input" for name in bits]
    return inputs + outputs + ["vdd", "vss"]


# ============================================================================
# SPICE output
# ============================================================================

def instance_name(cell, number):
    if cell.startswith("$") or cell.startswith("\\$"):
        return f"xcell{number}"
    return "x" + re.sub(r"[^A-Za-z0-9_]", "_", cell.lstrip("\\"))


def build_lines(module, kit_pins):
    names, port_order = name_nets(module)
    lines = []
    ties = {}
    cells = []

    def net_of(bit, cell, pin):
        if bit in ("0", "1"):
            ties[bit] = True
            return "tie_high" if bit == "1" else "tie_low"
        if isinstance(bit, str):
            raise NetlistError(f"pin {pin} of {cell} is undriven ({bit})")
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    for number, (cell, info) in enumerate(module.get("cells", {}).items()):
        kind = info["type"]
        if kind not in kit_pins:
            raise NetlistError(f"unknown cell {kind} ({cell})")
        connections = info.get("connections", {})
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if not bits or len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell} ({kind}) is unconnected")
            nodes.append(net_of(bits[0], cell, pin))
        for pin in connections:
            if pin not in kit_pins[kind]:
                raise NetlistError(f"pin {pin} of {cell} is not on {kind}")
        cells.append(kind)
        lines.append(f"{instance_name(cell, number)} {' '.join(nodes)} {kind}")

    # Constants
    if ties:
        if TIE_CELL not in kit_pins:
            raise NetlistError(f"tie cell {TIE_CELL} is missing from the kit")
        tie_nodes = {"HI": "tie_high", "LO": "tie_low"}
        nodes = [SUPPLIES.get(pin) or tie_nodes[pin] for pin in kit_pins[TIE_CELL]]
        lines.append(f"xtie {' '.join(nodes)} {TIE_CELL}")
        cells.append(TIE_CELL)

    return subckt_ports(port_order), lines, cells


def wrap(words, width=78):
    lines = []
    line = words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return lines


def write_spice(path, ports, lines):
    rule = "* " + "-" * 76
    text = [
        rule,
        f"* {os.path.basename(path)}  fessa_ctrl on sky130_fd_sc_hd cells",
        rule,
        "* Generated by tools/ctrl_netlist.py from rtl/fessa_ctrl.sv through",
        "* Yosys. Do not edit. The kit cells come from sky130_fd_sc_hd.spice.",
        "",
    ]
    text += wrap([".subckt", TOP] + ports)
    text += lines
    text.append(f".ends {TOP}")
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(text) + "\n")
    except OSError as error:
        raise NetlistError(f"cannot write {path}: {error.strerror}")


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Type out fessa_ctrl as a kit-cell SPICE netlist.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE netlist to write")
    parser.add_argument("--kit", default=kit_spice_path(), help="kit cell SPICE library")
    arguments = parser.parse_args()

    try:
        kit_pins, kit_devices = read_kit(arguments.kit)
        module = read_module(arguments.json)
        ports, lines, cells = build_lines(module, kit_pins)
        write_spice(arguments.spice, ports, lines)
    except NetlistError as error:
        print(f"ctrl_netlist: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError) as error:
        print(f"ctrl_netlist: malformed Yosys JSON ({error})", file=sys.stderr)
        return 1

    cache = {}
    mosfets = sum(count_mosfets(cell, kit_devices, cache) for cell in cells)
    print(f"ctrl_netlist: {arguments.spice}, {len(cells)} cells, {mosfets} MOSFETs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
