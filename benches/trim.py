#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim.py -- trim search of the whole biquad, then f0 and Q
# ----------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# trim conditions
TRIM_VDD = 1.8
TRIM_TEMP = 27
SUPPLY_ENDS = (1.62, 1.98)
FREQ = 1.6e6
DRIVE_PEAK = 0.05
VCM = 0.9

# tester timing (us)
CLOCK_PERIOD = 4.0
FIRST_EDGE = 1.5
SETTLE = 1.6
WINDOW = 2 / FREQ * 1e6
STOP = FIRST_EDGE + 9 * CLOCK_PERIOD + 0.5

# Edge 1 takes start, edges 2 to 8 decide, and edge 9 comes with start
# still high, which must leave the code alone.
READ_CODE = STOP - 0.1
READ_CORRELATION = FIRST_EDGE + 9 * CLOCK_PERIOD - 0.1

TARGET_FILE = ROOT / "benches" / "tester_target.sp"
TARGET_TERMS = ("follower_lag_rad", "core_lag_rad", "half_step_rad")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)

BITS = 7

DECK = """\
trim search of the biquad
.include {header}
.include {netlist}
.include {root}/ip/biquad.sp
.include {root}/benches/tester.sp
.include {root}/benches/tester_target.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vdd}

* device under test, ADC loads on every output
xdut vin vcm lp bp hp {code_pins} vdd vccd 0 biquad
clp lp 0 2p
cbp bp 0 2p
chp hp 0 2p
vvcm vcm_source 0 dc {vcm}
rvcm vcm_source vcm 1k

* tester drive through a pad path of 2.5 ns, which the pin-referred phase cancels
vdrive drive 0 dc {vcm} ac 1 sin({vcm} {drive} {freq})
rsource drive pad 50
rpad pad vin 500
cpad vin 0 5p

* matched sense paths from the vin and bp pins
rsense_vin vin sense_vin 500
csense_vin sense_vin 0 5p
rsense_bp bp sense_bp 500
csense_bp sense_bp 0 5p
xtester sense_vin sense_bp gate clear flag_analog tester_phase freq={freq} phase={{phase_target_rad}} vcm={vcm} vhigh={vdd}
vgate gate 0 pulse(0 1 {gate_start}u 1n 1n {gate_width}u {period}u)
vclear clear 0 pulse(0 1 {clear_start}u 1n 1n 0.2u {period}u)

* tester sequence: reset edge, start raised once and held high
vclock clock_source 0 pulse(0 {vdd} {first_edge}u 2n 2n {half_period}u {period}u)
rclock clock_source clock_analog 50
vreset reset_analog 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 1u 0 1.002u {vdd})
vstart start_analog 0 pwl(0 0 2u 0 2.002u {vdd})
vload load_analog 0 dc 0
vcode_in code_in_analog 0 dc 0

* trim_search under Icarus
ain [clock_analog reset_analog start_analog flag_analog load_analog {code_in_analog}]
+ [clk rst_n start flag load {code_in_digital}] to_digital
.model to_digital adc_bridge in_low={half} in_high={half} rise_delay=1e-10 fall_delay=1e-10
alogic [clk rst_n start flag load {code_in_digital}] [{code_digital} busy done] trim_search
* ngspice lower-cases the netlist, so the compiled logic is named relative
* to the run folder, in lower case
.model trim_search d_cosim simulation="ivlng" sim_args=["{vvp}"]
aout [{code_digital} busy done] [{code_analog} busy_analog done_analog] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* code pins: the logic during the search, then held by the tester
vselect select 0 dc 1
{code_drive}

.control
option temp={trim_temp}
save v(vin) v(bp) v(done_analog) v(busy_analog) {save_code} v(xtester.vin_i) v(xtester.vin_q) v(xtester.bp_i) v(xtester.bp_q)
tran 5n {stop}u 0 10n
wrdata trim_code.data {save_code} v(done_analog)
{find_code}
meas tran done_end find v(done_analog) at={read_code}u
meas tran vin_i find v(xtester.vin_i) at={read_correlation}u
meas tran vin_q find v(xtester.vin_q) at={read_correlation}u
meas tran bp_i find v(xtester.bp_i) at={read_correlation}u
meas tran bp_q find v(xtester.bp_q) at={read_correlation}u
let code = {code_sum}
{levels}
echo "trim code $&code"
echo "trim done $&done_end"
echo "trim correlation $&vin_i $&vin_q $&bp_i $&bp_q"

alter vselect dc=0
{hold_found}
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
let p = ph(v(bp)/v(vin))
wrdata ac_trim.data h p

{hold_zero}
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
wrdata ac_code0.data h
{hold_full}
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
wrdata ac_code127.data h

option temp={corner_temp}
{supply_ends}
alter vdd dc={corner_vdd}
alter vccd dc={corner_vdd}
{hold_found_corner}
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
wrdata ac_corner.data h
echo "trim finished"
.endc
.end
"""


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def read_target(path=TARGET_FILE):
    """Plain-number .param lines of the tester target, with every term present."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line.strip())
        if not match or match.group(2).startswith("{"):
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable value in '{line.strip()}'") from None
    missing = [name for name in TARGET_TERMS if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def hold_lines(levels, vdd):
    return "\n".join(f"alter vhold{k} dc={vdd if on else 0}" for k, on in enumerate(levels))


def write_deck(run, env):
    vdd = TRIM_VDD
    corner_vdd = float(env["SIGNOFF_VDD"])
    code_drive = []
    for k in range(BITS):
        code_drive += [f"vhold{k} hold{k} 0 dc 0",
                       f"bcode{k} drive{k} 0 v = v(select)*v(logic{k}) + (1-v(select))*v(hold{k})",
                       f"rcode{k} drive{k} code{k} 50"]
    found = [f"(c{k} gt {vdd / 2})" for k in range(BITS)]
    # control variables outlive the tran plot, vectors do not
    rails = {"": vdd, "_corner": corner_vdd}
    rails.update({f"_v{supply * 100:.0f}_": supply for supply in SUPPLY_ENDS})
    levels = "\n".join(f"let level = {rail}*(c{k} gt {vdd / 2})\nset hold{suffix}{k} = $&level"
                        for suffix, rail in rails.items() for k in range(BITS))
    hold_found = "\n".join(f"alter vhold{k} dc=$hold{k}" for k in range(BITS))
    hold_corner = "\n".join(f"alter vhold{k} dc=$hold_corner{k}" for k in range(BITS))

    # the found code at each supply end, at the corner's temperature
    supply_ends = []
    for supply in SUPPLY_ENDS:
        supply_ends += [f"alter vdd dc={supply}", f"alter vccd dc={supply}"]
        supply_ends += [f"alter vhold{k} dc=$hold_v{supply * 100:.0f}_{k}" for k in range(BITS)]
        supply_ends += ["ac dec 400 200k 13Meg", "let h = mag(v(bp)/v(vin))",
                        f"wrdata {supply_name(supply)}.data h"]
    msb_first = range(BITS - 1, -1, -1)
    text = DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, vcm=VCM, drive=DRIVE_PEAK, freq=FREQ, half=vdd / 2,
        code_pins=" ".join(f"code{k}" for k in range(BITS)),
        gate_start=FIRST_EDGE + SETTLE, gate_width=WINDOW - 1e-3, period=CLOCK_PERIOD,
        clear_start=FIRST_EDGE + 0.05, first_edge=FIRST_EDGE, half_period=CLOCK_PERIOD / 2,
        code_in_analog=" ".join(["code_in_analog"] * BITS),
        code_in_digital=" ".join(f"code_in{k}" for k in msb_first),
        code_digital=" ".join(f"code_bit{k}" for k in msb_first),
        code_analog=" ".join(f"logic{k}" for k in msb_first),
        vvp="trim_search.vvp",
        code_drive="\n".join(code_drive),
        save_code=" ".join(f"v(logic{k})" for k in range(BITS)),
        stop=STOP, read_code=READ_CODE, read_correlation=READ_CORRELATION,
        find_code="\n".join(f"meas tran c{k} find v(logic{k}) at={READ_CODE}u" for k in range(BITS)),
        code_sum=" + ".join(f"{2 ** k}*{term}" for k, term in enumerate(found)),
        levels=levels, hold_found=hold_found, hold_found_corner=hold_corner,
        supply_ends="\n".join(supply_ends),
        hold_zero=hold_lines([0] * BITS, vdd), hold_full=hold_lines([1] * BITS, vdd),
        trim_temp=TRIM_TEMP, corner_vdd=corner_vdd, corner_temp=env["SIGNOFF_TEMP"])
    (run / "trim.sp").write_text(text)


def supply_name(supply):
    return f"ac_supply_{supply * 100:.0f}"


def compile_logic(run):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(run / "trim_search.vvp"),
                             str(ROOT / "rtl" / "trim_search.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail("iverilog failed:\n" + result.stdout + result.stderr)


def check_correlation(vin_i, vin_q, bp_i, bp_q):
    """The last window must hold both senses, or the flags meant nothing."""
    vin = (vin_i ** 2 + vin_q ** 2) ** 0.5
    if vin < 0.1:
        fail(f"vin correlation {vin:.3g} V: no drive at the vin pin")
    ratio = (bp_i ** 2 + bp_q ** 2) ** 0.5 / vin
    if not 0.3 < ratio < 3:
        fail(f"bp to vin amplitude ratio {ratio:.3g} at the tester: no usable bp signal")


def echoed(log, name, count):
    match = re.search(rf"^trim {name}((?:\s+\S+){{{count}}})\s*$", log, re.M)
    if not match:
        fail(f"no '{name}' line in the ngspice log")
    try:
        return [float(word) for word in match.group(1).split()]
    except ValueError:
        fail(f"garbled '{name}' line in the ngspice log")


def main():
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(name):
            fail(f"{name} is not set")
    run = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    try:
        target = read_target()
    except measure.MeasureError as error:
        fail(str(error))

    compile_logic(run)
    write_deck(run, env)
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "trim.log").write_text(log)
    if result.returncode != 0 or "trim finished" not in log:
        fail("ngspice did not finish; see trim.log")
    if re.search(r"^\s*Error", log, re.M | re.I):
        fail("ngspice reported an error; see trim.log")

    code = int(round(echoed(log, "code", 1)[0]))
    if echoed(log, "done", 1)[0] < TRIM_VDD / 2:
        fail(f"done is low at the end of the search (code {code})")
    check_correlation(*echoed(log, "correlation", 4))

    figures = {}
    freq, (magnitude, phase) = measure.read_wrdata(run / "ac_trim.data", 2)
    figures["ac_trim"] = measure.bandpass_f0_q(freq, magnitude)
    peak_phase = float(np.interp(np.log(figures["ac_trim"][0]), np.log(freq), phase))
    for name in ["ac_code0", "ac_code127", "ac_corner"] + [supply_name(s) for s in SUPPLY_ENDS]:
        freq, (magnitude,) = measure.read_wrdata(run / f"{name}.data", 1)
        figures[name] = measure.bandpass_f0_q(freq, magnitude)
    if figures["ac_code0"][0] <= figures["ac_code127"][0]:
        fail("f0 at code 0 is not above f0 at code 127: the code runs backwards")

    print(f"trim code: {code}")
    print(f"bp phase at the trimmed peak: {peak_phase * 1e3:.1f} mrad, against "
          f"{-(target['follower_lag_rad'] + target['core_lag_rad']) * 1e3:.1f} mrad in the tester target")
    print(f"f0 at code 0 and code 127: {figures['ac_code0'][0] / 1e6:.4f} and "
          f"{figures['ac_code127'][0] / 1e6:.4f} MHz")
    print(f"f0_trim_mhz = {figures['ac_trim'][0] / 1e6:.5f}")
    print(f"f0_mhz = {figures['ac_corner'][0] / 1e6:.5f}")
    print(f"q = {figures['ac_corner'][1]:.4f}")

    low, high = (figures[supply_name(supply)] for supply in SUPPLY_ENDS)
    for supply, (f0, q) in zip(SUPPLY_ENDS, (low, high)):
        print(f"at {supply} V and {env['SIGNOFF_TEMP']} C: f0 {f0 / 1e6:.5f} MHz, Q {q:.4f}")
    print(f"f0_supply_pct = {measure.spread_pct(low[0], high[0]):.3f}")
    print(f"q_supply_pct = {measure.spread_pct(low[1], high[1]):.3f}")


if __name__ == "__main__":
    main()
