#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim.py -- trim search of the whole biquad, then f0 and Q
# ----------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import numpy as np  # noqa: E402
from model import blocks  # noqa: E402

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

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/ip/biquad.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vdd}

* device under test, ADC loads on every output
xdut vin vcm lp bp hp vccd {code_pins} vdd vccd 0 biquad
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
"""

# The transient holds no .ac run: an .ac after a d_cosim transient in the
# same ngspice process was seen to hang in 2 of 24 runs.
SEARCH_DECK = """\
trim search of the biquad
{circuit}
.include {root}/benches/tester.sp
.include {root}/benches/tester_target.sp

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

* code pins driven by the logic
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
echo "trim code $&code"
echo "trim done $&done_end"
echo "trim correlation $&vin_i $&vin_q $&bp_i $&bp_q"
echo "search finished"
.endc
.end
"""

# benches/code_search.sp runs first, at 27 C and 1.8 V, and leaves its code
# in vbit0 to vbit6 with the corner's supply and temperature restored.
AC_DECK = """\
f0 and Q of the biquad at the trimmed code
{circuit}
.include {root}/benches/code_search.sp

* code pins held by the tester, at vccd
{code_drive}

.control
option temp={trim_temp}
alter vdd dc={vdd}
alter vccd dc={vdd}
{held_code}
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
let p = ph(v(bp)/v(vin))
wrdata ac_trim.data h p

option temp={corner_temp}
{supply_ends}
alter vdd dc={corner_vdd}
alter vccd dc={corner_vdd}
op
let lp_offset = 1e3 * (v(lp) - v(vin))
let bp_offset = 1e3 * (v(bp) - v(vcm))
let hp_offset = 1e3 * (v(hp) - v(vcm))
echo "trim offsets $&lp_offset $&bp_offset $&hp_offset"
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
wrdata ac_corner.data h
echo "trim finished"
.endc
.end
"""

# code 0 and code 127 at the trim conditions, then the tester's code
BANK_ENDS = """\
{hold_zero}
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
wrdata ac_code0.data h
{hold_full}
ac dec 400 200k 13Meg
let h = mag(v(bp)/v(vin))
wrdata ac_code127.data h
{hold_code}"""


def end_margin(code):
    """Codes between the trimmed code and the nearer end of the bank."""
    top = 2 ** BITS - 1
    if not 0 <= code <= top:
        raise measure.MeasureError(f"code {code} is outside the bank")
    return min(code, top - code)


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


def hold_lines(code):
    return "\n".join(f"alter vbit{k} dc={(code >> k) & 1}" for k in range(BITS))


def supply_name(supply):
    return f"ac_supply_{supply * 100:.0f}"


def circuit(env, vdd):
    return CIRCUIT.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, vcm=VCM, drive=DRIVE_PEAK, freq=FREQ,
        code_pins=" ".join(f"code{k}" for k in range(BITS)))


def write_search_deck(run, env):
    vdd = TRIM_VDD
    found = [f"(c{k} gt {vdd / 2})" for k in range(BITS)]
    msb_first = range(BITS - 1, -1, -1)
    text = SEARCH_DECK.format(
        circuit=circuit(env, vdd), root=ROOT, vdd=vdd, vcm=VCM, freq=FREQ, half=vdd / 2,
        gate_start=FIRST_EDGE + SETTLE, gate_width=WINDOW - 1e-3, period=CLOCK_PERIOD,
        clear_start=FIRST_EDGE + 0.05, first_edge=FIRST_EDGE, half_period=CLOCK_PERIOD / 2,
        code_in_analog=" ".join(["code_in_analog"] * BITS),
        code_in_digital=" ".join(f"code_in{k}" for k in msb_first),
        code_digital=" ".join(f"code_bit{k}" for k in msb_first),
        code_analog=" ".join(f"logic{k}" for k in msb_first),
        vvp="trim_search.vvp",
        code_drive="\n".join(f"rcode{k} logic{k} code{k} 50" for k in range(BITS)),
        save_code=" ".join(f"v(logic{k})" for k in range(BITS)),
        stop=STOP, read_code=READ_CODE, read_correlation=READ_CORRELATION,
        find_code="\n".join(f"meas tran c{k} find v(logic{k}) at={READ_CODE}u" for k in range(BITS)),
        code_sum=" + ".join(f"{2 ** k}*{term}" for k, term in enumerate(found)),
        trim_temp=TRIM_TEMP)
    (run / "search.sp").write_text(text)


def write_ac_deck(run, env, tester_code):
    """The tester's code held where there is one, else the single-point search's.

    The bank ends and the supply ends are swept on the nominal part only,
    because no mismatch row reads them.
    """
    code_drive = []
    for k in range(BITS):
        code_drive += [f"vbit{k} bit{k} 0 dc 0",
                       f"bdrive{k} drive{k} 0 v = v(vccd)*v(bit{k})",
                       f"rcode{k} drive{k} code{k} 50"]
    held_code = ""
    supply_ends = []
    if tester_code is not None:
        held_code = BANK_ENDS.format(hold_zero=hold_lines(0), hold_full=hold_lines(2 ** BITS - 1),
                                     hold_code=hold_lines(tester_code))
        for supply in SUPPLY_ENDS:
            supply_ends += [f"alter vdd dc={supply}", f"alter vccd dc={supply}",
                            "ac dec 400 200k 13Meg", "let h = mag(v(bp)/v(vin))",
                            f"wrdata {supply_name(supply)}.data h"]
    corner_vdd = float(env["SIGNOFF_VDD"])
    text = AC_DECK.format(
        circuit=circuit(env, corner_vdd), root=ROOT, vdd=TRIM_VDD, code_drive="\n".join(code_drive),
        held_code=held_code, supply_ends="\n".join(supply_ends),
        trim_temp=TRIM_TEMP, corner_vdd=corner_vdd, corner_temp=env["SIGNOFF_TEMP"])
    (run / "trim.sp").write_text(text)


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


def searched_code(log):
    """Code left by benches/code_search.sp, a whole number of 0 to 127."""
    match = re.search(r"^trimmed code: (\d+), held at", log, re.M)
    if not match or int(match.group(1)) >= 2 ** BITS:
        fail("no readable 'trimmed code' line in the ngspice log")
    return int(match.group(1))


def simulate(run, deck):
    # benches/code_search.sp includes the target through $ROOT
    try:
        return blocks.run_deck(run, deck, env=os.environ | {"ROOT": str(ROOT)})
    except blocks.BlockError as error:
        fail(str(error))


def main():
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(name):
            fail(f"{name} is not set")
    if "SIGNOFF_SEED" not in env:
        fail("SIGNOFF_SEED is not set")
    run = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    try:
        target = read_target()
    except measure.MeasureError as error:
        fail(str(error))

    # tester transient on the nominal part only
    # A mismatch sample takes its code from the single-point search, which
    # lands within one code of the tester's (row search_match).
    tester_code = None
    if not env["SIGNOFF_SEED"]:
        compile_logic(run)
        write_search_deck(run, env)
        log = simulate(run, "search")
        tester_code = int(round(echoed(log, "code", 1)[0]))
        if echoed(log, "done", 1)[0] < TRIM_VDD / 2:
            fail(f"done is low at the end of the search (code {tester_code})")
        check_correlation(*echoed(log, "correlation", 4))

    write_ac_deck(run, env, tester_code)
    log = simulate(run, "trim")
    search_code = searched_code(log)
    code = search_code if tester_code is None else tester_code

    figures = {}
    freq, (magnitude, phase) = measure.read_wrdata(run / "ac_trim.data", 2)
    figures["ac_trim"] = measure.bandpass_f0_q(freq, magnitude)
    peak_phase = float(np.interp(np.log(figures["ac_trim"][0]), np.log(freq), phase))
    names = ["ac_corner"]
    if tester_code is not None:
        names += ["ac_code0", "ac_code127"] + [supply_name(s) for s in SUPPLY_ENDS]
    for name in names:
        freq, (magnitude,) = measure.read_wrdata(run / f"{name}.data", 1)
        figures[name] = measure.bandpass_f0_q(freq, magnitude)

    if tester_code is None:
        print(f"trim code: {code}, from the single-point search")
    else:
        if figures["ac_code0"][0] <= figures["ac_code127"][0]:
            fail("f0 at code 0 is not above f0 at code 127: the code runs backwards")
        print(f"trim code: {code}, single-point search {search_code}")
        print(f"f0 at code 0 and code 127: {figures['ac_code0'][0] / 1e6:.4f} and "
              f"{figures['ac_code127'][0] / 1e6:.4f} MHz")
        print(f"search_gap_codes = {abs(search_code - tester_code)}")
    print(f"code_end_codes = {end_margin(code)}")
    print(f"bp phase at the trimmed peak: {peak_phase * 1e3:.1f} mrad, against "
          f"{-(target['follower_lag_rad'] + target['core_lag_rad']) * 1e3:.1f} mrad in the tester target")
    # vin sits at vcm through the pad path, so every output should sit there too
    lp_offset, bp_offset, hp_offset = echoed(log, "offsets", 3)
    print(f"offset_mv = {lp_offset:.4f}")
    print(f"bp_offset_mv = {bp_offset:.4f}")
    print(f"hp_offset_mv = {hp_offset:.4f}")
    print(f"f0_trim_mhz = {figures['ac_trim'][0] / 1e6:.5f}")
    print(f"f0_mhz = {figures['ac_corner'][0] / 1e6:.5f}")
    print(f"q = {figures['ac_corner'][1]:.4f}")

    if tester_code is None:
        return
    low, high = (figures[supply_name(supply)] for supply in SUPPLY_ENDS)
    for supply, (f0, q) in zip(SUPPLY_ENDS, (low, high)):
        print(f"at {supply} V and {env['SIGNOFF_TEMP']} C: f0 {f0 / 1e6:.5f} MHz, Q {q:.4f}")
    print(f"f0_supply_pct = {measure.spread_pct(low[0], high[0]):.3f}")
    print(f"q_supply_pct = {measure.spread_pct(low[1], high[1]):.3f}")


if __name__ == "__main__":
    main()
