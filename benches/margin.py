#!/usr/bin/env python3
# ----------------------------------------------------------------------
# margin.py -- saturation margin of every MOS at the low supply
# ----------------------------------------------------------------------
import dataclasses
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from model import blocks, netlist  # noqa: E402

LOW_SUPPLY = 1.62
TEMPS = (-40, 85)
VIN = 0.9
FOLLOWER_FLOOR_MV = 50

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
GM_CELLS = ("ddccta", "bias")

# The bank switches sit in triode by design, and the kit's logic cells are
# not the project's, so neither is walked.
SKIPPED_CELLS = ("cap_pair",)
KIT_CELLS = "sky130_fd_sc_hd__"

# A zero-current state of the bias draws almost nothing, and would read as
# wide margins, so an operating point under this supply current fails.
SUPPLY_FLOOR = 100e-6

# The bias start-up devices idle at a few nA once the loop runs, the pull-down
# of st deep in triode by design. A device under this current has no gm to
# keep, so it is listed and left out of the figure.
IDLE_CURRENT = 100e-9

DECK = """\
operating margin at the low supply
.include {header}
.include {netlist}
.include {root}/ip/biquad.sp
.include {root}/benches/dut.sp

* supplies, set to the low end in the control block
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vdd}

* input held at mid-rail
vsource source 0 dc {vin}
rsource source vin 50

* temperature, read back after each operating point
btemper temper 0 v = temper

.control
{reads}
echo "margin finished"
.endc
.end
"""


@dataclasses.dataclass
class Device:
    path: str   # instance path in the deck (xdut.xcore.x16)
    model: str
    block: str  # instance under the biquad (xcore)
    cell: str   # project cell of the block (ddccta)
    name: str   # schematic instance, or parallel units joined by "/"

    def vector(self, quantity):
        return f"@m.{self.path}.m{self.model}[{quantity}]"


# ----------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------
def subckt_names(text):
    return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def elements(text, name):
    """(instance, nets, model) of every X line of a .subckt."""
    try:
        table = netlist.instances(text, name)
    except netlist.NetlistError as error:
        raise measure.MeasureError(str(error)) from None
    return [(instance, nets[:-1], nets[-1]) for instance, (nets, _) in table.items()
            if instance.startswith("x") and nets]


def is_dummy(nets):
    return len(set(nets)) == 1


def mos_key(model, nets):
    drain, gate, source, bulk = nets
    return model, gate, frozenset((drain, source)), bulk


def map_devices(cell, netlist_text, schematic_text):
    """Netlist MOS instance -> schematic name of one cell, dummies left out.

    Extracted fingers are renumbered and may swap drain and source, so each
    is matched by model, gate, bulk and its pair of drain and source nets.
    """
    groups = {}
    for instance, nets, model in elements(schematic_text, cell):
        if model in MOS_MODELS:
            groups.setdefault(mos_key(model, nets), []).append(instance)
    names = {key: "/".join(members) for key, members in groups.items()}

    mapping, used = {}, set()
    for instance, nets, model in elements(netlist_text, cell):
        if "fet" in model and model not in MOS_MODELS:
            raise measure.MeasureError(f"{cell}: {instance} uses {model}, which the bench cannot read")
        if model not in MOS_MODELS:
            continue
        if len(nets) != 4:
            raise measure.MeasureError(f"{cell}: {instance} has {len(nets)} terminals")
        if is_dummy(nets):
            continue
        key = mos_key(model, nets)
        if key not in names:
            raise measure.MeasureError(f"{cell}: {instance} ({model}, gate {nets[1]}, "
                                       f"{nets[0]} and {nets[2]}) maps to no schematic instance")
        mapping[instance] = names[key]
        used.add(key)
    unplaced = sorted(names[key] for key in names if key not in used)
    if unplaced:
        raise measure.MeasureError(f"{cell}: no netlist device for {', '.join(unplaced)}")
    return mapping


def walk(top_text, netlist_text, schematics):
    """Every MOS under the biquad in the project's cells, with its schematic name.

    schematics maps a cell name to the text of its schematic.
    """
    cells = subckt_names(netlist_text)
    devices = []

    def descend(cell, prefix, block, block_cell, inner):
        if cell not in schematics:
            raise measure.MeasureError(f"no schematic of {cell}")
        mapping = map_devices(cell, netlist_text, schematics[cell])
        for instance, _, model in elements(netlist_text, cell):
            if model in MOS_MODELS:
                if instance in mapping:
                    devices.append(Device(f"{prefix}.{instance}", model, block, block_cell,
                                          inner + mapping[instance]))
            elif model in cells and not skipped(model):
                descend(model, f"{prefix}.{instance}", block, block_cell, f"{inner}{instance}.")

    for instance, _, model in elements(top_text, "biquad"):
        if model in cells and not skipped(model):
            descend(model, f"xdut.{instance}", instance, model, "")
        elif model in MOS_MODELS:
            raise measure.MeasureError(f"biquad: {instance} is a MOS at the top level")
    if not devices:
        raise measure.MeasureError("no MOS found under the biquad")
    return devices


def skipped(model):
    return model in SKIPPED_CELLS or model.startswith(KIT_CELLS)


def read_schematics(names):
    texts = {}
    for name in names:
        path = ROOT / "ip" / f"{name}.sp"
        if path.is_file():
            texts[name] = path.read_text()
    return texts


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def control_lines(devices):
    lines = []
    for temp in TEMPS:
        lines += [f"* {temp} C",
                  f"option temp={temp}",
                  f"alter vdd dc={LOW_SUPPLY}",
                  f"alter vccd dc={LOW_SUPPLY}",
                  "op",
                  "let temp_read = v(temper)",
                  "let supply_read = v(vdd)",
                  "let current_read = -i(vdd)",
                  f'echo "op {temp} $&temp_read $&supply_read $&current_read" >> margin_values.txt']
        for device in devices:
            reads = " ".join(f"$&{device.vector(quantity)}" for quantity in ("vds", "vdsat", "id"))
            lines.append(f'echo "mos {temp} {device.path} {reads}" >> margin_values.txt')
    return "\n".join(lines)


def write_deck(run, env, devices):
    text = DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
                       vdd=env["SIGNOFF_VDD"], vin=VIN, reads=control_lines(devices))
    (run / "margin.sp").write_text(text)


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------
def number(word, where):
    try:
        result = float(word)
    except ValueError:
        raise measure.MeasureError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(result):
        raise measure.MeasureError(f"{where}: '{word}' is not finite")
    return result


def read_values(path, devices, temps=TEMPS):
    """{(temp, path): (vds, vdsat, id)} and {temp: (temperature, supply, current)}.

    Every device must read three numbers at every temperature.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    values, points = {}, {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name}:{count}"
        if not words:
            continue
        if words[0] == "op" and len(words) == 5:
            points[number(words[1], where)] = tuple(number(word, where) for word in words[2:])
        elif words[0] == "mos" and len(words) == 6:
            values[(number(words[1], where), words[2])] = tuple(number(word, where) for word in words[3:])
        elif words[0] == "mos" and len(words) >= 3:
            raise measure.MeasureError(f"{where}: {words[2]} reads {len(words) - 3} of 3 values")
        else:
            raise measure.MeasureError(f"{where}: unreadable line '{line.strip()}'")
    for temp in temps:
        if temp not in points:
            raise measure.MeasureError(f"{path.name}: no operating point at {temp} C")
        for device in devices:
            if (temp, device.path) not in values:
                raise measure.MeasureError(f"{path.name}: {device.path} reads no value at {temp} C")
    return values, points


def check_points(points, temps=TEMPS):
    for temp in temps:
        temperature, supply, current = points[temp]
        # A failed op leaves the previous point in place, which shows here.
        if abs(temperature - temp) > 0.01:
            raise measure.MeasureError(f"operating point for {temp} C ran at {temperature:g} C")
        if abs(supply - LOW_SUPPLY) > 1e-6:
            raise measure.MeasureError(f"operating point at {temp} C ran at {supply:g} V")
        if current < SUPPLY_FLOOR:
            raise measure.MeasureError(f"supply current {current * 1e6:.1f} uA at {temp} C: the bias is off")


# ----------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------
def margin_mv(vds, vdsat):
    """|vds| - |vdsat| in mV; extracted devices may swap drain and source."""
    return (abs(vds) - abs(vdsat)) * 1e3


@dataclasses.dataclass
class Reading:
    margin: float  # mV
    vds: float     # V, as read
    vdsat: float   # V, as read
    finger: str


@dataclasses.dataclass
class Group:
    block: str
    name: str
    cell: str
    fingers: int = 0
    worst: dict = dataclasses.field(default_factory=dict)    # temp -> Reading of the worst finger
    current: dict = dataclasses.field(default_factory=dict)  # temp -> A, summed over fingers

    def idle(self, temp):
        return self.current[temp] < IDLE_CURRENT


def worst_finger(readings):
    if not readings:
        raise measure.MeasureError("no readings to compare")
    return min(readings, key=lambda reading: reading.margin)


def group_margins(devices, values, temps=TEMPS):
    """One Group per schematic device, its margin that of its worst finger."""
    groups, readings = {}, {}
    for device in devices:
        key = (device.block, device.name)
        group = groups.setdefault(key, Group(device.block, device.name, device.cell))
        group.fingers += 1
        for temp in temps:
            vds, vdsat, current = values[(temp, device.path)]
            readings.setdefault((key, temp), []).append(Reading(margin_mv(vds, vdsat), vds, vdsat, device.path))
            group.current[temp] = group.current.get(temp, 0.0) + abs(current)
    for (key, temp), found in readings.items():
        groups[key].worst[temp] = worst_finger(found)
    return list(groups.values())


def gm_margin(groups, temps=TEMPS, gm_cells=GM_CELLS):
    """Smallest margin of the conducting gm-path devices, and the idle ones left out."""
    judged, idle = [], []
    for group in groups:
        if group.cell not in gm_cells:
            continue
        for temp in temps:
            (idle if group.idle(temp) else judged).append((group, temp, group.worst[temp]))
    if not judged:
        raise measure.MeasureError("no conducting gm-path device")
    return min(judged, key=lambda entry: entry[2].margin), idle


def write_table(path, groups, temps=TEMPS):
    def order(group):
        return (group.cell not in GM_CELLS, all(group.idle(temp) for temp in temps),
                min(reading.margin for reading in group.worst.values()))

    head = f"{'block':<7} {'cell':<9} {'device':<36} {'fingers':>7}"
    for temp in temps:
        head += f" {f'margin {temp} C':>14} {'vds':>8} {'vdsat':>8} {'id uA':>9}"
    lines = ["# margin in mV as |vds| - |vdsat| of the worst finger, its vds and vdsat in mV as read,",
             f"# id summed over the fingers, under {IDLE_CURRENT * 1e6:g} uA idle and not judged", head]
    for group in sorted(groups, key=order):
        line = f"{group.block:<7} {group.cell:<9} {group.name:<36} {group.fingers:>7}"
        for temp in temps:
            reading = group.worst[temp]
            line += (f" {reading.margin:>14.1f} {reading.vds * 1e3:>8.1f} {reading.vdsat * 1e3:>8.1f}"
                     f" {group.current[temp] * 1e6:>9.3f}")
        lines.append(line)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(name):
            raise measure.MeasureError(f"{name} is not set")
    run = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    netlist_text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    top_text = (ROOT / "ip" / "biquad.sp").read_text()
    devices = walk(top_text, netlist_text, read_schematics(subckt_names(netlist_text)))

    write_deck(run, env, devices)
    (run / "margin_values.txt").unlink(missing_ok=True)
    try:
        blocks.run_deck(run, "margin", env=dict(os.environ, ROOT=str(ROOT)))
    except blocks.BlockError as error:
        raise measure.MeasureError(str(error)) from None
    values, points = read_values(run / "margin_values.txt", devices)
    check_points(points)

    groups = group_margins(devices, values)
    write_table(run / "margin.txt", groups)
    (group, temp, reading), idle = gm_margin(groups)

    for point in TEMPS:
        print(f"supply current at {point} C and {LOW_SUPPLY} V: {points[point][2] * 1e6:.1f} uA")
    print(f"smallest gm-path margin: {group.name} in {group.block} at {temp} C, "
          f"vds {reading.vds * 1e3:.1f} mV, vdsat {reading.vdsat * 1e3:.1f} mV")
    for other, point, low in idle:
        print(f"idle, not judged: {other.name} in {other.block} at {point} C, "
              f"{other.current[point] * 1e9:.1f} nA, margin {low.margin:.1f} mV")
    for other in sorted(groups, key=lambda entry: (entry.block, entry.name)):
        if other.cell in GM_CELLS:
            continue
        for point, low in other.worst.items():
            if low.margin < FOLLOWER_FLOOR_MV:
                print(f"{other.cell} device under {FOLLOWER_FLOOR_MV} mV: {other.name} in {other.block} "
                      f"at {point} C, margin {low.margin:.1f} mV, vds {low.vds * 1e3:.1f} mV, "
                      f"vdsat {low.vdsat * 1e3:.1f} mV")
    print(f"device table: {run / 'margin.txt'}")
    print(f"gm_margin_mv = {reading.margin:.1f}")


if __name__ == "__main__":
    measure.run_post(main, "margin")
