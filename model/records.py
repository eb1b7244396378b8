#!/usr/bin/env python3
# ----------------------------------------------------------------------
# records.py -- model parameters and records too long for CI
# ----------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, search  # noqa: E402
from model.biquad import F_TRIM, Biquad, Core, Loads, integrated  # noqa: E402

PARAMETERS = ROOT / "model" / "parameters"
RECORDS = ROOT / "doc" / "records"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_lowres", "ff_cold", "ff_hot_lowv", "ss_hot", "ss_hot_lowres")
DRIFT_TEMPS = (-40.0, 0.0, 27.0, 60.0, 85.0)
DRIFT_VDD = 1.8
GROUPS = {
    "r1":        ("r1", "r1_f0_re", "r1_f0_im"),
    "gm":        ("gm", "tau_gm"),
    "tracking":  ("beta1", "beta2", "beta3", "alpha", "rx"),
    "x_loop":    ("tau_x", "c_x"),
    "port_c":    ("c_z", "c_o", "c_y2", "c_y3", "c_bp_in", "c_lp_in"),
    "g_out":     ("g_z", "g_o"),
    "followers": ("gain_bp", "tau_bp", "gain_lp", "tau_lp", "gain_hp", "tau_hp"),
}
GROUP_NAMES = {
    "r1":          "R1 with the vcm follower's output impedance",
    "gm":          "OTA gm and its excess phase",
    "tracking":    "beta1 to beta3, alpha and Rx",
    "x_loop":      "X-loop time constant and the capacitance at x",
    "port_c":      "capacitance of the z and o ports, y2, y3 and the follower inputs",
    "g_out":       "output conductances at z and o",
    "followers":   "gains and poles of the followers",
    "interaction": "total less the sum of the groups",
}
NOISE_NAMES = {
    "ddccta_z":     "DDCCTA with R1 and bias, at z",
    "ddccta_o":     "DDCCTA OTA, at o",
    "vcm_follower": "vcm follower through R1",
    "reference":    "OTA reference filter",
    "lp_follower":  "lp follower",
}


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------
def collect(runs):
    """Model records of the sign-off runs, with drift and noise runs in the same folders."""
    PARAMETERS.mkdir(parents=True, exist_ok=True)
    top_text = (ROOT / "ip" / "biquad.sp").read_text()
    for corner in CORNERS:
        folders = sorted(pathlib.Path(runs).glob(f"*/spec/model/{corner}"))
        if len(folders) != 1:
            raise RecordError(f"{corner}: expected one model run under {runs}, found {len(folders)}")
        folder = folders[0].resolve()
        record = json.loads((folder / "parameters.json").read_text())
        header, netlist_path = folder / "header.spice", folder / "cells.spice"
        conditions = [(f"temp{index}", temp, DRIFT_VDD) for index, temp in enumerate(DRIFT_TEMPS)]
        ports = blocks.simulate(folder, header, netlist_path, conditions, top_text)
        leads = (record["loads"]["lead_in"], record["loads"]["lead_out"])
        record["drift"] = [{"temp": temp, "parameters": blocks.parameters(ports[label], leads=leads)}
                           for label, temp, _ in conditions]
        temp, vdd = record["conditions"][0][1], record["conditions"][0][2]
        record["noise"] = blocks.simulate_noise(folder, header, netlist_path, temp, vdd, top_text)
        record["noise_bench_uvrms"] = noise_bench(pathlib.Path(runs), corner)
        record["written_by"] = "make model-parameters, from sign-off runs of the extracted DDCCTA"
        (PARAMETERS / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"{corner}: parameters written")


def noise_bench(runs, corner):
    logs = sorted(runs.glob(f"*/spec/noise/{corner}/*.log"))
    for log in logs:
        match = re.search(r"^lp_uvrms\s*=\s*(\S+)", log.read_text(), re.M)
        if match:
            return float(match.group(1))
    raise RecordError(f"{corner}: no lp_uvrms in the noise bench's logs")


def load(corner):
    path = PARAMETERS / f"{corner}.json"
    if not path.is_file():
        raise RecordError(f"{path}: no such file; run make model-parameters")
    record = json.loads(path.read_text())
    for key in ("parameters", "loads", "code", "conditions"):
        if key not in record:
            raise RecordError(f"{path}: no {key}")
    return record


def model_at(record, condition):
    return blocks.core(record["parameters"][condition]), Loads(**record["loads"])


# ----------------------------------------------------------------------
# records
# ----------------------------------------------------------------------
def replay():
    lines = ["# written by make model-records from model/parameters, model on the extracted DDCCTA's parameters",
             "# trim search replayed over all 128 codes at 27 C and 1.8 V, then the code held at the corner",
             "",
             f"{'corner':<12}{'search':>7}{'model':>7}{'nearest':>8}{'monotonic':>10}"
             f"{'f0 trim MHz':>12}{'f0 corner MHz':>14}{'transistors MHz':>16}"]
    f0_rows = {}
    for corner in CORNERS:
        record = load(corner)
        trim_core, loads = model_at(record, "trim")
        corner_core, _ = model_at(record, "corner")
        table = search.flags(trim_core, loads)
        code = search.search(table)
        nearest = search.nearest_code(trim_core, loads)
        monotonic = all(a >= b for a, b in zip(table, table[1:]))
        f0_rows[corner] = [Biquad.at_code(trim_core, loads, c).f0() for c in search.CODES]
        lines.append(f"{corner:<12}{record['code']:>7}{code:>7}{nearest:>8}{'yes' if monotonic else 'no':>10}"
                     f"{f0_rows[corner][code] / 1e6:>12.4f}{Biquad.at_code(corner_core, loads, code).f0() / 1e6:>14.4f}"
                     f"{record['f0_transistors'] / 1e6:>16.4f}")
    lines += ["", "search: code found by the transistor-level search of the model bench, with the corner's",
              "transistor f0 at that code; model: the model's own search; nearest: the model's code closest",
              "to 1.6 MHz.", "", "# f0 at 27 C and 1.8 V against code, model (MHz)",
              "code" + "".join(f"{corner:>14}" for corner in CORNERS)]
    for code in search.CODES:
        lines.append(f"{code:<4}" + "".join(f"{f0_rows[corner][code] / 1e6:>14.4f}" for corner in CORNERS))
    write("model_trim_replay.txt", lines)


def drift_terms(record):
    """f0 change from 27 C, in percent, with one group at a time moved to each temperature."""
    reference = next(entry for entry in record["drift"] if entry["temp"] == 27.0)["parameters"]
    loads = Loads(**record["loads"])
    code = record["code"]

    def f0(values):
        return Biquad.at_code(blocks.core(values), loads, code).f0()

    base = f0(reference)
    rows = []
    for entry in record["drift"]:
        values = entry["parameters"]
        total = (f0(values) / base - 1) * 100
        terms = {}
        for group, names in GROUPS.items():
            moved = dict(reference, **{name: values[name] for name in names})
            terms[group] = (f0(moved) / base - 1) * 100
        terms["interaction"] = total - sum(terms.values())
        rows.append((entry["temp"], total, terms))
    return base, rows


def drift():
    lines = ["# written by make model-records from model/parameters, model on the extracted DDCCTA's parameters",
             f"# f0 drift from 27 C at {DRIFT_VDD} V, code held at the corner's trimmed code, percent",
             "# each group column moves only that group's parameters to the temperature", ""]
    for corner in CORNERS:
        record = load(corner)
        base, rows = drift_terms(record)
        names = list(GROUPS) + ["interaction"]
        lines.append(f"{corner}, code {record['code']}, f0 at 27 C {base / 1e6:.4f} MHz")
        lines.append(f"{'temp C':>7}{'total':>8}" + "".join(f"{name:>12}" for name in names))
        for temp, total, terms in rows:
            lines.append(f"{temp:>7.0f}{total:>8.3f}" + "".join(f"{terms[name]:>12.3f}" for name in names))
        lines.append("")
    lines += [f"{name:<12}{text}" for name, text in GROUP_NAMES.items()]
    write("model_f0_drift.txt", lines)


def noise_shares(record):
    core, loads = model_at(record, "corner")
    biquad = Biquad.at_code(core, loads, record["code"])
    densities = biquad.noise(record["noise"])
    return {name: integrated(record["noise"]["freq"], value) for name, value in densities.items()}, densities


def noise():
    lines = ["# written by make model-records from model/parameters, model on the extracted DDCCTA's parameters",
             "# lp noise by source, 1 kHz to 2 MHz, at each corner's trimmed code (uVrms)", "",
             f"{'source':<34}" + "".join(f"{corner:>14}" for corner in CORNERS)]
    shares = {corner: noise_shares(load(corner))[0] for corner in CORNERS}
    for name, label in NOISE_NAMES.items():
        lines.append(f"{label:<34}" + "".join(f"{shares[c][name] * 1e6:>14.1f}" for c in CORNERS))
    totals = {c: math.sqrt(sum(v ** 2 for v in shares[c].values())) for c in CORNERS}
    lines.append(f"{'model, root sum of squares':<34}" + "".join(f"{totals[c] * 1e6:>14.1f}" for c in CORNERS))
    lines.append(f"{'noise bench, schematic .noise':<34}"
                 + "".join(f"{load(c)['noise_bench_uvrms']:>14.1f}" for c in CORNERS))
    write("model_noise.txt", lines)


def write(name, lines):
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / name).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="model parameters and records")
    parser.add_argument("step", choices=("parameters", "replay", "drift", "noise"))
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "records"))
    arguments = parser.parse_args()
    try:
        if arguments.step == "parameters":
            collect(arguments.runs)
        else:
            {"replay": replay, "drift": drift, "noise": noise}[arguments.step]()
    except (RecordError, blocks.BlockError, KeyError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
