#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_f0.py -- model f0 against the transistors at the found code
# ----------------------------------------------------------------------
import dataclasses
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from model import blocks, search  # noqa: E402
from model.biquad import Biquad, ModelError  # noqa: E402
from model.netlist import NetlistError  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8

DECK = """\
whole biquad at the found code
.include {header}
.include {netlist}
.include {root}/ip/biquad.sp
.include {root}/benches/dut.sp
.include {root}/benches/code_search.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vdd}

* source at mid-rail through 50 Ohm
vsource source 0 dc 0.9 ac 1
rsource source vin 50

.control
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
wrdata ac_corner.data h
echo "whole finished"
.endc
.end
"""


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def found_code(log):
    match = re.search(r"^trimmed code: (\d+),", log, re.M)
    if not match:
        raise measure.MeasureError("no trimmed code in the whole-filter log")
    code = int(match.group(1))
    if not 0 <= code < 128:
        raise measure.MeasureError(f"trimmed code {code} out of range")
    return code


def error_pct(f0_model, f0_transistors):
    if f0_model <= 0 or f0_transistors <= 0:
        raise measure.MeasureError("f0 must be positive")
    return abs(f0_model / f0_transistors - 1) * 100


def whole_filter(run, env):
    (run / "whole.sp").write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                              root=ROOT, vdd=env["SIGNOFF_VDD"]))
    # code_search.sp finds the tester target through $ROOT
    log = blocks.run_deck(run, "whole", env=dict(os.environ, ROOT=str(ROOT)))
    freq, (magnitude,) = measure.read_wrdata(run / "ac_corner.data", 1)
    return found_code(log), measure.bandpass_f0_q(freq, magnitude)


def main():
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(name):
            fail(f"{name} is not set")
    run = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    header = pathlib.Path(env["SIGNOFF_HEADER"])
    netlist_path = pathlib.Path(env["SIGNOFF_NETLIST"])
    top_text = (ROOT / "ip" / "biquad.sp").read_text()

    # block simulation at the corner and at the trim condition, then the model
    conditions = [("corner", float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])),
                  ("trim", TRIM_TEMP, TRIM_VDD)]
    try:
        ports = blocks.simulate(run, header, netlist_path, conditions, top_text)
        loads = blocks.loads(netlist_path.read_text(), top_text, header.read_text())
        leads = (loads.lead_in, loads.lead_out)
        values = {condition: blocks.parameters(ports[condition], leads=leads) for condition, _, _ in conditions}
        core = blocks.core(values["corner"])
        model_code = search.search(search.flags(blocks.core(values["trim"]), loads))
    except (blocks.BlockError, NetlistError, ModelError, measure.MeasureError, KeyError,
            ZeroDivisionError) as error:
        fail(str(error))

    # transistors at the code that the corner's search finds
    try:
        code, (f0_transistors, q_transistors) = whole_filter(run, env)
        biquad = Biquad.at_code(core, loads, code)
        f0_model, q_model = biquad.f0(), biquad.q()
        error = error_pct(f0_model, f0_transistors)
    except (blocks.BlockError, measure.MeasureError, ModelError) as failure:
        fail(str(failure))

    record = {"corner": env.get("SIGNOFF_CORNER", ""), "conditions": conditions, "parameters": values,
              "loads": dataclasses.asdict(loads),
              "code": code, "model_code": model_code, "f0_model": f0_model, "f0_transistors": f0_transistors,
              "q_model": q_model, "q_transistors": q_transistors}
    (run / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"code: {code}, model's own search: {model_code}")
    print(f"gm: {core.gm * 1e6:.3f} uS, R1: {core.r1 / 1e3:.4f} kOhm, Rx: {core.rx:.2f} Ohm")
    print(f"beta1 beta2 beta3 alpha: {core.beta1:.5f} {core.beta2:.5f} {core.beta3:.5f} {core.alpha:.5f}")
    print(f"tau_x: {core.tau_x * 1e9:.3f} ns, Cx: {core.c_x * 1e15:.1f} fF, C1: {biquad.c1 * 1e12:.4f} pF, "
          f"C2: {biquad.c2 * 1e12:.4f} pF")
    print(f"f0 model: {f0_model / 1e6:.5f} MHz, transistors: {f0_transistors / 1e6:.5f} MHz")
    print(f"q model: {q_model:.4f}, transistors: {q_transistors:.4f}")
    print(f"f0_error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
