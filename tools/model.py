#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  block runs, model parameters and model access check
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benches import Stimulus, edge  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Settings
# ============================================================================

READ_ONES_WORD  = 30
READ_ZEROS_WORD = 31
BITS            = 8

# Splits held on the data lines of the amplifier run, one slice each
RESOLVE_SPLITS_MV = [10, 20, 40, 80, 160, 320, 640, 960]

# Amplifier run, its own cycle
AMPLIFIER_START_NS  = 1.0
AMPLIFIER_CYCLE_NS  = 7.0
AMPLIFIER_SENSE_NS  = 4.0

# Column run
COLUMN_AMP_EN_NS    = 1.2
COLUMN_WORDLINE_NS  = 1.5
PROBE_CURRENT_UA    = 10.0
PROBE_START_NS      = 6.5
PROBE_WIDTH_NS      = 0.5
WRITE_WORDLINE_NS   = 9.0
WRITE_WIDTH_NS      = 2.0
SPLIT_LOW_MV        = 25.0
SPLIT_HIGH_MV       = 75.0
SPLIT_LAG_MV        = 50.0
RESTORE_START_NS    = 11.5
RESTORE_WINDOW_NS   = 5.0
RESTORE_HIGH_MV     = 100.0
RESTORE_LOW_MV      = 10.0

OFFSET_SEED = 1

KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_MATCHING = Path("sky130A/libs.tech/combined/continuous/models_global.spice")

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|no such (command|vector)|undefined parameter|"
    r"unable to open|too (few|many) parameters for subcircuit|is not a valid .* line, ignored|"
    r"analysis failed|aborted|measure .* failed",
    re.IGNORECASE)

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

BANNER = "* " + "-" * 76


class ModelError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    path = Path(value).resolve()
    if not path.is_file():
        raise ModelError(f"{name} names {path}, which is not a file")
    return path


def environment_number(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise ModelError(f"{name} is {value!r}, not a number")


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    folder = Path(value) if value else ROOT / "build" / "model"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


class Netlist:
    """The cells that signoff supplies, and the names inside the slice."""

    def __init__(self, path):
        self.path = path
        self.text = path.read_text()
        self.subcircuits = {}
        name = None
        for line in self.text.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                name = fields[1]
                self.subcircuits[name] = []
            elif fields[0].lower() == ".ends":
                name = None
            elif name and fields[0][0] in "Xx":
                self.subcircuits[name].append(fields)
        if "fessa_slice" not in self.subcircuits:
            raise ModelError(f"{path} holds no fessa_slice")

        # The extracted slice is flat, and its amplifier nets carry the prefix.
        self.extracted = "fessa_sa" not in self.subcircuits

    def inner(self, slice_path, net):
        return f"{slice_path}.xsa_{net}" if self.extracted else f"{slice_path}.xsa.{net}"

    def amplifier_devices(self):
        """Pair and mirror units as (path suffix, model, w, l, role)."""
        if self.extracted:
            lines, prefix, nets = self.subcircuits["fessa_slice"], "", {"mirror": "xsa_mirror"}
        else:
            lines, prefix, nets = self.subcircuits["fessa_sa"], "xsa.", {"mirror": "mirror"}
        devices = []
        for fields in lines:
            if len(fields) < 6:
                continue
            name, drain, gate, source, model = fields[0], fields[1], fields[2], fields[3], fields[5]
            sizes = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            w, l = float(sizes.get("w", 0)), float(sizes.get("l", 0))
            if model == "sky130_fd_pr__nfet_01v8" and gate in ("dl", "dlb") and source != drain:
                devices.append((prefix + name.lower(), model, w, l, f"pair_{gate}"))
            elif model == "sky130_fd_pr__pfet_01v8_lvt" and gate == nets["mirror"] and source != drain and l > 0.9:
                devices.append((prefix + name.lower(), model, w, l,
                                "mirror_diode" if gate in (drain, source) else "mirror_output"))
        return devices


def kit_cell(name, netlist):
    """A kit cell's subcircuit, unless the netlist holds it already."""
    if f".subckt {name} " in netlist.text:
        return ""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines, inside = [], False
    for line in (pdk / KIT_CELLS).read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line)
            if line.startswith(".ends"):
                return "\n".join(lines) + "\n"
    raise ModelError(f"the kit's cell library has no {name}")


def project_body(name):
    """A project netlist without its includes, whose cells signoff supplies."""
    lines = (ROOT / "cells" / name).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def wire_loads(name, pattern):
    lines = (ROOT / "cells" / name).read_text().splitlines()
    return [line for line in lines if re.match(pattern, line) and "wire estimate" in line]


def matching_constant_mv_um(device):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (pdk / KIT_MATCHING).read_text()
    found = re.search(rf"sw_mm_vth0_{device}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise ModelError(f"the kit's models_global has no matching constant for {device}")
    return 1e3 * float(found.group(1))


# ============================================================================
# Simulation
# ============================================================================

def simulate(folder, name, text, may_fail=()):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"ngspice cannot be started ({error.strerror})")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    expected = re.compile(r"\b(" + "|".join(may_fail) + r")\b") if may_fail else None
    errors = [line.strip() for line in log.splitlines()
              if NGSPICE_ERROR.search(line) and not (expected and "measure" in line.lower() and expected.search(line))]
    if errors:
        raise ModelError(f"{name} run: ngspice reported errors (see {name}.log): {errors[0]}")
    if result.returncode != 0:
        raise ModelError(f"{name} run: ngspice exited with code {result.returncode} (see {name}.log)")
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def require(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{run} run printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]) or figures[name] <= -1:
            raise ModelError(f"{run} run: {name} was not found ({figures[name]})")


def deck_header(title, header, netlist, extra=""):
    return (f"fessa model bench, {title}\n{BANNER}\n* written by tools/model.py\n{BANNER}\n\n"
            f".include \"{header}\"\n.include \"{netlist.path}\"\n{extra}\n"
            ".options klu\n\n"
            "Vdd    vdd    0 {vdd}\n"
            "Vbench vbench 0 {vdd}\n"
            "Vpre   vpre   0 {vpre}\n\n")


class Measures:
    """Edge times in .control, each echoed, with a sentinel for a miss."""

    def __init__(self):
        self.lines = []
        self.names = []

    def when(self, name, node, level, direction, after_ns):
        self.names.append(name)
        self.lines += [f"let {name} = -1",
                       f"meas tran {name} when {node}={level:.6g} {direction}=1 td={after_ns:.6g}n"]

    def find(self, name, node, at_ns):
        self.names.append(name)
        self.lines += [f"let {name} = -1", f"meas tran {name} find {node} at={at_ns:g}n"]

    def text(self, stop_ns, step_ps=10, vectors=()):
        body = [".control", "set num_threads=1", f"tran {step_ps}p {stop_ns:g}n"] + list(vectors) + self.lines
        body += [f"echo {name} = $&{name}" for name in self.names]
        return "\n".join(body + ["quit", ".endc", "", ".end", ""])


def drivers(stimulus):
    lines = stimulus.sources()
    lines += ["Xclk_driver clk_in   0 0 vbench vbench clk   sky130_fd_sc_hd__clkbuf_4",
              "Xrst_driver rst_n_in 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
              "Xcs_driver  cs_in    0 0 vbench vbench cs    sky130_fd_sc_hd__buf_2",
              "Xwe_driver  we_in    0 0 vbench vbench we    sky130_fd_sc_hd__buf_2"]
    lines += [f"Xa{bit}_driver a{bit}_in 0 0 vbench vbench a{bit} sky130_fd_sc_hd__buf_2" for bit in range(5)]
    lines += [f"Xd{bit}_driver d{bit}_in 0 0 vbench vbench d{bit} sky130_fd_sc_hd__buf_2" for bit in range(BITS)]
    return "\n".join(lines) + "\n"


def output_loads():
    lines = []
    for bit in range(BITS):
        lines.append(f"Xq{bit}_load q{bit} 0 0 vbench vbench q{bit}_sink sky130_fd_sc_hd__buf_2")
        lines.append(f"Cq{bit} q{bit} 0 10f")
    return "\n".join(lines) + "\n"


# ============================================================================
# Control and rows
# ============================================================================
# The chain, the control logic and the row decoder with their real loads:
# eight slices on floating-free bitlines tied to vpre, and the 16 cells and
# the wire of the far row. One read of word 30 and one write of word 31.

def control_run(folder, header, netlist, vdd):
    stimulus = Stimulus(clock_stop_ns=1.0)
    stimulus.read(READ_ONES_WORD)
    stimulus.write(READ_ZEROS_WORD, 0x00)
    half = vdd / 2

    text = deck_header("control and rows", header, netlist, kit_cell("sky130_fd_sc_hd__clkbuf_4", netlist))
    text += drivers(stimulus)
    text += ("\nXctrl clk rst_n cs we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 wl_pulse split_tap amp_start sae_pulse "
             "amp_end row3 row2 row1 row0 col col_n wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 "
             "wl_en wd_en amp_en sa_en vdd 0 fessa_ctrl\n"
             "Xtiming clk wl_en vbias wl_pulse split_tap amp_start sae_pulse amp_end pre_n vdd 0 fessa_timing\n"
             "Xbias vbias vdd 0 fessa_bias\n"
             "Xrowdec row3 row2 row1 row0 wl_en " + " ".join(f"wl{r}" for r in range(16)) + " vdd 0 fessa_rowdec\n")
    text += "".join(f"Xcell{c} vpre vpre wl15 vdd 0 fessa_bitcell\n" for c in range(16))
    text += "\n".join(line.replace("vss", "0") for line in wire_loads("fessa_array.spice", r"^Cwl15 ")) + "\n"
    text += "".join(f"Xslice{bit} vpre vpre vpre vpre pre_n col col_n wdata{bit} wd_en amp_en sa_en rst_n vbias "
                    f"q{bit} vpre vdd 0 fessa_slice\n" for bit in range(BITS))
    text += "\n".join(line.replace("vss", "0") for line in wire_loads("fessa_macro.spice", r"^C")) + "\n"
    text += output_loads()

    read_ns, write_ns = edge(0) - 1, edge(1) - 1
    clk_fall_ns = edge(0) + 4
    m = Measures()
    m.when("t_clk", "v(clk)", half, "rise", read_ns)
    m.when("t_clk_fall", "v(clk)", half, "fall", read_ns)
    m.when("t_wl_pulse_rise", "v(wl_pulse)", half, "rise", read_ns)
    m.when("t_wl_pulse_fall", "v(wl_pulse)", half, "fall", read_ns)
    m.when("t_split_rise", "v(split_tap)", half, "rise", read_ns)
    m.when("t_split_fall", "v(split_tap)", half, "fall", clk_fall_ns)
    m.when("t_sae_rise", "v(sae_pulse)", half, "rise", read_ns)
    m.when("t_sae_fall", "v(sae_pulse)", half, "fall", read_ns)
    m.when("t_amp_start_rise", "v(amp_start)", half, "rise", read_ns)
    m.when("t_amp_end_rise", "v(amp_end)", half, "rise", read_ns)
    m.when("t_pre_n_rise", "v(pre_n)", half, "rise", read_ns)
    m.when("t_pre_n_fall", "v(pre_n)", half, "fall", clk_fall_ns)
    m.when("t_wl_en_rise", "v(wl_en)", half, "rise", read_ns)
    m.when("t_wl_en_fall", "v(wl_en)", half, "fall", read_ns)
    m.when("t_wordline_rise", "v(wl15)", half, "rise", read_ns)
    m.when("t_wordline_fall", "v(wl15)", half, "fall", read_ns)
    m.when("t_amp_en_rise", "v(amp_en)", half, "rise", read_ns)
    m.when("t_amp_en_fall", "v(amp_en)", half, "fall", read_ns)
    m.when("t_sa_en_rise", "v(sa_en)", half, "rise", read_ns)
    m.when("t_sa_en_fall", "v(sa_en)", half, "fall", read_ns)
    m.when("t_write_wl_pulse_rise", "v(wl_pulse)", half, "rise", write_ns)
    m.when("t_write_wl_pulse_fall", "v(wl_pulse)", half, "fall", write_ns)
    m.when("t_wd_en_rise", "v(wd_en)", half, "rise", write_ns)
    m.when("t_wd_en_fall", "v(wd_en)", half, "fall", write_ns)
    text += "\n" + m.text(stimulus.end_ns)

    t = simulate(folder, "control", text)
    require(t, m.names, "control")
    ns = lambda value: 1e9 * value  # noqa: E731
    return {
        "WL_PULSE_RISE_NS":  ns(t["t_wl_pulse_rise"] - t["t_clk"]),
        "WL_PULSE_FALL_NS":  ns(t["t_wl_pulse_fall"] - t["t_clk"]),
        "SPLIT_TAP_RISE_NS": ns(t["t_split_rise"] - t["t_clk"]),
        "SAE_PULSE_RISE_NS": ns(t["t_sae_rise"] - t["t_clk"]),
        "SAE_PULSE_FALL_NS": ns(t["t_sae_fall"] - t["t_clk"]),
        "AMP_START_RISE_NS": ns(t["t_amp_start_rise"] - t["t_clk"]),
        "AMP_END_RISE_NS":   ns(t["t_amp_end_rise"] - t["t_clk"]),
        "PRE_N_RISE_NS":     ns(t["t_pre_n_rise"] - t["t_clk"]),
        "CHAIN_RESET_NS":    ns(t["t_split_fall"] - t["t_clk_fall"]),
        "PRE_N_FALL_NS":     ns(t["t_pre_n_fall"] - t["t_clk_fall"]),
        "WL_EN_RISE_NS":     ns(t["t_wl_en_rise"] - t["t_wl_pulse_rise"]),
        "WL_EN_FALL_NS":     ns(t["t_wl_en_fall"] - t["t_split_rise"]),
        "WD_EN_RISE_NS":     ns(t["t_wd_en_rise"] - t["t_write_wl_pulse_rise"]),
        "WD_EN_FALL_NS":     ns(t["t_wd_en_fall"] - t["t_write_wl_pulse_fall"]),
        "AMP_EN_RISE_NS":    ns(t["t_amp_en_rise"] - t["t_amp_start_rise"]),
        "AMP_EN_FALL_NS":    ns(t["t_amp_en_fall"] - t["t_amp_end_rise"]),
        "SA_EN_RISE_NS":     ns(t["t_sa_en_rise"] - t["t_sae_rise"]),
        "SA_EN_FALL_NS":     ns(t["t_sa_en_fall"] - t["t_sae_fall"]),
        "WORDLINE_RISE_NS":  ns(t["t_wordline_rise"] - t["t_wl_en_rise"]),
        "WORDLINE_FALL_NS":  ns(t["t_wordline_fall"] - t["t_wl_en_fall"]),
    }


# ============================================================================
# Column
# ============================================================================
# The far slice's two columns of 16 cells with their wire, the row decoder
# and the far row. A read of a zero at the cell of column 0, a probe current
# into bl0 for its capacitance, a write of a one into the same cell, and the
# precharge of the written split.

def column_run(folder, header, netlist, vdd, vpre, control):
    half = vdd / 2
    open_ns = control["WORDLINE_FALL_NS"] + control["SPLIT_TAP_RISE_NS"] + control["WL_EN_FALL_NS"] \
        - control["WL_PULSE_RISE_NS"] - control["WL_EN_RISE_NS"] - control["WORDLINE_RISE_NS"]
    wl_en_stop_ns = COLUMN_WORDLINE_NS + max(open_ns, 0.2)
    write_stop_ns = WRITE_WORDLINE_NS + WRITE_WIDTH_NS

    text = deck_header("column", header, netlist, kit_cell("sky130_fd_sc_hd__buf_4", netlist))
    text += (
        f"Vpre_n_in  pre_n_in  0 PWL(0 0 1n 0 1.1n {{vdd}} 5n {{vdd}} 5.1n 0 6n 0 6.1n {{vdd}} "
        f"7.5n {{vdd}} 7.6n 0 8.5n 0 8.6n {{vdd}} {RESTORE_START_NS:g}n {{vdd}} {RESTORE_START_NS + 0.1:g}n 0)\n"
        f"Vwdata_in  wdata_in  0 PWL(0 0 8n 0 8.1n {{vdd}})\n"
        f"Vwd_en_in  wd_en_in  0 PWL(0 0 8.7n 0 8.8n {{vdd}} {write_stop_ns + 0.2:g}n {{vdd}} {write_stop_ns + 0.3:g}n 0)\n"
        f"Vamp_en_in amp_en_in 0 PWL(0 0 {COLUMN_AMP_EN_NS:g}n 0 {COLUMN_AMP_EN_NS + 0.1:g}n {{vdd}} "
        f"4.5n {{vdd}} 4.6n 0)\n"
        f"Vwl_en_in  wl_en_in  0 PWL(0 0 {COLUMN_WORDLINE_NS:g}n 0 {COLUMN_WORDLINE_NS + 0.1:g}n {{vdd}} "
        f"{wl_en_stop_ns:g}n {{vdd}} {wl_en_stop_ns + 0.1:g}n 0 "
        f"{WRITE_WORDLINE_NS:g}n 0 {WRITE_WORDLINE_NS + 0.1:g}n {{vdd}} {write_stop_ns:g}n {{vdd}} "
        f"{write_stop_ns + 0.1:g}n 0)\n"
        "Xpre_n_driver  pre_n_in  0 0 vbench vbench pre_n  sky130_fd_sc_hd__buf_4\n"
        "Xwdata_driver  wdata_in  0 0 vbench vbench wdata  sky130_fd_sc_hd__buf_2\n"
        "Xwd_en_driver  wd_en_in  0 0 vbench vbench wd_en  sky130_fd_sc_hd__buf_4\n"
        "Xamp_en_driver amp_en_in 0 0 vbench vbench amp_en sky130_fd_sc_hd__buf_4\n"
        "Xwl_en_driver  wl_en_in  0 0 vbench vbench wl_en  sky130_fd_sc_hd__buf_4\n"
        "Vcol    col    0 0\n"
        "Vcol_n  col_n  0 {vdd}\n"
        "Vsa_en  sa_en  0 0\n"
        "Vrst_n  rst_n  0 {vdd}\n"
        "Vrow    row    0 {vdd}\n"
        f"Iprobe bl0 0 PULSE(0 {PROBE_CURRENT_UA:g}u {PROBE_START_NS:g}n 10p 10p {PROBE_WIDTH_NS:g}n 100n)\n\n"
        "Xbias vbias vdd 0 fessa_bias\n"
        "Xrowdec row row row row wl_en " + " ".join(f"wl{r}" for r in range(16)) + " vdd 0 fessa_rowdec\n"
        "Xslice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd 0 fessa_slice\n"
        "Xq_load q 0 0 vbench vbench q_sink sky130_fd_sc_hd__buf_2\n"
        "Cq q 0 10f\n")
    for r in range(16):
        text += f"Xcell{r}_0 bl0 blb0 wl{r} vdd 0 fessa_bitcell\n"
        text += f"Xcell{r}_1 bl1 blb1 wl{r} vdd 0 fessa_bitcell\n"
    text += "".join(f"Xrow_cell{c} vpre vpre wl15 vdd 0 fessa_bitcell\n" for c in range(14))
    wires = wire_loads("fessa_array.spice", r"^C(bl|blb)[01] |^Cwl")
    text += "\n".join(line.replace("vss", "0") for line in wires) + "\n"

    # read cell of column 0 holds a zero, the rest of both columns a one
    for r in range(16):
        for c in range(2):
            stored = 0 if (r == 15 and c == 0) else 1
            text += (f".ic v(xcell{r}_{c}.q)={'{vdd}' if stored else 0} "
                     f"v(xcell{r}_{c}.qb)={0 if stored else '{vdd}'}\n")
    text += ".ic v(bl0)={vpre} v(blb0)={vpre} v(bl1)={vpre} v(blb1)={vpre}\n"
    vectors = ["let bitline_split = v(blb0) - v(bl0)",
               "let data_line_split = v(xslice.dlb) - v(xslice.dl)",
               "let cell_split = v(xcell15_0.q) - v(xcell15_0.qb)"]
    m = Measures()
    m.when("t_wordline", "v(wl15)", half, "rise", COLUMN_WORDLINE_NS - 0.1)
    m.when("t_split_low", "bitline_split", SPLIT_LOW_MV / 1e3, "rise", COLUMN_WORDLINE_NS - 0.1)
    m.when("t_split_high", "bitline_split", SPLIT_HIGH_MV / 1e3, "rise", COLUMN_WORDLINE_NS - 0.1)
    m.when("t_bitline_lag", "bitline_split", SPLIT_LAG_MV / 1e3, "rise", COLUMN_WORDLINE_NS - 0.1)
    m.when("t_data_line_lag", "data_line_split", SPLIT_LAG_MV / 1e3, "rise", COLUMN_WORDLINE_NS - 0.1)
    m.when("t_write_wordline", "v(wl15)", half, "rise", WRITE_WORDLINE_NS - 0.1)
    m.when("t_cell_flip", "cell_split", 0.0, "rise", WRITE_WORDLINE_NS - 0.1)
    m.when("t_restore_high", "bitline_split", -RESTORE_HIGH_MV / 1e3, "rise", RESTORE_START_NS - 0.1)
    m.when("t_restore_low", "bitline_split", -RESTORE_LOW_MV / 1e3, "rise", RESTORE_START_NS - 0.1)
    m.find("v_probe_before", "v(bl0)", PROBE_START_NS - 0.05)
    m.find("v_probe_after", "v(bl0)", PROBE_START_NS + PROBE_WIDTH_NS + 0.05)
    text += "\n" + m.text(RESTORE_START_NS + RESTORE_WINDOW_NS, 5, vectors)

    t = simulate(folder, "column", text)
    require(t, m.names, "column")
    slope_mv_per_ns = (SPLIT_HIGH_MV - SPLIT_LOW_MV) / (1e9 * (t["t_split_high"] - t["t_split_low"]))
    drop_v = t["v_probe_before"] - t["v_probe_after"]
    if drop_v <= 0:
        raise ModelError(f"column run: the probe current did not lower bl0 ({drop_v:.4f} V)")
    capacitance_ff = 1e15 * PROBE_CURRENT_UA * 1e-6 * PROBE_WIDTH_NS * 1e-9 / drop_v
    return {
        "BITLINE_CAPACITANCE_FF": capacitance_ff,
        "BITLINE_ONSET_NS": 1e9 * (t["t_split_low"] - t["t_wordline"]) - SPLIT_LOW_MV / slope_mv_per_ns,
        "MUX_LAG_NS": 1e9 * (t["t_data_line_lag"] - t["t_bitline_lag"]),
        "CELL_WRITE_NS": 1e9 * (t["t_cell_flip"] - t["t_write_wordline"]),
        "PRECHARGE_TAU_NS": 1e9 * (t["t_restore_low"] - t["t_restore_high"]) / math.log(RESTORE_HIGH_MV / RESTORE_LOW_MV),
    }, slope_mv_per_ns


# ============================================================================
# Amplifier
# ============================================================================
# Eight slices on one pair of enable drivers, each with its own split held
# on its column 0 from the wordline time, for a read of ones and then of
# zeros. amp_en and sa_en keep the chain's spacing.

def amplifier_run(folder, header, netlist, vdd, vpre, control):
    half = vdd / 2
    amp_en_ns = control["AMP_START_RISE_NS"] + control["AMP_EN_RISE_NS"]
    wordline_after_ns = control["WL_PULSE_RISE_NS"] + control["WL_EN_RISE_NS"] + control["WORDLINE_RISE_NS"] - amp_en_ns
    sense_after_ns = control["SAE_PULSE_RISE_NS"] + control["SA_EN_RISE_NS"] - amp_en_ns

    def pulse(start, stop):
        return f"{start:g}n 0 {start + 0.1:g}n {{vdd}} {stop:g}n {{vdd}} {stop + 0.1:g}n 0"

    cycles = [AMPLIFIER_START_NS, AMPLIFIER_START_NS + AMPLIFIER_CYCLE_NS]
    amp_points, sense_points = ["0 0"], ["0 0"]
    for start in cycles:
        sense = start + sense_after_ns
        amp_points.append(pulse(start, sense + AMPLIFIER_SENSE_NS + 0.2))
        sense_points.append(pulse(sense, sense + AMPLIFIER_SENSE_NS))
    stop_ns = cycles[-1] + AMPLIFIER_CYCLE_NS

    text = deck_header("amplifier", header, netlist, kit_cell("sky130_fd_sc_hd__buf_4", netlist))
    text += (f"Vamp_en_in amp_en_in 0 PWL({' '.join(amp_points)})\n"
             f"Vsa_en_in  sa_en_in  0 PWL({' '.join(sense_points)})\n"
             "Vrst_n_in  rst_n_in  0 PWL(0 0 0.5n 0 0.6n {vdd})\n"
             "Xamp_en_driver amp_en_in 0 0 vbench vbench amp_en sky130_fd_sc_hd__buf_4\n"
             "Xsa_en_driver  sa_en_in  0 0 vbench vbench sa_en  sky130_fd_sc_hd__buf_4\n"
             "Xrst_n_driver  rst_n_in  0 0 vbench vbench rst_n  sky130_fd_sc_hd__buf_2\n"
             "Vpre_n pre_n 0 {vdd}\n"
             "Vcol   col   0 0\n"
             "Vcol_n col_n 0 {vdd}\n"
             "Vwd_en wd_en 0 0\n"
             "Vwdata wdata 0 0\n"
             "Xbias vbias vdd 0 fessa_bias\n")
    text += "\n".join(line.replace("vss", "0") for line in wire_loads("fessa_macro.spice", r"^C(amp_en|sa_en|rst_n|vbias) ")) + "\n"
    for bit, split in enumerate(RESOLVE_SPLITS_MV):
        low = f"{{vpre-{split / 1e3:g}}}"
        ones_on, ones_off = cycles[0] + wordline_after_ns, cycles[0] + sense_after_ns + AMPLIFIER_SENSE_NS + 0.5
        zeros_on, zeros_off = cycles[1] + wordline_after_ns, cycles[1] + sense_after_ns + AMPLIFIER_SENSE_NS + 0.5
        text += (f"Vbl0_{bit}  bl0_{bit}  0 PWL(0 {{vpre}} {zeros_on:g}n {{vpre}} {zeros_on + 0.02:g}n {low} "
                 f"{zeros_off:g}n {low} {zeros_off + 0.02:g}n {{vpre}})\n"
                 f"Vblb0_{bit} blb0_{bit} 0 PWL(0 {{vpre}} {ones_on:g}n {{vpre}} {ones_on + 0.02:g}n {low} "
                 f"{ones_off:g}n {low} {ones_off + 0.02:g}n {{vpre}})\n"
                 f"Xslice{bit} bl0_{bit} blb0_{bit} vpre vpre pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias "
                 f"q{bit} vpre vdd 0 fessa_slice\n")
    text += output_loads()

    m = Measures()
    for cycle, (start, data) in enumerate(zip(cycles, ("one", "zero"))):
        direction_q, direction_node, level_q = ("rise", "fall", 0.9 * vdd) if data == "one" else ("fall", "rise", 0.1 * vdd)
        m.when(f"t_sense_{data}", "v(sa_en)", half, "rise", start)
        for bit in range(BITS):
            node = netlist.inner(f"xslice{bit}", "hold_n")
            m.when(f"t_latch_{data}_{bit}", f"v({node})", half, direction_node, start)
            m.when(f"t_q_{data}_{bit}", f"v(q{bit})", level_q, direction_q, start)
    text += "\n" + m.text(stop_ns, 5)

    # A small split may leave the latch node short of half supply within the
    # window. Its point then reads as the window, so the model fails there.
    largest = BITS - 1
    may_fail = [f"t_{kind}_{data}_{bit}" for kind in ("latch", "q") for data in ("one", "zero") for bit in range(largest)]
    t = simulate(folder, "amplifier", text, may_fail)
    require(t, [name for name in m.names if name not in may_fail], "amplifier")
    parameters, unresolved = {}, 0
    for data in ("one", "zero"):
        for bit, split in enumerate(RESOLVE_SPLITS_MV):
            parameters[f"RESOLVE_SPLIT_{bit}_MV"] = float(split)
            latch = t.get(f"t_latch_{data}_{bit}", -1)
            if latch <= 0:
                unresolved += 1
                parameters[f"RESOLVE_{data.upper()}_{bit}_NS"] = AMPLIFIER_SENSE_NS
            else:
                parameters[f"RESOLVE_{data.upper()}_{bit}_NS"] = 1e9 * (latch - t[f"t_sense_{data}"])
    parameters["OUTPUT_RISE_NS"] = 1e9 * (t[f"t_q_one_{largest}"] - t[f"t_latch_one_{largest}"])
    parameters["OUTPUT_FALL_NS"] = 1e9 * (t[f"t_q_zero_{largest}"] - t[f"t_latch_zero_{largest}"])
    return parameters, unresolved


# ============================================================================
# Operating point
# ============================================================================
# The amplifier at balance, enabled and open, for gm of the pair and the
# mirror, and one cell holding a zero on a bitline at vpre for its current.

def offset_sigma_mv(pair_constant, pair_area, gm12, mirror_constant, mirror_area, gm34):
    """Vos = dVt12 + dVt34 gm34 / gm12, each side's units taken together."""
    if min(pair_area, mirror_area, gm12) <= 0 or gm34 < 0:
        raise ModelError("the offset equation needs positive areas and gm")
    sigma_pair = math.sqrt(2) * pair_constant / math.sqrt(pair_area)
    sigma_mirror = math.sqrt(2) * mirror_constant / math.sqrt(mirror_area)
    return math.hypot(sigma_pair, sigma_mirror * gm34 / gm12)


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise ModelError(f"the transistor access of {transistor_ns} ns is not a time")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def operating_point_run(folder, header, netlist, vdd, vpre):
    devices = netlist.amplifier_devices()
    roles = {role for *_, role in devices}
    if not {"pair_dl", "pair_dlb", "mirror_diode", "mirror_output"} <= roles:
        raise ModelError(f"the slice's pair and mirror units were not all found ({sorted(roles)})")

    text = deck_header("operating point", header, netlist).replace(".options klu\n", "")
    text += ("Xslice vpre vpre vpre vpre pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd 0 fessa_slice\n"
             "Xbias vbias vdd 0 fessa_bias\n"
             "Vpre_n pre_n 0 {vdd}\nVcol col 0 0\nVcol_n col_n 0 {vdd}\nVwdata wdata 0 0\nVwd_en wd_en 0 0\n"
             "Vamp_en amp_en 0 {vdd}\nVsa_en sa_en 0 {vdd}\nVrst_n rst_n 0 {vdd}\n"
             "Xcell bl_cell blb_cell wl_cell vdd 0 fessa_bitcell\n"
             "Vbl_cell bl_cell 0 {vpre}\nVblb_cell blb_cell 0 {vpre}\nVwl_cell wl_cell 0 {vdd}\n"
             ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}\n"
             "\n.control\nset num_threads=1\nop\n")
    names = []
    for index, (path, model, *_rest) in enumerate(devices):
        names.append(f"gm_{index}")
        text += f"let gm_{index} = @m.xslice.{path}.m{model}[gm]\n"
    text += "let cell_current = abs(i(Vbl_cell))\nlet cell_q = v(xcell.q)\n"
    names += ["cell_current", "cell_q"]
    text += "".join(f"echo {name} = $&{name}\n" for name in names) + "quit\n.endc\n\n.end\n"

    t = simulate(folder, "operating_point", text)
    require(t, names, "operating point")
    if t["cell_q"] > vdd / 2:
        raise ModelError("operating point run: the cell did not settle holding a zero")

    gm = {role: [] for role in roles}
    area = {role: [] for role in roles}
    for index, (_path, _model, w, l, role) in enumerate(devices):
        gm[role].append(t[f"gm_{index}"])
        area[role].append(w * l)
    if len(gm["pair_dl"]) != len(gm["pair_dlb"]) or len(gm["mirror_diode"]) != len(gm["mirror_output"]):
        raise ModelError("the slice's pair or mirror sides hold unequal unit counts")

    pair_constant = matching_constant_mv_um("sky130_fd_pr__nfet_01v8")
    mirror_constant = matching_constant_mv_um("sky130_fd_pr__pfet_01v8_lvt")
    gm12 = sum(gm["pair_dl"])
    gm34 = sum(gm["mirror_diode"])
    sigma = offset_sigma_mv(pair_constant, sum(area["pair_dl"]), gm12, mirror_constant, sum(area["mirror_diode"]), gm34)
    return {
        "CELL_CURRENT_UA": 1e6 * t["cell_current"],
        "PAIR_GM_US": 1e6 * gm12,
        "MIRROR_GM_US": 1e6 * gm34,
        "PAIR_MATCHING_MV_UM": pair_constant,
        "MIRROR_MATCHING_MV_UM": mirror_constant,
        "PAIR_AREA_UM2": sum(area["pair_dl"]),
        "MIRROR_AREA_UM2": sum(area["mirror_diode"]),
        "OFFSET_SIGMA_MV": sigma,
    }


# ============================================================================
# Transistor read
# ============================================================================
# The whole macro with the bench harness: a read of ones from word 30 as the
# first access after reset, then a read of zeros from word 31.

def transistor_read(folder, header, netlist, vdd):
    stimulus = Stimulus(clock_stop_ns=1.0)
    stimulus.read(READ_ONES_WORD)
    stimulus.read(READ_ZEROS_WORD)

    harness = (ROOT / "benches" / "harness.inc").read_text().splitlines()
    harness = "\n".join(line for line in harness if not line.lower().startswith(".include"))
    array_init = (ROOT / "benches" / "array_init.inc").read_text()

    text = deck_header("transistor read", header, netlist, kit_cell("sky130_fd_sc_hd__clkbuf_4", netlist))
    text = text.replace("Vdd    vdd    0 {vdd}\nVbench vbench 0 {vdd}\nVpre   vpre   0 {vpre}\n", "")
    text += project_body("fessa_array.spice") + project_body("fessa_macro.spice") + harness + "\n"
    text += "\n".join(stimulus.sources()) + "\n" + array_init

    m = Measures()
    m.when("t_clk_ones", "v(clk)", vdd / 2, "rise", edge(0) - 1)
    m.when("t_clk_zeros", "v(clk)", vdd / 2, "rise", edge(1) - 1)
    for bit in range(BITS):
        m.when(f"t_q_ones_{bit}", f"v(q{bit})", 0.9 * vdd, "rise", edge(0) - 1)
        m.when(f"t_q_zeros_{bit}", f"v(q{bit})", 0.1 * vdd, "fall", edge(1) - 1)
    text += "\n" + m.text(stimulus.end_ns, 20)

    t = simulate(folder, "transistor_read", text)
    require(t, m.names, "transistor read")
    return {
        "ones": [1e9 * (t[f"t_q_ones_{bit}"] - t["t_clk_ones"]) for bit in range(BITS)],
        "zeros": [1e9 * (t[f"t_q_zeros_{bit}"] - t["t_clk_zeros"]) for bit in range(BITS)],
    }


# ============================================================================
# Model
# ============================================================================

PARAMETERS = [
    ("Supply", [("VPRE_V", "V", "bitline precharge rail")]),
    ("Delay chain, from the clk edge", [
        ("WL_PULSE_RISE_NS", "ns", "wl_pulse rises"),
        ("WL_PULSE_FALL_NS", "ns", "wl_pulse falls at the last tap"),
        ("SPLIT_TAP_RISE_NS", "ns", "split_tap rises"),
        ("SAE_PULSE_RISE_NS", "ns", "sae_pulse rises"),
        ("SAE_PULSE_FALL_NS", "ns", "sae_pulse falls"),
        ("AMP_START_RISE_NS", "ns", "amp_start rises"),
        ("AMP_END_RISE_NS", "ns", "amp_end rises"),
        ("PRE_N_RISE_NS", "ns", "precharge off"),
        ("CHAIN_RESET_NS", "ns", "taps fall after clk falls"),
        ("PRE_N_FALL_NS", "ns", "precharge on after clk falls"),
    ]),
    ("Control gates and drivers, into their loads", [
        ("WL_EN_RISE_NS", "ns", "wl_pulse to wl_en"),
        ("WL_EN_FALL_NS", "ns", "split_tap to wl_en low"),
        ("WD_EN_RISE_NS", "ns", "wl_pulse to wd_en"),
        ("WD_EN_FALL_NS", "ns", "wl_pulse low to wd_en low"),
        ("AMP_EN_RISE_NS", "ns", "amp_start to amp_en"),
        ("AMP_EN_FALL_NS", "ns", "amp_end to amp_en low"),
        ("SA_EN_RISE_NS", "ns", "sae_pulse to sa_en"),
        ("SA_EN_FALL_NS", "ns", "sae_pulse low to sa_en low"),
    ]),
    ("Row decoder and far wordline", [
        ("WORDLINE_RISE_NS", "ns", "wl_en to the far wordline"),
        ("WORDLINE_FALL_NS", "ns", "wl_en low to the far wordline low"),
    ]),
    ("Cell, bitline and mux", [
        ("CELL_CURRENT_UA", "uA", "read current at vpre"),
        ("BITLINE_CAPACITANCE_FF", "fF", "selected bitline with its data line"),
        ("BITLINE_ONSET_NS", "ns", "wordline at half supply to the split's start"),
        ("MUX_LAG_NS", "ns", "data line split behind the bitline's"),
        ("CELL_WRITE_NS", "ns", "wordline to cell flip"),
        ("PRECHARGE_TAU_NS", "ns", "decay of a written split under precharge"),
    ]),
    ("Amplifier offset equation", [
        ("PAIR_GM_US", "uS", "gm12, one side"),
        ("MIRROR_GM_US", "uS", "gm34, one side"),
        ("PAIR_MATCHING_MV_UM", "mV um", "kit matching constant, nfet_01v8"),
        ("MIRROR_MATCHING_MV_UM", "mV um", "kit matching constant, pfet_01v8_lvt"),
        ("PAIR_AREA_UM2", "um2", "one side"),
        ("MIRROR_AREA_UM2", "um2", "one side"),
        ("OFFSET_SIGMA_MV", "mV", "sigma of Vos"),
        ("OFFSET_SEED", "", "per-bit draw"),
    ]),
    ("Amplifier resolve, sa_en to the latch node at half supply",
     [(f"RESOLVE_SPLIT_{k}_MV", "mV", "split held on the data lines") for k in range(BITS)]
     + [(f"RESOLVE_ONE_{k}_NS", "ns", "read of a one") for k in range(BITS)]
     + [(f"RESOLVE_ZERO_{k}_NS", "ns", "read of a zero") for k in range(BITS)]),
    ("Output driver into a buf_2 and 10 fF, latch node to 90 %", [
        ("OUTPUT_RISE_NS", "ns", "q rises"),
        ("OUTPUT_FALL_NS", "ns", "q falls"),
    ]),
]


def parameter_text(values, corner):
    rule = "// " + "-" * 76
    lines = [rule, "// fessa_model_parameters.svh  model parameters from block runs", rule,
             f"// Generated by tools/model.py from its block runs at the {corner} corner.",
             "// Run `make model-parameters` after changing a block.", ""]
    for title, entries in PARAMETERS:
        lines += ["// " + "=" * 76, f"// {title}", "// " + "=" * 76, ""]
        for name, unit, about in entries:
            value = values[name]
            if name == "OFFSET_SEED":
                lines.append(f"localparam integer {name:<24} = {int(value)};")
            else:
                lines.append(f"localparam real    {name:<24} = {value:.6f};  // {unit:<6} {about}")
        lines.append("")
    return "\n".join(lines)


def run_model(folder):
    for name in ("fessa_model.sv", "fessa_access_bench.sv"):
        if not (ROOT / "model" / name).is_file():
            raise ModelError(f"model/{name} is missing")
    sources = [str(ROOT / "model" / "fessa_access_bench.sv"), str(ROOT / "model" / "fessa_model.sv"),
               str(ROOT / "rtl" / "fessa_ctrl.sv")]
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", "access.vvp", "-s", "fessa_access_bench"] + sources,
                               cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise ModelError(f"iverilog cannot be started ({error.strerror})")
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed (see iverilog.log): {(build.stdout + build.stderr).strip()[:300]}")
    run = subprocess.run(["vvp", "-n", "access.vvp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp exited with code {run.returncode} (see vvp.log)")
    figures = {}
    for line in run.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    needed = [f"access_{data}_{bit}_ns" for data in ("ones", "zeros") for bit in range(BITS)] + ["sense_ns"]
    if "sense_split_mv" not in figures:
        raise ModelError("the model printed no sense_split_mv (see vvp.log)")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing[:4])} (see vvp.log)")
    unchanged = [name for name in needed if figures[name] <= 0]
    if unchanged:
        raise ModelError(f"the model's {', '.join(unchanged[:4])} never changed (see vvp.log)")
    return figures


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        header = environment_file("SIGNOFF_HEADER")
        netlist = Netlist(environment_file("SIGNOFF_NETLIST"))
        vdd = environment_number("SIGNOFF_VDD")
        vpre = environment_number("SIGNOFF_VPRE")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        folder = run_folder()

        with ThreadPoolExecutor(max_workers=3) as pool:
            control_job = pool.submit(control_run, folder, header, netlist, vdd)
            point_job = pool.submit(operating_point_run, folder, header, netlist, vdd, vpre)
            read_job = pool.submit(transistor_read, folder, header, netlist, vdd)
            control = control_job.result()
            column_job = pool.submit(column_run, folder, header, netlist, vdd, vpre, control)
            amplifier_job = pool.submit(amplifier_run, folder, header, netlist, vdd, vpre, control)
            point = point_job.result()
            column, slope_mv_per_ns = column_job.result()
            amplifier, unresolved = amplifier_job.result()
            transistor = read_job.result()

        values = {"VPRE_V": vpre, "OFFSET_SEED": OFFSET_SEED} | control | column | amplifier | point
        (folder / "fessa_model_parameters.svh").write_text(parameter_text(values, corner))
        model = run_model(folder)
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"bitline_slope_mv_per_ns = {slope_mv_per_ns:.6g}")
    print(f"resolve_points_unresolved = {unresolved}")
    print(f"model_bitline_slope_mv_per_ns = {1e3 * values['CELL_CURRENT_UA'] / values['BITLINE_CAPACITANCE_FF']:.6g}")
    print(f"model_sense_split_mv = {model['sense_split_mv']:.4g}")

    transistor_ns = max(transistor["ones"] + transistor["zeros"])
    model_ns = max(model[f"access_{data}_{bit}_ns"] for data in ("ones", "zeros") for bit in range(BITS))
    for data in ("ones", "zeros"):
        print(f"transistor_access_{data}_ns = {max(transistor[data]):.4f}")
        print(f"model_access_{data}_ns = {max(model[f'access_{data}_{bit}_ns'] for bit in range(BITS)):.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"model_sense_ns = {model['sense_ns']:.4f}")
    print(f"model_offset_sigma_mv = {values['OFFSET_SIGMA_MV']:.4f}")
    try:
        error_pct = access_error_pct(model_ns, transistor_ns)
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print(f"access_error_pct = {error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
