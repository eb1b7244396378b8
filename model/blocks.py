# ----------------------------------------------------------------------
# blocks.py -- port simulation of the core, model parameters
# ----------------------------------------------------------------------
import dataclasses
import math
import pathlib
import re
import subprocess
import sys

from model import netlist
from model.biquad import Core, Loads

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

LOW = 10e3
F0 = 1.6e6
VCM = 0.9

# drive of each run: (source, its ac line)
RUNS = ("y1", "y2", "y3", "z", "o", "x")
PROBES = {
    "vx":   "v(x)",
    "vhp":  "v(hp)",
    "vbp":  "v(bp)",
    "vlp":  "v(lp)",
    "iz":   "i(vsz)",
    "io":   "i(vso)",
    "ibp":  "i(vsbp)",
    "ilp":  "i(vslp)",
    "ir1":  "i(vsr1)",
    "iy2":  "i(vy2)",
    "iy3":  "i(vy3)",
}

DECK = """\
ports of the ddccta in place
.include {header}
.include {netlist}

* top level with z and o forced
{body}

* supplies and mid-rail
vdd  vdd 0 dc {vdd}
vss  vss 0 dc 0
vmid mid 0 dc {vcm}
rvcm mid vcm 1k
ven  en  0 dc {vdd}

* drives and current senses
vy1  y1  0   dc {vcm} ac 0
vy2  y2  0   dc {vcm} ac 0
vy3  y3  0   dc {vcm} ac 0
vz   z   0   dc {vcm} ac 0
vo   o   0   dc {vcm} ac 0
ix   0   x   dc 0 ac 0
vsz  zc  z   0
vso  oc  o   0
vsbp z   zbp 0
vslp o   olp 0
vsr1 r1m vcm_buf 0

* ADC loads
clp lp 0 2p
cbp bp 0 2p
chp hp 0 2p

.control
set num_threads=1
{runs}
echo "ports finished"
.endc
.end
"""


class BlockError(Exception):
    pass


def _run_lines(conditions):
    lines = []
    sources = {"y1": "vy1", "y2": "vy2", "y3": "vy3", "z": "vz", "o": "vo", "x": "ix"}
    for condition, temp, vdd in conditions:
        lines += [f"option temp={temp}", f"alter vdd dc={vdd}", "op"]
        for run in RUNS:
            lines.append(f"alter {sources[run]} ac = 1")
            for label, freq in (("low", LOW), ("f0", F0)):
                lines.append(f"ac lin 1 {freq} {freq}")
                for name, probe in PROBES.items():
                    lines.append(f"let re_{name} = real({probe})")
                    lines.append(f"let im_{name} = imag({probe})")
                    lines.append(f'echo "port {condition} {run} {label} {name} $&re_{name} $&im_{name}"')
            lines.append(f"alter {sources[run]} ac = 0")
    return "\n".join(lines)


def write_deck(folder, header, netlist_path, conditions, top_text):
    """conditions: (label, temperature, supply) of each set of port runs."""
    body = "\n".join(netlist.port_body(top_text))
    text = DECK.format(header=header, netlist=netlist_path, body=body, vdd=conditions[0][2], vcm=VCM,
                       runs=_run_lines(conditions))
    (pathlib.Path(folder) / "ports.sp").write_text(text)


def simulate(folder, header, netlist_path, conditions, top_text):
    folder = pathlib.Path(folder)
    write_deck(folder, header, netlist_path, conditions, top_text)
    log = run_deck(folder, "ports")
    return read_ports(log, [condition for condition, _, _ in conditions])


def run_deck(folder, name, env=None):
    """ngspice on NAME.sp in the folder; the log must end the run cleanly."""
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=env)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or f"{name} finished" not in log:
        raise BlockError(f"ngspice did not finish {name}.sp; see {folder / name}.log")
    if not clean_operating_point(log):
        raise BlockError(f"no clean operating point in {name}.sp; see {folder / name}.log")
    return log


# ngspice tries Newton, then dynamic gmin, true gmin and source stepping in
# turn, and each later method starts only when the one before has failed. When
# all have failed it falls back to a transient operating point without an
# error. An operating point is clean when no fallback, singular matrix or error
# is logged and the last stepping method that ran completed.
STEPPING = re.compile(r"stepping (failed|completed)", re.I)
UNCLEAN = re.compile(r"transient op|singular matrix|^\s*error", re.M | re.I)


def clean_operating_point(log):
    if UNCLEAN.search(log):
        return False
    outcomes = STEPPING.findall(log)
    return not outcomes or outcomes[-1].lower() == "completed"


PORT_LINE = re.compile(r"^port\s+(\w+)\s+(\w+)\s+(low|f0)\s+(\w+)\s+(\S+)\s+(\S+)\s*$")


def read_ports(log, conditions):
    """condition -> {(run, frequency label, probe): complex}, every one present and finite."""
    values = {}
    for line in log.splitlines():
        if not line.startswith("port "):
            continue
        match = PORT_LINE.match(line.strip())
        if not match:
            raise BlockError(f"garbled port line '{line.strip()}'")
        try:
            number = complex(float(match.group(5)), float(match.group(6)))
        except ValueError:
            raise BlockError(f"garbled port line '{line.strip()}'") from None
        if not (math.isfinite(number.real) and math.isfinite(number.imag)):
            raise BlockError(f"non-finite port value '{line.strip()}'")
        values.setdefault(match.group(1), {})[match.group(2), match.group(3), match.group(4)] = number
    wanted = [(run, label, name) for run in RUNS for label in ("low", "f0") for name in PROBES]
    for condition in conditions:
        found = values.get(condition, {})
        missing = [key for key in wanted if key not in found]
        if missing:
            raise BlockError(f"{condition}: {len(missing)} port values missing, first {' '.join(missing[0])}")
    return {condition: values[condition] for condition in conditions}


# ----------------------------------------------------------------------
# parameters from the port runs
# ----------------------------------------------------------------------
def without_leads(ports, leads):
    """Port values with the currents of the core's two lead MIMs taken out.

    The model adds the leads from the netlist (y1 to z and o to z), so the
    port currents at z and o must not hold them twice.
    """
    lead_in, lead_out = leads
    found = dict(ports)
    for label, freq in (("low", LOW), ("f0", F0)):
        s = 2j * math.pi * freq
        for key, term in ((("y1", label, "iz"), s * lead_in),
                          (("z", label, "iz"), -s * (lead_in + lead_out)),
                          (("o", label, "iz"), s * lead_out),
                          (("o", label, "io"), -s * lead_out),
                          (("z", label, "io"), s * lead_out)):
            found[key] = ports[key] - term
    return found


def parameters(ports, freq=F0, leads=(0.0, 0.0)):
    """Port-model parameters of the ddccta with its real loads, Section 4 notation."""
    w = 2 * math.pi * freq
    # a pole's phase grows by the difference of the two frequencies
    w_pole = w - 2 * math.pi * LOW
    ports = without_leads(ports, leads)

    def get(run, label, name):
        return ports[run, label, name]

    # R1 with its return, seen from x
    r1_low = (get("y1", "low", "vx") / get("y1", "low", "ir1")).real
    r1_f0 = get("y1", "f0", "vx") / get("y1", "f0", "ir1")

    # X terminal resistance from the current drive, R1 taken off
    zx = get("x", "low", "vx")
    rx = 1 / (1 / zx.real - 1 / r1_low)
    load = r1_low / (r1_low + rx)

    beta1 = get("y1", "low", "vx").real / load
    beta2 = -get("y2", "low", "vx").real / load
    beta3 = get("y3", "low", "vx").real / load
    tau_x = (get("y1", "low", "vx") / get("y1", "f0", "vx")).imag / w_pole

    # Z copies the X stage's whole current, R1 and the charge of x
    alpha = (get("y1", "low", "iz") / get("y1", "low", "ir1")).real
    vx = get("y1", "f0", "vx")
    c_x = ((get("y1", "f0", "iz") / alpha - get("y1", "f0", "ir1")) / vx).imag / w

    # ports at z and o, inputs y2 and y3
    y_z = -get("z", "f0", "iz")
    g_z = -get("z", "low", "iz").real
    gm = -get("z", "low", "io").real
    tau_gm = (get("z", "low", "io") / get("z", "f0", "io")).imag / w_pole
    g_o = -get("o", "low", "io").real
    y_o = -get("o", "f0", "io")
    c_y2 = (-get("y2", "f0", "iy2")).imag / w
    c_y3 = (-get("y3", "f0", "iy3")).imag / w

    # followers in place, each as one pole
    def pole(run, out, node_in):
        low = get(run, "low", out) / (1 if node_in is None else get(run, "low", node_in))
        high = get(run, "f0", out) / (1 if node_in is None else get(run, "f0", node_in))
        return abs(low), (low / high).imag / w_pole

    gain_bp, tau_bp = pole("z", "vbp", None)
    gain_lp, tau_lp = pole("o", "vlp", None)
    gain_hp, tau_hp = pole("y1", "vhp", "vx")

    return {
        "r1": r1_low, "r1_f0_re": r1_f0.real, "r1_f0_im": r1_f0.imag,
        "rx": rx, "beta1": beta1, "beta2": beta2, "beta3": beta3, "alpha": alpha,
        "tau_x": tau_x, "c_x": c_x,
        "gm": gm, "tau_gm": tau_gm, "g_z": g_z, "g_o": g_o,
        "c_z": y_z.imag / w, "c_o": y_o.imag / w, "c_y2": c_y2, "c_y3": c_y3,
        "c_bp_in": get("z", "f0", "ibp").imag / w, "c_lp_in": get("o", "f0", "ilp").imag / w,
        "gain_bp": gain_bp, "tau_bp": tau_bp, "gain_lp": gain_lp, "tau_lp": tau_lp,
        "gain_hp": gain_hp, "tau_hp": tau_hp,
    }


# ----------------------------------------------------------------------
# model from the parameters and the netlists
# ----------------------------------------------------------------------
def core(values, freq=F0):
    """Core of the model; the vcm return's reactance at f0 becomes an inductance."""
    names = {field.name for field in dataclasses.fields(Core)}
    settings = {name: number for name, number in values.items() if name in names}
    settings["l_ret"] = values["r1_f0_im"] / (2 * math.pi * freq)
    return Core(**settings)


def loads(netlist_text, top_text, header_text):
    kit = netlist.kit_mim(header_text)
    fixed, bits = netlist.bank(netlist_text, kit)
    return Loads(fixed, bits, **netlist.top_capacitors(top_text, kit))


# ----------------------------------------------------------------------
# noise sources
# ----------------------------------------------------------------------
NOISE_POINTS = 20
NOISE_BAND = (1e3, 2e6)
# output of each noise run: the z and o short-circuit currents through
# unit transresistances, the lp follower with o held, and the two mid-rail nodes
NOISE_OUTPUTS = {"ddccta_z": "v(nz)", "ddccta_o": "v(no)", "lp_follower": "v(lp)",
                 "vcm_follower": "v(vcm_buf)", "reference": "v(vcm_rc)"}

NOISE_DECK = """\
noise sources of the biquad's blocks
.include {header}
.include {netlist}

* top level with z and o forced
{body}

* supplies and mid-rail
vdd  vdd 0 dc {vdd}
vss  vss 0 dc 0
vmid mid 0 dc {vcm}
rvcm mid vcm 1k
ven  en  0 dc {vdd}
vrefq refq 0 dc {vcm}

* inputs and nodes held, currents sensed
vy1  y1  0   dc {vcm} ac 1
vy2  y2  0   dc {vcm}
vy3  y3  0   dc {vcm}
vz   z   0   dc {vcm}
vo   o   0   dc {vcm}
vsz  zc  z   0
vso  oc  o   0
vsbp z   zbp 0
vslp o   olp 0
vsr1 r1m vret 0
vret vret 0 dc {vcm}
hz   nz  0   vsz 1
ho   no  0   vso 1

* ADC loads
clp lp 0 2p
cbp bp 0 2p
chp hp 0 2p

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used
option sparse
option temp={temp}
{runs}
echo "noise finished"
.endc
.end
"""


def _noise_lines():
    lines = []
    for name, output in NOISE_OUTPUTS.items():
        lines.append(f"noise {output} vy1 dec {NOISE_POINTS} {NOISE_BAND[0]} {NOISE_BAND[1]}")
        lines.append("setplot noise1")
        lines.append(f"wrdata noise_{name}.data onoise_spectrum")
        lines.append("destroy all")
    return "\n".join(lines)


def simulate_noise(folder, header, netlist_path, temp, vdd, top_text):
    """Noise density of each source, in V or A per root Hz, on one frequency grid."""
    folder = pathlib.Path(folder)
    text = NOISE_DECK.format(header=header, netlist=netlist_path, body="\n".join(netlist.noise_body(top_text)),
                             vdd=vdd, vcm=VCM, temp=temp, runs=_noise_lines())
    (folder / "noise.sp").write_text(text)
    for name in NOISE_OUTPUTS:
        (folder / f"noise_{name}.data").unlink(missing_ok=True)
    run_deck(folder, "noise")
    return read_noise(folder)


def read_noise(folder):
    densities, grid = {}, None
    for name in NOISE_OUTPUTS:
        path = pathlib.Path(folder) / f"noise_{name}.data"
        try:
            freq, (density,) = measure.read_wrdata(path, 1)
        except measure.MeasureError as error:
            raise BlockError(str(error)) from None
        if freq.size < 10:
            raise BlockError(f"{path}: fewer than ten frequencies")
        if grid is not None and list(freq) != grid:
            raise BlockError(f"{path}: frequency grid differs from the other sources")
        if any(value < 0 or not math.isfinite(value) for value in density):
            raise BlockError(f"{path}: negative or non-finite density")
        grid = list(freq)
        densities[name] = list(density)
    return {"freq": grid, **densities}
