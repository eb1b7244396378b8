# ----------------------------------------------------------------------
# search.py -- tester flag and trim search on the model
# ----------------------------------------------------------------------
import pathlib
import sys

from model.biquad import F_TRIM, Biquad

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim as trim_bench  # noqa: E402

BITS = 7
CODES = range(2 ** BITS)


def phase_target():
    """The tester's bp phase target in rad, from benches/tester_target.sp."""
    terms = trim_bench.read_target()
    return -sum(terms[name] for name in trim_bench.TARGET_TERMS)


def flags(core, loads, target=None):
    """Tester flag at every code: 1 when the bp phase at 1.6 MHz leads the target."""
    target = phase_target() if target is None else target
    return [int(Biquad.at_code(core, loads, code).bp_phase(F_TRIM) > target) for code in CODES]


def search(table):
    """Successive approximation over the code, MSB first, as trim_search decides."""
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        if table[trial]:
            code = trial
    return code


def nearest_code(core, loads, target=F_TRIM):
    """Code whose model f0 lies closest to the target frequency."""
    return min(CODES, key=lambda code: abs(Biquad.at_code(core, loads, code).f0() - target))
