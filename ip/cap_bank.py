#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cap_bank.py -- sizes the MIM trim banks, writes cap_pair.sp
# ----------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------
# targets
# ----------------------------------------------------------------------
C_TARGET = 6.70e-12          # node C at f0 of the typical part, from its trimmed code
C_OUTSIDE = 0.75e-12         # ddccta output, follower input, lead MIMs and wiring
STEP_MAX = 0.008
BITS = 7

# The window comes from the two parts that trim nearest the bank's ends,
# with the previous bank (unit 4.14 um, fixed 22.24 um) in place: ff_cold
# reached only 1.5924 MHz at code 0, cap high, and ss_lowres trimmed to code
# 114 at cap low. Each must land END_CODES from its end of the bank.
TRIM_LOW = 5.431e-12         # node C at cap high that trims ff_cold
TRIM_HIGH = 7.898e-12        # node C at cap low that trims ss_lowres
END_CODES = 5                # codes kept from each end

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
NETLIST = HERE / "cap_pair.sp"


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


def node_capacitance(code, corner_values, design, counts=None):
    """Total node C at 1.6 MHz, with the load outside the bank.

    counts gives the bank's fixed plates and units per bit as placed, and
    defaults to the binary bank.
    """
    plates, units = counts or (FIXED_PLATES, [2 ** bit for bit in range(BITS)])
    unit = mim(corner_values, design["unit"])
    parasitic = bottom_plate(design["unit"]) + SWITCH_OFF_PER_UM * SWITCH_UNIT_W
    off = unit * parasitic / (unit + parasitic)
    total = C_OUTSIDE + TOP_WIRE + plates * mim(corner_values, design["fixed"])
    for bit in range(BITS):
        total += units[bit] * (unit if code >> bit & 1 else off)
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
def window_limits():
    """Window rules as (code, cap corner, sense, limit) on the node C."""
    top = 2 ** BITS - 1
    return [(END_CODES, "high", "<=", TRIM_LOW),
            (top - END_CODES, "low", ">=", TRIM_HIGH)]


def window_failures(kit, design):
    """Every window rule that the design misses, empty when it holds."""
    failures = []
    for code, corner, sense, limit in window_limits():
        value = node_capacitance(code, kit[corner], design)
        if (sense == "<=" and value > limit) or (sense == ">=" and value < limit):
            failures.append(f"C({code}) at {'cap ' * (corner != 'typical')}{corner} = {value * 1e12:.4f} pF, "
                            f"needs {sense} {limit * 1e12:.4f} pF")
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
            if node_capacitance(END_CODES, kit["high"], trial) > TRIM_LOW:
                break
            fixed = side
        if fixed is None:
            continue
        design = {"unit": unit, "fixed": fixed}
        if not window_failures(kit, design):
            return design
    raise ValueError("no unit size meets the trim window")


# ----------------------------------------------------------------------
# array placement
# ----------------------------------------------------------------------
# Sites count from row 0 at the top and column 0 at the left. Bank 1 (C1,
# top1) takes the sites of even row + column and bank 2 (C2, top2) the odd
# ones. Every bit above 0 is built of point-symmetric pairs of sites, and
# the bit-0 units and two dummies fill the four centre sites.
ARRAY_SIDE = 16
BANKS = (1, 2)
BIT0_SITES = {1: (7, 7), 2: (7, 8)}
DUMMY_SITES = ((8, 7), (8, 8))

# Fixed plates stand in a column on each side of the array, both columns
# at the same distance from it, slot 0 at the top.
FIXED_SIDES = ("left", "right")
FIXED_SLOTS = {"left": (1, 2, 1, 2), "right": (2, 1, 2, 1)}


def mirror(site):
    row, column = site
    return ARRAY_SIDE - 1 - row, ARRAY_SIDE - 1 - column


def site_bank(site):
    return 1 if sum(site) % 2 == 0 else 2


def pair_order(bank):
    """Point-symmetric site pairs of a bank, from the centre outwards."""
    centre = (ARRAY_SIDE - 1) / 2
    taken = {BIT0_SITES[bank], mirror(BIT0_SITES[bank])}
    pairs = []
    for row in range(ARRAY_SIDE):
        for column in range(ARRAY_SIDE):
            site = (row, column)
            if site_bank(site) != bank or site in taken or mirror(site) < site:
                continue
            y, x = centre - row, column - centre
            angle = math.atan2(y, x) % math.pi
            pairs.append(((y * y + x * x, round(angle, 9)), site))
    return [site for _, site in sorted(pairs)]


def spread(counts):
    """Bit of each pair in turn, so that every bit spans all rings of the array."""
    total = sum(counts.values())
    credit = {bit: 0.0 for bit in counts}
    order = []
    for _ in range(total):
        for bit in counts:
            credit[bit] += counts[bit] / total
        bit = max(counts, key=lambda key: (credit[key], key))
        credit[bit] -= 1
        order.append(bit)
    return order


def placement():
    """Unit sites as {(row, column): (bank, bit)}, bit None for a dummy."""
    sites = {site: (None, None) for site in DUMMY_SITES}
    for bank in BANKS:
        sites[BIT0_SITES[bank]] = (bank, 0)
        pairs = pair_order(bank)
        bits = spread({bit: 2 ** (bit - 1) for bit in range(1, BITS)})
        if len(bits) != len(pairs):
            raise ValueError(f"bank {bank}: {len(pairs)} site pairs for {len(bits)} unit pairs")
        for site, bit in zip(pairs, bits):
            sites[site] = sites[mirror(site)] = (bank, bit)
    return sites


def fixed_placement():
    """Fixed plates as {(side, slot): bank}."""
    return {(side, slot): bank for side in FIXED_SIDES
            for slot, bank in enumerate(FIXED_SLOTS[side])}


def placement_failures(sites, plates):
    """Every placement rule that the array misses, empty when it holds."""
    failures = []
    every = {(row, column) for row in range(ARRAY_SIDE) for column in range(ARRAY_SIDE)}
    if set(sites) != every:
        failures.append(f"{len(every - set(sites))} sites empty, {len(set(sites) - every)} outside")
    centre = (ARRAY_SIDE - 1) / 2
    for bank in BANKS:
        for bit in range(BITS):
            group = [site for site, owner in sites.items() if owner == (bank, bit)]
            if len(group) != 2 ** bit:
                failures.append(f"bank {bank} bit {bit}: {len(group)} units, needs {2 ** bit}")
                continue
            if any(site_bank(site) != bank for site in group):
                failures.append(f"bank {bank} bit {bit}: a unit off the bank's checkerboard")
            row = sum(site[0] for site in group) / len(group) - centre
            column = sum(site[1] for site in group) / len(group) - centre
            if max(abs(row), abs(column)) > (0.5 if bit == 0 else 1e-9):
                failures.append(f"bank {bank} bit {bit}: centroid off by ({row:g}, {column:g}) sites")
        slots = [(1 if side == "right" else -1, slot - (len(FIXED_SLOTS[side]) - 1) / 2)
                 for (side, slot), owner in plates.items() if owner == bank]
        if len(slots) != FIXED_PLATES:
            failures.append(f"bank {bank}: {len(slots)} fixed plates, needs {FIXED_PLATES}")
        elif any(abs(sum(axis) / len(slots)) > 1e-9 for axis in zip(*slots)):
            failures.append(f"bank {bank}: fixed plates off the centre")
    return failures


def bank_counts(sites, plates, bank):
    """Fixed plates and units per bit of one bank, as placed."""
    units = [sum(1 for owner in sites.values() if owner == (bank, bit)) for bit in range(BITS)]
    return sum(1 for owner in plates.values() if owner == bank), units


def array_map(sites):
    """Rows of the unit array, each site as bank and bit (1.5 is bank 1, bit 5)."""
    return [" ".join("d.d" if sites[(row, column)][0] is None else "%d.%d" % sites[(row, column)]
                     for column in range(ARRAY_SIDE)) for row in range(ARRAY_SIDE)]


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------
def table(kit, design, sites, plates):
    top = 2 ** BITS - 1
    lines = [f"{'bank':<6}{'cap corner':<11}{'C_unit fF':>10}{'C(0) pF':>10}{'C(127) pF':>11}"
             f"{'step %':>8}{'code':>6}   bank alone, C_outside {C_OUTSIDE * 1e12:.2f} pF apart"]
    for bank in BANKS:
        counts = bank_counts(sites, plates, bank)
        for corner, values in kit.items():
            lines.append(f"{bank:<6}{corner:<11}{mim(values, design['unit']) * 1e15:>10.2f}"
                         f"{(node_capacitance(0, values, design, counts) - C_OUTSIDE) * 1e12:>10.4f}"
                         f"{(node_capacitance(top, values, design, counts) - C_OUTSIDE) * 1e12:>11.4f}"
                         f"{largest_step(values, design) * 100:>8.3f}"
                         f"{centre_code(values, design):>6d}")

    lines.append("window on the node C, bank alone in brackets:")
    for bank in BANKS:
        counts = bank_counts(sites, plates, bank)
        for code, corner, sense, limit in window_limits():
            value = node_capacitance(code, kit[corner], design, counts)
            room = (limit - value if sense == "<=" else value - limit) / limit * 100
            lines.append(f"  bank {bank} {'C(%d)' % code:<7}at cap {corner:<8}{value * 1e12:>8.4f} pF, "
                         f"{sense} {limit * 1e12:.4f} pF ({(limit - C_OUTSIDE) * 1e12:.4f}), "
                         f"{room:+.3f} % inside")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"


def femto(value):
    return f"{value * 1e15:.2f}f"


def line(name, nets, rest, note):
    return f"{name:<8}{' '.join(f'{net:<8}' for net in nets)} {rest} $ {note}"


def plate_net(bank, bit):
    return f"plate{bank}_{bit}"


def switch_line(bank, bit):
    width = SWITCH_UNIT_W * 2 ** bit
    area = width * DIFF_EXT
    perimeter = 2 * (width + DIFF_EXT)
    return line(f"XS{bank}_{bit}", [plate_net(bank, bit), f"b{bit}", "vss", "vss"],
                f"{NFET} w={width:<4g} l={SWITCH_L:g} ad={area:<6.4g} as={area:<6.4g} "
                f"pd={perimeter:<6.4g} ps={perimeter:<6.4g}", "W with the bit, R_on C equal")


def fixed_lines(side, plates, size):
    lines = []
    for slot in range(len(FIXED_SLOTS[side])):
        bank = plates[(side, slot)]
        lines.append(line(f"XF{side[0].upper()}{slot}", [f"top{bank}", "vss"],
                          f"{MIM} w={size:g} l={size:g}", "quarter of the fixed part"))
    return lines


def render(kit, design, sites, plates):
    unit = design["unit"]
    fixed = design["fixed"]
    rule = "* " + "-" * 70
    plate_load = bottom_plate(unit)
    unit_typical = mim(kit["typical"], unit)
    lines = [
        rule,
        "* cap_pair.sp -- both trim banks in one array, generated by ip/cap_bank.py",
        rule,
        f"* unit {unit:g} x {unit:g} um ({femto(unit_typical)} typical) on {ARRAY_SIDE} x {ARRAY_SIDE} sites,"
        f" fixed {len(plates)} x {fixed:g} x {fixed:g} um",
        "* top1 is C1 and top2 is C2. Units are named by site, XUrow_column,",
        "* and the fixed plates by column and slot. Every MIM has c0 (capm,",
        "* top plate) on the signal side and c1 (met3) below.",
        "",
        ".subckt cap_pair top1 top2 b0 b1 b2 b3 b4 b5 b6 vss",
        "",
        rule,
        "* fixed plates, left column",
        rule,
    ]
    lines += fixed_lines("left", plates, fixed)

    lines += ["", rule, "* unit array", rule]
    for row in range(ARRAY_SIDE):
        lines += ["", f"* row {row}"]
        for column in range(ARRAY_SIDE):
            bank, bit = sites[(row, column)]
            name = f"XU{row:02d}_{column:02d}"
            if bank is None:
                lines.append(line(name.replace("XU", "XD"), ["vss", "vss"],
                                  f"{MIM} w={unit:g} l={unit:g}", "dummy, keeps the centre regular"))
            else:
                lines.append(line(name, [f"top{bank}", plate_net(bank, bit)],
                                  f"{MIM} w={unit:g} l={unit:g}", "one unit, window at both ends"))

    lines += ["", rule, "* fixed plates, right column", rule]
    lines += fixed_lines("right", plates, fixed)

    for bank in BANKS:
        lines += ["", rule, f"* switches and wire loads, bank {bank}", rule,
                  line(f"CWT{bank}", [f"top{bank}", "vss"], femto(TOP_WIRE), "estimated wire load, met4 strap")]
        for bit in range(BITS):
            lines += ["", f"* bit {bit}", switch_line(bank, bit),
                      line(f"CWB{bank}_{bit}", [plate_net(bank, bit), "vss"], femto(plate_load * 2 ** bit),
                           f"estimated wire load, met3 bottom plate {plate_load / unit_typical * 100:.1f} %"
                           f" of the MIM")]

    lines += ["", ".ends cap_pair", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
def main(argv):
    kit = read_kit()
    design = size(kit)
    sites, plates = placement(), fixed_placement()
    print(table(kit, design, sites, plates))
    if "--map" in argv:
        print("\n".join(array_map(sites)))

    failures = window_failures(kit, design) + placement_failures(sites, plates)
    for bank in BANKS:
        if bank_counts(sites, plates, bank) != (FIXED_PLATES, [2 ** bit for bit in range(BITS)]):
            failures.append(f"bank {bank} is not the binary bank")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    text = render(kit, design, sites, plates)
    if "--check" in argv:
        if not NETLIST.is_file() or NETLIST.read_text() != text:
            print(f"{NETLIST} differs from the generator output", file=sys.stderr)
            return 1
        return 0
    NETLIST.write_text(text)
    print(f"wrote {NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
