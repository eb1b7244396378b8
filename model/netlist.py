# ----------------------------------------------------------------------
# netlist.py -- capacitors, R1 and the port deck from the netlists
# ----------------------------------------------------------------------
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "biquad.sp"
CORE = ROOT / "ip" / "ddccta.sp"
BITS = 7

# off-state drain load of a bank switch per um of width, the estimate of
# ip/cap_bank.py at typical
SWITCH_OFF_PER_UM = 0.95e-15

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale letter (20f, 1.5k, 2meg)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def subckt_lines(text, name):
    """Instance lines of one .subckt, comments dropped and continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and head == ".ends":
            return lines
        if not inside or head.startswith("*"):
            continue
        if head == "+" or line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{name}: continuation before any line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    raise NetlistError(f"no complete .subckt {name}")


def instances(text, name):
    """name -> (nets and model words, parameters) of every line of a .subckt."""
    table = {}
    for line in subckt_lines(text, name):
        words = line.split()
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, _, setting = word.partition("=")
                params[key.lower()] = setting
            else:
                plain.append(word.lower())
        table[words[0].lower()] = (plain, params)
    return table


# ----------------------------------------------------------------------
# kit capacitance
# ----------------------------------------------------------------------
def kit_mim(header_text):
    """(ca in F/um^2, dw in um) of cap_mim_m3_1 at the corner that a header includes."""
    match = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", header_text, re.M)
    if not match:
        raise NetlistError("the header includes no parameters_cap file")
    path = pathlib.Path(match.group(1))
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = path.read_text()
    terms = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                          text, re.M)
        if not found:
            raise NetlistError(f"{path}: {name} missing or unreadable")
        terms[name] = float(found.group(1)) + float(found.group(2))
    ca, dw = terms["sw_cap_mim_ca"], terms["sw_cap_mim_dw"] * 1e6
    if not (1e-15 < ca < 3e-15 and 0 <= dw < 0.5):
        raise NetlistError(f"{path}: ca {ca} or dw {dw} out of range")
    return ca, dw


def mim(params, kit):
    ca, dw = kit
    return ca * (value(params["w"]) + dw) * (value(params["l"]) + dw)


# ----------------------------------------------------------------------
# trim banks
# ----------------------------------------------------------------------
BANKS = (1, 2)


def pair(netlist_text, kit):
    """Per bank of cap_pair (1 on top1, 2 on top2), its fixed capacitance
    and per bit its MIM and its bottom-plate load."""
    fixed = {bank: 0.0 for bank in BANKS}
    bits = {bank: [{"mim": 0.0, "plate": 0.0} for _ in range(BITS)] for bank in BANKS}
    for name, (nets, params) in instances(netlist_text, "cap_pair").items():
        model = nets[-1] if nets else ""
        if "cap_mim" in model and nets[:2] == ["vss", "vss"]:
            continue
        if "cap_mim" in model and nets[1] == "vss":
            fixed[_top(nets[0], name)] += mim(params, kit)
        elif "cap_mim" in model:
            bank, bit = _plate(nets[1], name)
            if _top(nets[0], name) != bank:
                raise NetlistError(f"cap_pair: {name} joins {nets[0]} to {nets[1]}")
            bits[bank][bit]["mim"] += mim(params, kit)
        elif name.startswith("c") and len(nets) == 3 and nets[1] == "vss" and nets[0].startswith("top"):
            fixed[_top(nets[0], name)] += value(nets[2])
        elif name.startswith("c") and len(nets) == 3 and nets[1] == "vss":
            bank, bit = _plate(nets[0], name)
            bits[bank][bit]["plate"] += value(nets[2])
        elif "nfet" in model:
            bank, bit = _plate(nets[0], name)
            if nets[1] != f"b{bit}":
                raise NetlistError(f"cap_pair: {name} on {nets[0]} is driven by {nets[1]}")
            bits[bank][bit]["plate"] += SWITCH_OFF_PER_UM * value(params["w"])
        else:
            raise NetlistError(f"cap_pair: unexpected line {name}")
    for bank in BANKS:
        if fixed[bank] <= 0 or any(bit["mim"] <= 0 or bit["plate"] <= 0 for bit in bits[bank]):
            raise NetlistError(f"cap_pair: a bit or the fixed part of bank {bank} is missing")
    return {bank: (fixed[bank], bits[bank]) for bank in BANKS}


def bank(netlist_text, kit):
    """The bank that C1 and C2 share; the model holds one for both."""
    banks = pair(netlist_text, kit)
    first, second = (banks[bank] for bank in BANKS)
    values = [first[0]] + [bit[key] for bit in first[1] for key in ("mim", "plate")]
    others = [second[0]] + [bit[key] for bit in second[1] for key in ("mim", "plate")]
    if any(abs(one - other) > 1e-6 * abs(one) for one, other in zip(values, others)):
        raise NetlistError("cap_pair: the banks of C1 and C2 differ")
    return first


def _top(net, name):
    match = re.fullmatch(r"top(\d)", net)
    if not match or int(match.group(1)) not in BANKS:
        raise NetlistError(f"cap_pair: {name} is on no top plate ({net})")
    return int(match.group(1))


def _plate(net, name):
    match = re.fullmatch(r"plate(\d)_(\d)", net)
    if not match or int(match.group(1)) not in BANKS or int(match.group(2)) >= BITS:
        raise NetlistError(f"cap_pair: {name} is on no bit plate ({net})")
    return int(match.group(1)), int(match.group(2))


# ----------------------------------------------------------------------
# top level
# ----------------------------------------------------------------------
# C1 on z and C2 on o, both switched by the buffered code
PAIR_NETS = ["z", "o"] + [f"code_b{bit}" for bit in range(BITS)] + ["vss", "cap_pair"]


def top_capacitors(top_text, kit, core_text=None):
    """Lead MIMs of the core and the estimated wire loads at z and o."""
    core_text = CORE.read_text() if core_text is None else core_text
    leads = {}
    for name, (nets, params) in instances(core_text, "ddccta").items():
        if nets and "cap_mim" in nets[-1] and "z" in nets[:2]:
            leads.setdefault(tuple(nets[:2]), []).append(mim(params, kit))
    if sorted(leads) != [("o", "z"), ("y1", "z")] or any(len(found) != 1 for found in leads.values()):
        raise NetlistError("ddccta: lead MIMs are not y1 to z and o to z, one each")
    table = instances(top_text, "biquad")
    try:
        wire_z, wire_o = table["cw_z"], table["cw_o"]
        caps = table["xcaps"]
    except KeyError as missing:
        raise NetlistError(f"biquad: no {missing}") from None
    if caps[0] != PAIR_NETS:
        raise NetlistError(f"biquad: xcaps is not on {' '.join(PAIR_NETS)}")
    return {"lead_in": leads["y1", "z"][0], "lead_out": leads["o", "z"][0],
            "wire_z": value(wire_z[0][2]), "wire_o": value(wire_o[0][2])}


# Each edit must match exactly once, so that a changed top level stops the
# model rather than leaving it on a stale deck.
PORT_EDITS = {
    "xcore": (["vin", "z", "o", "x", "x", "z", "o", "vcm_rc", "vcm_buf"],
              ["y1", "y2", "y3", "x", "x", "zc", "oc", "vcm_rc", "r1m"]),
    "xfbp": (["z", "bp"], ["zbp", "bp"]),
    "xflp": (["o", "lp"], ["olp", "lp"]),
}
PORT_DROPPED = ("xcaps", "cw_z", "cw_o", "cw_vin")


def port_body(top_text):
    """The top level with z and o opened for forcing and the banks removed."""
    return _edited_body(top_text, PORT_EDITS)


def _edited_body(top_text, edits):
    lines = subckt_lines(top_text, "biquad")
    body, edited = [], set()
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name in PORT_DROPPED or name.startswith("xbuf") or name.startswith("cw_code"):
            continue
        if name in edits:
            old, new = edits[name]
            if [word.lower() for word in words[1:1 + len(old)]] != old:
                raise NetlistError(f"biquad: {name} is not on {' '.join(old)}")
            words[1:1 + len(old)] = new
            edited.add(name)
        body.append(" ".join(words))
    missing = sorted(set(edits) - edited)
    dropped = {line.split()[0].lower() for line in lines}
    missing += [name for name in PORT_DROPPED if name not in dropped]
    if missing:
        raise NetlistError(f"biquad: no {', '.join(missing)}")
    return body


# The noise deck keeps every source of the port deck but the vcm follower
# and the OTA reference, whose noise the model adds on its own. R1 sits in
# the core, so its noise is part of the core's current at z.
NOISE_EDITS = dict(PORT_EDITS, xcore=(PORT_EDITS["xcore"][0], PORT_EDITS["xcore"][1][:7] + ["refq", "r1m"]))


def noise_body(top_text):
    """The port deck's top level with the OTA reference freed."""
    return _edited_body(top_text, NOISE_EDITS)
