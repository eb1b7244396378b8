#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cap_bank.py -- sizes the MIM trim bank, writes cap_bank.sp
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------
# targets
# ----------------------------------------------------------------------
C_TARGET = 6.70e-12          # node C at f0 of the typical part, from its trimmed code
C_OUTSIDE = 0.75e-12         # ddccta output, follower input, lead MIMs and wiring
RES_HIGH = 1.14
RES_LOW = 0.85
MARGIN = 1.05
LOW_END = 0.74               # C(0) / C_TARGET at typical
HIGH_END = 1.40              # C(127) / C_TARGET at typical
STEP_MAX = 0.008
BITS = 7

# ----------------------------------------------------------------------
# estimated wire loads
# ----------------------------------------------------------------------
# Bottom plate: met3 area and fringe to substrate around each unit, from the
# Magic extraction rules (12.37 aF/um^2, 40.99 aF/um, capm enclosed by 0.14 um).
MET3_AREA = 12.37e-18
MET3_FRINGE = 40.99e-18
CAPM_ENCLOSURE = 0.14
TOP_WIRE = 20e-15            # met4 strap over the array

# ----------------------------------------------------------------------
# switches
# ----------------------------------------------------------------------
SWITCH_UNIT_W = 0.5          # bit 0, scaled by 2^k
SWITCH_L = 0.15
DIFF_EXT = 0.29
# Off-state drain load per um of width at zero bias: overlap plus junction
# area, sidewall and gate-edge terms of nfet_01v8 at tt.
SWITCH_OFF_PER_UM = 0.95e-15

# ----------------------------------------------------------------------
# layout grid
# ----------------------------------------------------------------------
FIXED_PLATES = 4
GRID = 0.01
UNIT_RANGE = (2.0, 6.0)
FIXED_RANGE = (8.0, 30.0)

CORNERS = {
    "typical": ("parameters_cap_nom.spice", "res_typical__cap_typical__lin.spice"),
    "high":    ("parameters_cap_high.spice", "res_high__cap_high__lin.spice"),
    "low":     ("parameters_cap_low.spice", "res_low__cap_low__lin.spice"),
}

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "cap_bank.sp"


# ----------------------------------------------------------------------
# kit parameters
# ----------------------------------------------------------------------
def parse_param(text, name):
    """Value of a kit '.param name = {a+corner_factor*b}' with corner_factor = 1."""
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    pattern = (r"^\.param\s+" + re.escape(name) + r"\s*=\s*\{\s*" + number
               + r"\s*\+\s*corner_factor\s*\*\s*" + number + r"\s*\}")
    match = re.search(pattern, text, re.MULTILINE)
    if match is None:
        raise ValueError(f"{name} missing or unreadable")
    return float(match.group(1)) + float(match.group(2))


def parse_linear_area(text):
    match = re.search(r"camimc\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", text)
    if match is None:
        raise ValueError("camimc missing or unreadable")
    return float(match.group(1))


def read_corner(parameters_text, rescap_text):
    """(ca in F/um^2, dw in um) for one cap corner, cross-checked with the rescap file."""
    ca = parse_param(parameters_text, "sw_cap_mim_ca")
    dw = parse_param(parameters_text, "sw_cap_mim_dw") * 1e6
    if not 1.0e-15 < ca < 3.0e-15:
        raise ValueError(f"sw_cap_mim_ca = {ca} F/um^2 is out of range")
    if not 0.0 <= dw < 0.5:
        raise ValueError(f"sw_cap_mim_dw = {dw} um is out of range")

    # the linear model's area term must agree, which catches a mixed-up file
    camimc = parse_linear_area(rescap_text)
    if abs(camimc / ca - 1.0) > 0.01:
        raise ValueError(f"camimc {camimc} disagrees with sw_cap_mim_ca {ca}")
    return ca, dw


def read_kit(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    kit = {}
    for corner, (parameters, rescap) in CORNERS.items():
        kit[corner] = read_corner((combined / "continuous" / parameters).read_text(),
                                  (combined / "rescap" / rescap).read_text())
    return kit


# ----------------------------------------------------------------------
# capacitance model
# ----------------------------------------------------------------------
def mim(corner_values, side):
    ca, dw = corner_values
    return ca * (side + dw) ** 2


def bottom_plate(side):
    plate = side + 2 * CAPM_ENCLOSURE
    return MET3_AREA * plate ** 2 + MET3_FRINGE * 4 * plate


def node_capacitance(code, corner_values, design):
    """Total node C at 1.6 MHz, with the load outside the bank."""
    unit = mim(corner_values, design["unit"])
    parasitic = bottom_plate(design["unit"]) + SWITCH_OFF_PER_UM * SWITCH_UNIT_W
    off = unit * parasitic / (unit + parasitic)
    total = C_OUTSIDE + TOP_WIRE + FIXED_PLATES * mim(corner_values, design["fixed"])
    for bit in range(BITS):
        total += 2 ** bit * (unit if code >> bit & 1 else off)
    return total


def largest_step(corner_values, design):
    values = [node_capacitance(code, corner_values, design) for code in range(2 ** BITS)]
    return max((values[n + 1] - values[n]) / values[n] for n in range(len(values) - 1))


def centre_code(corner_values, design):
    return min(range(2 ** BITS),
               key=lambda code: abs(node_capacitance(code, corner_values, design) - C_TARGET))


# ----------------------------------------------------------------------
# window
# ----------------------------------------------------------------------
def window_failures(kit, design):
    """Every window rule that the design misses, empty when it holds."""
    top = 2 ** BITS - 1
    rules = [
        ("C(0) at typical", node_capacitance(0, kit["typical"], design),
         "<=", LOW_END * C_TARGET),
        ("C(127) at typical", node_capacitance(top, kit["typical"], design),
         ">=", HIGH_END * C_TARGET),
        ("C(0) at cap high", node_capacitance(0, kit["high"], design),
         "<=", C_TARGET / (RES_HIGH * MARGIN)),
        ("C(127) at cap low", node_capacitance(top, kit["low"], design),
         ">=", MARGIN * C_TARGET / RES_LOW),
    ]
    failures = []
    for name, value, sense, limit in rules:
        if (sense == "<=" and value > limit) or (sense == ">=" and value < limit):
            failures.append(f"{name} = {value * 1e12:.4f} pF, needs {sense} {limit * 1e12:.4f} pF")
    for corner, values in kit.items():
        step = largest_step(values, design)
        if step >= STEP_MAX:
            failures.append(f"largest step at cap {corner} = {step * 100:.3f} %")
    return failures


def grid(low, high):
    return [round(low + n * GRID, 2) for n in range(int(round((high - low) / GRID)) + 1)]


def size(kit):
    """Smallest unit that reaches both ends, with the largest fixed plate under C(0)."""
    for unit in grid(*UNIT_RANGE):
        fixed = None
        for side in grid(*FIXED_RANGE):
            trial = {"unit": unit, "fixed": side}
            low_typical = node_capacitance(0, kit["typical"], trial)
            low_high = node_capacitance(0, kit["high"], trial)
            if low_typical > LOW_END * C_TARGET or low_high > C_TARGET / (RES_HIGH * MARGIN):
                break
            fixed = side
        if fixed is None:
            continue
        design = {"unit": unit, "fixed": fixed}
        if not window_failures(kit, design):
            return design
    raise ValueError("no unit size meets the trim window")


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------
def table(kit, design):
    top = 2 ** BITS - 1
    lines = [f"{'cap corner':<11}{'C_unit fF':>10}{'C(0) pF':>10}{'C(127) pF':>11}"
             f"{'step %':>8}{'code':>6}"]
    for corner, values in kit.items():
        lines.append(f"{corner:<11}{mim(values, design['unit']) * 1e15:>10.2f}"
                     f"{node_capacitance(0, values, design) * 1e12:>10.4f}"
                     f"{node_capacitance(top, values, design) * 1e12:>11.4f}"
                     f"{largest_step(values, design) * 100:>8.3f}"
                     f"{centre_code(values, design):>6d}")
    lines.append(f"limits: C(0) <= {LOW_END * C_TARGET * 1e12:.4f} pF typical, "
                 f"<= {C_TARGET / (RES_HIGH * MARGIN) * 1e12:.4f} pF cap high; "
                 f"C(127) >= {HIGH_END * C_TARGET * 1e12:.4f} pF typical, "
                 f">= {MARGIN * C_TARGET / RES_LOW * 1e12:.4f} pF cap low")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------
def femto(value):
    return f"{value * 1e15:.2f}f"


def switch_line(bit):
    width = SWITCH_UNIT_W * 2 ** bit
    area = width * DIFF_EXT
    perimeter = 2 * (width + DIFF_EXT)
    return (f"XS{bit} plate{bit} b{bit} vss vss sky130_fd_pr__nfet_01v8 w={width:g} "
            f"l={SWITCH_L:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
            f" $ W with the bit, R_on C equal")


def render(kit, design):
    unit = design["unit"]
    fixed = design["fixed"]
    rule = "* " + "-" * 70
    plate_load = bottom_plate(unit)
    unit_typical = mim(kit["typical"], unit)
    lines = [
        rule,
        "* cap_bank.sp -- seven-bit MIM trim bank, generated by ip/cap_bank.py",
        rule,
        f"* unit {unit:g} x {unit:g} um ({femto(unit_typical)} typical), "
        f"fixed {FIXED_PLATES} x {fixed:g} x {fixed:g} um",
        "* Every MIM has c0 (capm, top plate) on the signal side and c1 (met3) below.",
        "",
        ".subckt cap_bank top b0 b1 b2 b3 b4 b5 b6 vss",
        "",
        rule,
        "* fixed plates",
        rule,
    ]
    for plate in range(FIXED_PLATES):
        lines.append(f"XF{plate} top vss sky130_fd_pr__cap_mim_m3_1 w={fixed:g} l={fixed:g}"
                     f" $ C(0) under the low end")
    lines += ["", "* top plate wiring",
              f"CWT top vss {femto(TOP_WIRE)} $ estimated wire load, met4 strap"]

    for bit in range(BITS):
        lines += ["", rule, f"* bit {bit}", rule]
        for copy in range(2 ** bit):
            lines.append(f"XU{bit}_{copy} top plate{bit} sky130_fd_pr__cap_mim_m3_1"
                         f" w={unit:g} l={unit:g} $ one unit, reaches C(127) at cap low")
        lines.append(switch_line(bit))
        lines.append(f"CWB{bit} plate{bit} vss {femto(plate_load * 2 ** bit)}"
                     f" $ estimated wire load, met3 bottom plate"
                     f" {plate_load / unit_typical * 100:.1f} % of the MIM")

    lines += ["", ".ends cap_bank", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
def main(argv):
    kit = read_kit()
    design = size(kit)
    print(table(kit, design))
    failures = window_failures(kit, design)
    assert not failures, "; ".join(failures)

    text = render(kit, design)
    if "--check" in argv:
        if NETLIST.read_text() != text:
            print(f"{NETLIST} differs from the generator output", file=sys.stderr)
            return 1
        return 0
    NETLIST.write_text(text)
    print(f"wrote {NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
