#!/usr/bin/env python3
# ----------------------------------------------------------------------
# offset_shares.py -- output offset of the biquad by mismatch source
# ----------------------------------------------------------------------
# usage: benches/blocks/offset_shares.py [--margins] [--check SEED ...] [--cells DIR] [--record FILE]
import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "offset_shares"
DECK = ROOT / "benches" / "blocks" / "offset_shares.sp"
SIGMA_DECK = ROOT / "benches" / "blocks" / "offset_sigma.sp"
CELLS = ["biquad", "ddccta", "follower_bp", "follower_lp", "follower_hp", "midrail", "bias"]
TOP = ("xdut", "biquad")
OUTPUTS = ["lp", "bp", "hp"]
COPIES = 200
SIGMA_SEED = 11
MARGIN_CORNERS = ["ss_cold", "ss_hot", "ff_hot_lowv"]

# A nominal offset above this means the filter has left its operating point,
# and sensitivities taken there say nothing about the design.
OFFSET_LIMIT = 0.02

# single-device check: name, model, w, l (um), gate and bulk nodes of offset_sigma.sp
COPY_MOS = [
    ("xpf1",  "sky130_fd_pr__pfet_01v8",     201.6, 2,  "pg", "vdd"),
    ("xpfo1", "sky130_fd_pr__pfet_01v8",     80,   2,   "pg", "vdd"),
    ("xmp",   "sky130_fd_pr__pfet_01v8",     8,    1,   "pg", "vdd"),
    ("xnta1", "sky130_fd_pr__nfet_01v8_lvt", 90,   2,   "nl", "0"),
    ("xma1",  "sky130_fd_pr__nfet_01v8_lvt", 80,   0.5, "nl", "0"),
    ("xnm1",  "sky130_fd_pr__nfet_01v8",     11.2, 1,   "ng", "0"),
    ("xnmo1", "sky130_fd_pr__nfet_01v8",     4,    2,   "ng", "0"),
]
# resistors: name, kit cell width, length (um)
COPY_RESISTORS = [("xrfo1", "1p41", 20.6), ("xro1", "0p69", 22.4), ("xrmo1", "0p35", 25.9)]

# nfet_01v8 scales its whole Vth term, mismatch included, by this geometry factor
NFET_FACTOR = {
    "sky130_fd_pr__nfet_01v8":
        lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
}

# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------
# first match wins; paths are below xdut
GROUPS = [
    ("OTA fold sources",           r"xcore\.xpfo[12]$",      "fold current / OTA Gm, into z"),
    ("OTA fold-source resistors",  r"xcore\.xrfo[12]$",      "fold current / OTA Gm, into z"),
    ("OTA mirror",                 r"xcore\.xnmo[12]$",      "mirror current / OTA Gm, into z"),
    ("OTA mirror resistors",       r"xcore\.xrmo[12]$",      "mirror current / OTA Gm, into z"),
    ("OTA pair",                   r"xcore\.xmo[12]$",       "OTA input offset, into z"),
    ("OTA degeneration",           r"xcore\.xro[12]$",       "half tail x dR, OTA input offset"),
    ("OTA cascodes",               r"xcore\.x[pn]co[12]$",   "output conductance"),
    ("OTA bias and tail",          r"xcore\.x(no[012]|po1|rpo|nto|pbo|rbo)$", "common to both sides"),
    ("DDCC pairs",                 r"xcore\.xm[ab][12]$",    "DDCC input offset, into o"),
    ("DDCC pair resistors",        r"xcore\.xr[ab]$",        "no current at balance"),
    ("DDCC tails",                 r"xcore\.xnt[ab][12]$",   "tail difference x pair degeneration"),
    ("DDCC fold sources",          r"xcore\.xpf[12]$",       "fold current / DDCC pair Gm, into o"),
    ("DDCC fold-source resistors", r"xcore\.xrpf[12]$",      "fold current / DDCC pair Gm, into o"),
    ("DDCC fold cascodes",         r"xcore\.x[pn]c[12]$",    "output conductance"),
    ("DDCC fold mirror",           r"xcore\.xnm[12]$",       "fold current / DDCC pair Gm, into o"),
    ("DDCC fold-mirror resistors", r"xcore\.xrnm[12]$",      "fold current / DDCC pair Gm, into o"),
    ("X and Z pfet sources",       r"xcore\.xmpz?$",         "Z copy current x R1, into x"),
    ("X and Z sinks",              r"xcore\.xmnz?$",         "Z copy current x R1, into x"),
    ("X and Z sink resistors",     r"xcore\.xrsnz?$",        "Z copy current x R1, into x"),
    ("X and Z cascodes",           r"xcore\.x[pn][xz]c$",    "output conductance"),
    ("class-AB subtractor",        r"xcore\.x(mpr|nr|nrm|pia|nd|rsd)$", "common to X and Z"),
    ("DDCC bias",                  r"xcore\.x([npr]b|rpb)\d$", "common to both sides"),
    ("X-loop zero resistor",       r"xcore\.xrz$",           "no DC current"),
    ("R1",                         r"xcore\.xr1$",           "no current at balance"),
    ("reference and hp resistors", r"(xmid\.xrref|xcore\.xrhp)$", "no DC current"),
    ("reference pass gate",        r"xmid\.xmpass_[np]$",    "off while running"),
    ("vcm follower",               r"xmid\.",                "vcm_buf offset, into x"),
    ("lp follower",                r"xflp\.",                "follower offset, into lp"),
    ("bp follower",                r"xfbp\.",                "follower offset, into bp"),
    ("hp follower",                r"xfhp\.",                "follower offset, into hp"),
    ("bias",                       r"xbias\.",               "common to both sides"),
]


class ProbeError(Exception):
    pass


def group_of(path):
    for name, pattern, _ in GROUPS:
        if re.search(pattern, path):
            return name
    raise ProbeError(f"{path} is in no group")


# ----------------------------------------------------------------------
# Probed netlists
# ----------------------------------------------------------------------
def split_line(line):
    """Instance name, nodes, model and the rest of an x line, or None."""
    body = re.sub(r"\{[^}]*\}", "{}", line.split("$", 1)[0])
    words = body.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        return None
    return words[0].lower(), plain[:-1], plain[-1].lower()


def kind_of(model):
    if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", model):
        return "mos"
    if model.startswith("sky130_fd_pr__res_"):
        return "resistor"
    return None


def probe_netlist(text, source):
    """Netlist with a 0 V source at each MOS gate and in series with each resistor.

    Returns the text and a list of (subcircuit, instance, kind, model).
    The gate source runs from the new gate node to the old one, so its value
    adds to Vgs; the series source sits between the resistor's first node
    and the resistor.
    """
    lines = text.splitlines()
    existing = {word for line in lines for word in line.split()}
    result = [
        "* ----------------------------------------------------------------------",
        f"* Generated by benches/blocks/offset_shares.py from {source}.",
        "* Do not edit or commit. Each source probes one device's mismatch.",
        "* ----------------------------------------------------------------------",
    ]
    probes = []
    subckt = None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            subckt = words[1].lower()
        elif head == ".ends":
            subckt = None
        parsed = split_line(line)
        kind = kind_of(parsed[2]) if parsed else None
        if kind is None:
            result.append(line)
            continue
        if subckt is None:
            raise ProbeError(f"{source}: {parsed[0]} is outside a subcircuit")
        name, nodes, model = parsed
        position = 2 if kind == "mos" else 1
        if len(nodes) != (4 if kind == "mos" else 3):
            raise ProbeError(f"{source}: {name} has {len(nodes)} nodes")
        node = f"{'gate' if kind == 'mos' else 'series'}_{name}"
        if node in existing:
            raise ProbeError(f"{source}: node {node} is already in the netlist")
        if any(name == probe[1] and subckt == probe[0] for probe in probes):
            raise ProbeError(f"{source}: {name} appears twice in {subckt}")
        words = line.split()
        original = words[position]
        words[position] = node
        result.append(" ".join(words))
        if kind == "mos":
            result.append(f"vgate_{name} {node} {original} 0")
        else:
            result.append(f"vseries_{name} {original} {node} 0")
        probes.append((subckt, name, kind, model))
    return "\n".join(result) + "\n", probes


def instances(text):
    """(subcircuit, instance, child subcircuit) for every x line."""
    found = []
    subckt = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            subckt = words[1].lower()
        elif head == ".ends":
            subckt = None
        parsed = split_line(line)
        if parsed and subckt:
            found.append((subckt, parsed[0], parsed[2]))
    return found


def device_paths(texts, probes):
    """Full path below the top instance of every probed device."""
    children = {}
    for text in texts:
        for parent, name, child in instances(text):
            children.setdefault(parent, []).append((name, child))
    paths = {TOP[1]: [""]}
    pending = [TOP[1]]
    while pending:
        parent = pending.pop()
        for name, child in children.get(parent, []):
            if child in children or child in {probe[0] for probe in probes}:
                paths.setdefault(child, [])
                for prefix in paths[parent]:
                    paths[child].append(prefix + name + ".")
                pending.append(child)
    result = []
    for subckt, name, kind, model in probes:
        if subckt not in paths:
            raise ProbeError(f"subcircuit {subckt} is not placed under {TOP[1]}")
        for prefix in paths[subckt]:
            result.append((prefix + name, kind, model))
    return result


def spice_names(path, kind, model):
    """Probe source and device names of a path, as ngspice reads them."""
    *parents, name = path.split(".")
    scope = ".".join([TOP[0], *parents])
    if kind == "mos":
        return f"v.{scope}.vgate_{name}", f"m.{TOP[0]}.{path}.m{model}"
    return f"v.{scope}.vseries_{name}", f"r.{TOP[0]}.{path}.x0"


def write_probes(cells):
    texts = {}
    probes = []
    BUILD.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        source = cells / f"{cell}.sp"
        if not source.is_file():
            raise ProbeError(f"{source}: no such file")
        texts[cell] = source.read_text()
        name = source.resolve()
        if name.is_relative_to(ROOT):
            name = name.relative_to(ROOT)
        text, found = probe_netlist(texts[cell], name)
        (BUILD / f"{cell}.sp").write_text(text)
        probes += found
    paths = device_paths(texts.values(), probes)
    write_control(paths, sweep=False)
    (BUILD / "nodeset.spice").write_text("* no nodesets yet\n")
    return paths


def write_control(paths, sweep):
    """Lists of probe sources and devices for the deck's loops."""
    lists = {"mos_sources": [], "mos_devices": [], "resistor_sources": [], "resistor_devices": []}
    for path, kind, model in paths:
        source, device = spice_names(path, kind, model)
        prefix = "mos" if kind == "mos" else "resistor"
        lists[f"{prefix}_sources"].append(source)
        lists[f"{prefix}_devices"].append(device)
    lines = [".control", f"set sweep = {int(sweep)}"]
    for key, values in lists.items():
        lines.append(f"set {key} = ( {' '.join(values)} )")
    lines.append(".endc")
    (BUILD / "probes.spice").write_text("\n".join(lines) + "\n")


def nodesets(text):
    """.nodeset lines from an ngspice `print all` listing of an operating point."""
    pairs = []
    for line in text.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if not match or "#" in match.group(1) or match.group(1).startswith("@"):
            continue
        try:
            pairs.append(f"v({match.group(1)})={float(match.group(2)):.9g}")
        except ValueError:
            raise ProbeError(f"unreadable node voltage '{line.strip()}'") from None
    if not pairs:
        raise ProbeError("no node voltages for the nodesets")
    return "".join(".nodeset " + " ".join(pairs[start:start + 6]) + "\n"
                   for start in range(0, len(pairs), 6))


# ----------------------------------------------------------------------
# Kit mismatch constants
# ----------------------------------------------------------------------
def kit_constants(text):
    """sw_mm_* constants of the kit's models_global.spice."""
    values = dict(re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE))
    wanted = ["sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
              "sw_mm_vth0_sky130_fd_pr__pfet_01v8", "sw_mm_sky130_fd_pr__res_high_po",
              "sw_mm_sky130_fd_pr__res_generic_po_head"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ProbeError(f"kit constants missing: {', '.join(missing)}")
    return {name: float(values[name]) for name in wanted}


def read_kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ProbeError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise ProbeError(f"{path}: no such file")
    return kit_constants(path.read_text())


def mos_sigma(kit, model, width, length):
    """Sigma of a device's Vth draw, width and length in um."""
    sigma = kit[f"sw_mm_vth0_{model}"] / math.sqrt(width * length)
    if model in NFET_FACTOR:
        sigma *= NFET_FACTOR[model](width, length)
    return sigma


def resistor_sigma(kit, body, head):
    """Sigma in Ohm of a res_high_po from its body and head (w, l, ohm in um)."""
    body_w, body_l, body_r = body
    head_w, head_r = head
    body_sigma = kit["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(body_w * body_l) * body_r
    head_sigma = kit["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(head_w) * head_r
    return math.hypot(body_sigma, head_sigma)


def write_copies():
    """Copies of single devices for offset_sigma.sp, and their lists."""
    # set takes a few hundred words at most, so each size gets a list of its own
    lines = []
    lists = {}
    for name, model, width, length, gate, bulk in COPY_MOS:
        area = f"ad={0.29 * width:g} as={0.29 * width:g} pd={2 * width + 0.58:g} ps={2 * width + 0.58:g}"
        devices = lists.setdefault(f"copy_mos_{len(lists)}", [])
        for index in range(COPIES):
            instance = f"xcopy_{name}_{index}"
            lines.append(f"{instance} nd {gate} {bulk} {bulk} {model} w={width} l={length} {area}")
            devices.append(f"m.{instance}.m{model}")
    for name, width, length in COPY_RESISTORS:
        devices = lists.setdefault(f"copy_resistors_{len(lists) - len(COPY_MOS)}", [])
        for index in range(COPIES):
            instance = f"xcopy_{name}_{index}"
            lines.append(f"{instance} rt 0 0 sky130_fd_pr__res_high_po_{width} l={length}")
            devices.append(f"r.{instance}.x0")
    lines.append(".control")
    for key, values in lists.items():
        lines.append(f"set {key} = ( {' '.join(values)} )")
    lines.append(".endc")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "copies.spice").write_text("\n".join(lines) + "\n")


def copy_spread(log_text):
    """Sampled sigma of each copied device: Vth draw and gate-referred current (V), or Ohm."""
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "copy":
            continue
        match = re.match(r"^[mr]\.xcopy_(\w+)_\d+\.", words[1])
        if not match:
            raise ProbeError(f"unreadable copy '{line.strip()}'")
        try:
            values.setdefault(match.group(1), []).append([float(word) for word in words[2:]])
        except ValueError:
            raise ProbeError(f"unreadable copy '{line.strip()}'") from None
    result = {}
    for name, *_ in COPY_MOS:
        rows = values.get(name, [])
        if len(rows) != COPIES or any(len(row) != 3 for row in rows):
            raise ProbeError(f"{len(rows)} copies of {name}, expected {COPIES}")
        mean = statistics.mean(row[1] for row in rows)
        referred = [(row[1] - mean) / row[2] for row in rows]
        result[name] = (statistics.stdev(row[0] for row in rows), statistics.stdev(referred))
    for name, *_ in COPY_RESISTORS:
        rows = values.get(name, [])
        if len(rows) != COPIES or any(len(row) != 6 or row[0] <= 0 for row in rows):
            raise ProbeError(f"{len(rows)} copies of {name}, expected {COPIES}")
        resistance = [1.0 / row[0] for row in rows]
        body = (rows[0][1] * 1e6, rows[0][2] * 1e6, statistics.mean(row[3] for row in rows))
        head = (rows[0][4] * 1e6, statistics.mean(row[5] for row in rows))
        result[name] = (statistics.stdev(resistance), body, head)
    return result


def run_copies():
    write_copies()
    command = [str(ROOT / "tools" / "blocksim"), str(SIGMA_DECK), "tt", str(SIGMA_SEED)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or failed(done.stdout + done.stderr):
        raise ProbeError("offset_sigma.sp failed")
    return copy_spread(done.stdout)


# ----------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------
def parse_log(text):
    """Offsets, sensitivities and device data echoed by offset_shares.sp."""
    result = {"offset": {}, "sens": {}, "mos": {}, "resistor": {}, "current": {}, "mc": None}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("offset", "sens", "mos", "resistor", "current", "mc"):
            continue
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise ProbeError(f"line {number}: unreadable '{line.strip()}'") from None
        if words[0] == "mc":
            result["mc"] = float(words[1])
            continue
        expected = {"offset": 1, "current": 1, "sens": 3, "mos": 5, "resistor": 5}[words[0]]
        if len(values) != expected or len(words) < 2:
            raise ProbeError(f"line {number}: expected {expected} values in '{line.strip()}'")
        result[words[0]][words[1]] = values if expected > 1 else values[0]
    if result["mc"] is None or set(result["offset"]) != set(OUTPUTS):
        raise ProbeError("no offsets in the log")
    return result


def failed(text):
    """An ngspice error or a refused command, which batch mode only prints."""
    return re.search(r"Error|too many args|no such vector|not available", text) is not None


def run_deck(seed=None, corner="tt"):
    """Log of one blocksim run of the deck, and the folder it ran in."""
    command = [str(ROOT / "tools" / "blocksim"), str(DECK), corner] + ([str(seed)] if seed else [])
    folder = ROOT / "build" / "blocksim" / DECK.stem / (corner + (f"_{seed}" if seed else ""))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ProbeError(f"blocksim failed: {done.stderr.strip()[-400:]}")
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if failed(done.stdout + done.stderr):
        raise ProbeError(f"ngspice reported an error in {folder}")
    return parse_log(done.stdout), folder


def run_filter(seed):
    """Offsets of benches/offset.sp, whole filter with the trimmed code."""
    command = [str(ROOT / "tools" / "topsim"), "offset", "tt", str(seed)]
    done = subprocess.run(command, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+_mv) = (\S+)$", done.stdout, re.MULTILINE))
    names = {"lp": "offset_mv", "bp": "bp_offset_mv", "hp": "hp_offset_mv"}
    if done.returncode != 0 or any(name not in figures for name in names.values()):
        raise ProbeError(f"offset bench at seed {seed} gave no offsets")
    return {output: float(figures[name]) * 1e-3 for output, name in names.items()}


# ----------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------
def device_table(paths, log, kit):
    """Per device: path, group, sensitivity per output (V per V or V per Ohm), sigma."""
    rows = []
    for path, kind, model in paths:
        source, device = spice_names(path, kind, model)
        if source not in log["sens"]:
            raise ProbeError(f"no sensitivity for {source}")
        gains = log["sens"][source]
        if kind == "mos":
            if device not in log["mos"]:
                raise ProbeError(f"no geometry for {device}")
            width, length, *_ = log["mos"][device]
            sigma = mos_sigma(kit, model, width * 1e6, length * 1e6)
            unit = "V"
        else:
            if device not in log["resistor"]:
                raise ProbeError(f"no geometry for {device}")
            if source not in log["current"]:
                raise ProbeError(f"no current for {source}")
            current = log["current"][source]
            body_w, body_l, body_r, head_w, head_r = log["resistor"][device]
            sigma = resistor_sigma(kit, (body_w * 1e6, body_l * 1e6, body_r), (head_w * 1e6, head_r))
            # a series drop of I dR stands for dR
            gains = [gain * current for gain in gains]
            unit = "Ohm"
        rows.append({"path": path, "kind": kind, "group": group_of(path), "gains": gains,
                     "sigma": sigma, "unit": unit})
    return rows


def group_table(rows):
    """Variance, device count and largest single sensitivity of each group, per output."""
    groups = {}
    for row in rows:
        entry = groups.setdefault(row["group"], {"count": 0, "variance": [0.0] * len(OUTPUTS),
                                                  "top": row})
        entry["count"] += 1
        for index, gain in enumerate(row["gains"]):
            entry["variance"][index] += (gain * row["sigma"]) ** 2
        if abs(row["gains"][0] * row["sigma"]) > abs(entry["top"]["gains"][0] * entry["top"]["sigma"]):
            entry["top"] = row
    return groups


def predicted_sigma(rows):
    return [math.sqrt(sum((row["gains"][index] * row["sigma"]) ** 2 for row in rows))
            for index in range(len(OUTPUTS))]


def predicted_offset(rows, draws, nominal):
    """Offset of each output from one sample's draws, by the linear sensitivities.

    A Vth draw dv acts as a gate source of -dv. A resistor draw is its change
    of resistance.
    """
    totals = [0.0] * len(OUTPUTS)
    for row in rows:
        if row["path"] not in draws:
            raise ProbeError(f"no draw for {row['path']}")
        change = draws[row["path"]] - nominal[row["path"]]
        if row["kind"] == "mos":
            change = -change
        for index, gain in enumerate(row["gains"]):
            totals[index] += gain * change
    return totals


def draws_of(paths, log):
    """Vth shift (V) of each MOS and resistance (Ohm) of each resistor in one run."""
    draws = {}
    for path, kind, model in paths:
        _, device = spice_names(path, kind, model)
        table = log["mos"] if kind == "mos" else log["resistor"]
        if device not in table:
            raise ProbeError(f"no draw for {device}")
        values = table[device]
        draws[path] = values[2] if kind == "mos" else values[2] + values[4]
    return draws


def check_nominal(offsets):
    for output, value in offsets.items():
        if abs(value) > OFFSET_LIMIT:
            raise ProbeError(f"{output} sits {value * 1e3:.1f} mV off without mismatch, "
                             "the operating point is lost")


def margins(paths, logs):
    """Smallest |Vds| - |Vdsat| of each MOS over the logs of several corners, and its corner."""
    result = {}
    for path, kind, model in paths:
        if kind != "mos":
            continue
        _, device = spice_names(path, kind, model)
        values = []
        for corner, log in logs.items():
            if device not in log["mos"]:
                raise ProbeError(f"no operating point for {device} at {corner}")
            *_, vds, vdsat = log["mos"][device]
            values.append((abs(vds) - abs(vdsat), corner))
        result[path] = min(values)
    return result


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def millivolts(row, index):
    """Sensitivity in mV per mV of Vth or mV per Ohm, and sigma in mV or Ohm."""
    if row["unit"] == "V":
        return row["gains"][index], row["sigma"] * 1e3, "mV"
    return row["gains"][index] * 1e3, row["sigma"], "Ohm"


def report(rows, log, copies, check, kit, headroom=None):
    lines = []
    sigma = predicted_sigma(rows)
    groups = group_table(rows)
    routes = {name: route for name, _, route in GROUPS}

    # offsets
    lines.append("1. Offsets")
    lines.append("")
    lines.append("Offsets at tt, vin and vcm at 0.9 V, without and with the kit's mismatch.")
    lines.append("")
    lines.append(f"{'':<34} {'lp':>8} {'bp':>8} {'hp':>8}")
    lines.append(f"{'no mismatch (mV)':<34} " + " ".join(
        f"{log['offset'][output] * 1e3:>+8.2f}" for output in OUTPUTS))
    lines.append(f"{'predicted sigma (mV)':<34} " + " ".join(f"{value * 1e3:>8.2f}" for value in sigma))

    # single devices
    lines.append("")
    lines.append("2. Kit sigma of single devices")
    lines.append("")
    lines.append(f"Sigma of the Vth draw from the kit's matching constants, against {COPIES} copies")
    lines.append(f"of each size in one sample (seed {SIGMA_SEED}), as the spread of the draw and of the")
    lines.append("drain current referred to the gate by gm. A resistor's sigma is that of its")
    lines.append("body and head together, against the spread of 1 V / I.")
    lines.append("")
    lines.append(f"{'size of':<8} {'device':<28} {'w x l (um)':>12} {'kit':>9} {'draws':>9} "
                 f"{'current':>9} {'error':>7}")
    for name, model, width, length, *_ in COPY_MOS:
        expected = mos_sigma(kit, model, width, length) * 1e3
        draw, referred = (value * 1e3 for value in copies[name])
        lines.append(f"{name:<8} {model[14:]:<28} {f'{width:g} x {length:g}':>12} {expected:>6.3f} mV "
                     f"{draw:>6.3f} mV {referred:>6.3f} mV {100 / math.sqrt(2 * (COPIES - 1)):>5.1f} %")
    for name, width, length in COPY_RESISTORS:
        spread_ohm, body, head = copies[name]
        expected = resistor_sigma(kit, body, head)
        lines.append(f"{name:<8} {'res_high_po_' + width:<28} {f'{body[0]:.2f} x {length:g}':>12} {expected:>5.1f} Ohm "
                     f"{'':>9} {spread_ohm:>5.1f} Ohm {100 / math.sqrt(2 * (COPIES - 1)):>5.1f} %")

    # groups
    lines.append("")
    lines.append("3. Shares by group")
    lines.append("")
    lines.append("Sensitivity and sigma are those of the group's largest device on lp (mV per mV")
    lines.append("of Vth, or mV per Ohm), and each output's column gives the group's sigma in mV")
    lines.append("and its share of that output's variance.")
    lines.append("")
    header = (f"{'group':<27} {'n':>3} {'device':<7} {'sens':>7} {'sigma':>11} "
              f"{'lp mV':>6} {'lp %':>5} {'bp mV':>6} {'bp %':>5} {'hp mV':>6} {'hp %':>5}  route")
    lines.append(header)
    lines.append("-" * (len(header) + 36))
    order = sorted(groups.items(), key=lambda item: (-item[1]["variance"][0], -sum(item[1]["variance"])))
    for name, entry in order:
        top = entry["top"]
        gain, deviation, unit = millivolts(top, 0)
        cells = " ".join(f"{math.sqrt(entry['variance'][index]) * 1e3:6.2f} "
                         f"{100 * entry['variance'][index] / sigma[index] ** 2:5.1f}"
                         for index in range(len(OUTPUTS)))
        lines.append(f"{name:<27} {entry['count']:>3} {top['path'].split('.')[-1]:<7} {gain:>+7.3f} "
                     f"{deviation:>7.3f} {unit:<3} {cells}  {routes[name]}")
    lines.append("-" * (len(header) + 36))
    lines.append(f"{'total':<27} {len(rows):>3} {'':<7} {'':>7} {'':>11} " + " ".join(
        f"{value * 1e3:6.2f} {100.0:5.1f}" for value in sigma))

    # devices
    lines.append("")
    lines.append("4. Devices")
    lines.append("")
    lines.append("Every device whose sigma moves an output by 0.05 mV or more, largest on lp first.")
    lines.append("")
    lines.append(f"{'device':<20} {'sens lp':>8} {'sens bp':>8} {'sens hp':>8} {'sigma':>11} "
                 f"{'lp mV':>6} {'bp mV':>6} {'hp mV':>6}")
    for row in sorted(rows, key=lambda row: (-abs(row["gains"][0] * row["sigma"]), row["path"])):
        parts = [abs(gain * row["sigma"]) * 1e3 for gain in row["gains"]]
        if max(parts) < 0.05:
            continue
        gains = [millivolts(row, index)[0] for index in range(len(OUTPUTS))]
        _, deviation, unit = millivolts(row, 0)
        lines.append(f"{row['path']:<20} " + " ".join(f"{gain:>+8.3f}" for gain in gains) +
                     f" {deviation:>7.3f} {unit:<3} " + " ".join(f"{part:>6.2f}" for part in parts))

    if check:
        lines.append("")
        lines.append("5. Check against Monte-Carlo")
        lines.append("")
        lines.append("Whole filter is benches/offset.sp through tools/topsim at tt with the trimmed")
        lines.append("code. Deck is this bench's own operating point at the same seed, and linear")
        lines.append("the sum of each device's sensitivity times its draw in that sample.")
        lines.append("")
        lines.append(f"{'seed':>4} " + " ".join(
            f"{output + ' whole':>9} {output + ' deck':>8} {output + ' linear':>10}" for output in OUTPUTS))
        for seed, (filtered, sampled, linear) in sorted(check.items()):
            lines.append(f"{seed:>4} " + " ".join(
                f"{filtered[output] * 1e3:>+9.2f} {sampled[output] * 1e3:>+8.2f} {linear[index] * 1e3:>+10.2f}"
                for index, output in enumerate(OUTPUTS)))
        lines.append("")
        lines.append(f"{'':<4} {'whole sigma':>12} {'std error':>10} {'predicted':>10} {'in errors':>10} "
                     f"{'mean':>7} {'linear miss rms':>16} {'worst':>6}")
        for index, output in enumerate(OUTPUTS):
            filtered = [entry[0][output] for entry in check.values()]
            misses = [entry[1][output] - entry[2][index] for entry in check.values()]
            value = statistics.stdev(filtered)
            error = sigma[index] / math.sqrt(2 * (len(filtered) - 1))
            rms = math.sqrt(statistics.mean(miss ** 2 for miss in misses))
            lines.append(f"{output:<4} {value * 1e3:>9.2f} mV {error * 1e3:>7.2f} mV {sigma[index] * 1e3:>7.2f} mV "
                         f"{(value - sigma[index]) / error:>+10.2f} {statistics.mean(filtered) * 1e3:>+7.2f} "
                         f"{rms * 1e3:>13.2f} mV {max(abs(miss) for miss in misses) * 1e3:>6.2f}")
    if headroom:
        lines.append("")
        lines.append(f"{6 if check else 5}. Headroom at 1.62 V")
        lines.append("")
        lines.append(f"Smallest Vds - Vdsat over {', '.join(MARGIN_CORNERS)} of every MOS that moves lp by")
        lines.append("0.3 mV or more.")
        lines.append("")
        lines.append(f"{'device':<20} {'lp mV':>6} {'margin':>9}  corner")
        for row in sorted(rows, key=lambda row: -abs(row["gains"][0] * row["sigma"])):
            part = abs(row["gains"][0] * row["sigma"]) * 1e3
            if row["kind"] != "mos" or part < 0.3:
                continue
            value, corner = headroom[row["path"]]
            lines.append(f"{row['path']:<20} {part:>6.2f} {value * 1e3:>6.0f} mV  {corner}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Output offset of the biquad by mismatch source.")
    parser.add_argument("--check", type=int, nargs="*", default=[], metavar="SEED",
                        help="compare with whole-filter Monte-Carlo samples of these seeds")
    parser.add_argument("--cells", type=Path, default=ROOT / "ip",
                        help="folder of the leaves and biquad.sp (default ip)")
    parser.add_argument("--record", type=Path, help="write the report to this file too")
    parser.add_argument("--margins", action="store_true",
                        help="add Vds - Vdsat of the larger sources at the 1.62 V corners")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    kit = read_kit()
    copies = run_copies()
    paths = write_probes(arguments.cells)
    _, folder = run_deck()
    (BUILD / "nodeset.spice").write_text(nodesets((folder / "nodes.txt").read_text()))
    write_control(paths, sweep=True)
    log, _ = run_deck()
    if log["mc"] != 0:
        raise ProbeError("the sensitivity run carries mismatch")
    check_nominal(log["offset"])
    rows = device_table(paths, log, kit)
    nominal = draws_of(paths, log)

    check = {}
    if arguments.check:
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            filtered = dict(zip(arguments.check, pool.map(run_filter, arguments.check)))
            decks = {seed: log for seed, (log, _) in zip(arguments.check, pool.map(run_deck, arguments.check))}
        for seed in arguments.check:
            if decks[seed]["mc"] != 1:
                raise ProbeError(f"seed {seed} ran without mismatch")
            linear = predicted_offset(rows, draws_of(paths, decks[seed]), nominal)
            sampled = {output: decks[seed]["offset"][output] for output in OUTPUTS}
            check[seed] = (filtered[seed], sampled, linear)

    headroom = None
    if arguments.margins:
        write_control(paths, sweep=False)
        (BUILD / "nodeset.spice").write_text("* no nodesets away from tt\n")
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            logs = dict(zip(MARGIN_CORNERS, pool.map(lambda corner: run_deck(corner=corner)[0],
                                                     MARGIN_CORNERS)))
        headroom = margins(paths, logs)

    text = report(rows, log, copies, check, kit, headroom)
    if arguments.record:
        command = "benches/blocks/offset_shares.py" + (" --margins" if arguments.margins else "") + (
            " --check " + " ".join(map(str, arguments.check)) if arguments.check else "")
        arguments.record.write_text(f"# written by {command} --record {arguments.record}, schematic\n\n" + text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except ProbeError as error:
        print(f"offset_shares: {error}", file=sys.stderr)
        sys.exit(1)
