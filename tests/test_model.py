# ----------------------------------------------------------------------
# test_model.py -- filter model, port parameters and netlist reading
# ----------------------------------------------------------------------
import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_f0  # noqa: E402
from model import blocks, netlist  # noqa: E402
from model.biquad import Biquad, Core, Loads, ModelError, ideal_f0, ideal_q  # noqa: E402

CASES = ROOT / "tests" / "cases"
GM, R1 = 60e-6, 14.2e3


# ----------------------------------------------------------------------
# equations
# ----------------------------------------------------------------------
def test_ideal_f0_and_q_exact():
    for c1, c2 in ((6.7e-12, 6.7e-12), (5e-12, 8e-12)):
        biquad = Biquad(Core(gm=GM, r1=R1), c1, c2)
        assert biquad.f0() == pytest.approx(ideal_f0(GM, R1, c1, c2), rel=1e-6)
        assert biquad.q() == pytest.approx(ideal_q(GM, R1, c1, c2), rel=1e-6)
        assert ideal_f0(GM, R1, c1, c2) == pytest.approx(math.sqrt(GM / (R1 * c1 * c2)) / (2 * math.pi))


def test_gm_and_capacitor_order_are_caught():
    reference = Biquad(Core(gm=GM, r1=R1), 5e-12, 8e-12)
    doubled = Biquad(Core(gm=2 * GM, r1=R1), 5e-12, 8e-12)
    swapped = Biquad(Core(gm=GM, r1=R1), 8e-12, 5e-12)
    assert doubled.f0() / reference.f0() == pytest.approx(math.sqrt(2), rel=1e-6)
    assert reference.q() == pytest.approx(math.sqrt(GM * R1 * 5 / 8), rel=1e-6)
    assert swapped.q() == pytest.approx(math.sqrt(GM * R1 * 8 / 5), rel=1e-6)


def test_ideal_responses_and_signs():
    c1, c2 = 6e-12, 7e-12
    biquad = Biquad(Core(gm=GM, r1=R1), c1, c2)
    freq = np.array([1e5, 1.6e6, 5e6])
    s = 2j * math.pi * freq
    denominator = s ** 2 * R1 * c1 * c2 + s * c2 + GM
    responses = biquad.responses(freq)
    np.testing.assert_allclose(responses["bp"], s * c2 / denominator, rtol=1e-9)
    np.testing.assert_allclose(responses["lp"], -GM / denominator, rtol=1e-9)
    np.testing.assert_allclose(responses["hp"], s ** 2 * R1 * c1 * c2 / denominator, rtol=1e-9)


def nodal_solution(core, c1, c2, lead_in, lead_out, freq):
    """Independent check: element stamps on nodes vin, x, z, o with vin driven."""
    s = 2j * math.pi * freq
    nodes = {"x": 0, "z": 1, "o": 2}
    admittance = np.zeros((3, 3), complex)
    injection = np.zeros(3, complex)

    def capacitor(a, b, c):
        for one, other in ((a, b), (b, a)):
            if one in nodes:
                admittance[nodes[one], nodes[one]] += s * c
                if other in nodes:
                    admittance[nodes[one], nodes[other]] -= s * c
                elif other == "vin":
                    injection[nodes[one]] += s * c

    capacitor("vin", "z", lead_in)
    capacitor("o", "z", lead_out)
    capacitor("z", "gnd", c1)
    capacitor("o", "gnd", c2)
    # ideal conveyor: x = vin - z + o, current R1 conveyed into z, gm from z into o
    rows = np.zeros((3, 3), complex)
    rhs = np.zeros(3, complex)
    rows[0] = [1, 1, -1]
    rhs[0] = 1
    rows[1] = -admittance[1]
    rows[1, 0] += 1 / core.r1
    rhs[1] = -injection[1]
    rows[2] = -admittance[2]
    rows[2, 1] -= core.gm
    rhs[2] = -injection[2]
    return np.linalg.solve(rows, rhs)


def test_lead_capacitors_booked_at_both_nodes():
    core = Core(gm=GM, r1=R1)
    biquad = Biquad(core, 6e-12, 6.5e-12, lead_in=0.4e-12, lead_out=0.3e-12)
    for freq in (2e5, 1.6e6, 8e6):
        expected = nodal_solution(core, 6e-12, 6.5e-12, 0.4e-12, 0.3e-12, freq)
        np.testing.assert_allclose(biquad.nodes(freq)[:, 0], expected, rtol=1e-9)


def test_x_loop_raises_the_bp_peak():
    plain = Biquad(Core(gm=GM, r1=R1), 6.7e-12, 6.7e-12)
    lagging = Biquad(Core(gm=GM, r1=R1, tau_x=5e-9), 6.7e-12, 6.7e-12)
    assert lagging.f0() > plain.f0() * 1.005


def test_bad_core_values_fail():
    with pytest.raises(ModelError):
        Core(gm=float("nan"), r1=R1)
    with pytest.raises(ModelError):
        Core(gm=-GM, r1=R1)
    with pytest.raises(ModelError):
        Core(gm=GM, r1=R1, alpha=2.0)


def test_bank_capacitance_by_code():
    bits = [{"mim": 10e-15 * 2 ** k, "plate": 1e-15 * 2 ** k} for k in range(7)]
    loads = Loads(fixed=1e-12, bits=bits)
    off = sum(bit["mim"] * bit["plate"] / (bit["mim"] + bit["plate"]) for bit in bits)
    assert loads.bank(0) == pytest.approx(1e-12 + off)
    assert loads.bank(127) == pytest.approx(1e-12 + 1270e-15)
    assert loads.bank(64) - loads.bank(0) == pytest.approx(640e-15 - 64e-15 / 11)
    with pytest.raises(ModelError):
        loads.bank(128)


# ----------------------------------------------------------------------
# parameters from port runs
# ----------------------------------------------------------------------
KNOWN = dict(r1=10e3, rx=10.0, beta1=0.99, beta2=1.01, beta3=0.98, alpha=0.97, tau_x=5e-9,
             c_x=100e-15, gm=50e-6, tau_gm=1e-9, g_z=1e-6, g_o=2e-6, c_z=100e-15, c_o=50e-15,
             c_y2=40e-15, c_y3=30e-15, c_bp_in=70e-15, c_lp_in=60e-15, tau_bp=3e-9, tau_lp=8e-9,
             tau_hp=14e-9, l_ret=10e-6)


def synthetic_ports(known):
    """Port values that the equations give for known parameters."""
    ports = {}
    for label, freq in (("low", blocks.LOW), ("f0", blocks.F0)):
        w = 2 * math.pi * freq
        s = 1j * w
        k = known["r1"] / (known["r1"] + known["rx"])
        z1 = known["r1"] + s * known["l_ret"]
        lag = 1 / (1 + s * known["tau_x"])
        values = {run: dict.fromkeys(blocks.PROBES, 0j) for run in blocks.RUNS}
        for run, gain in (("y1", known["beta1"]), ("y2", -known["beta2"]), ("y3", known["beta3"])):
            vx = gain * k * lag
            values[run]["vx"] = vx
            values[run]["ir1"] = vx / z1
            values[run]["iz"] = known["alpha"] * (vx / z1 + s * known["c_x"] * vx)
            values[run]["vhp"] = vx / (1 + s * known["tau_hp"])
        values["y2"]["iy2"] = -s * known["c_y2"]
        values["y3"]["iy3"] = -s * known["c_y3"]
        values["z"]["iz"] = -(known["g_z"] + s * known["c_z"])
        values["z"]["io"] = -known["gm"] / (1 + s * known["tau_gm"])
        values["z"]["ibp"] = s * known["c_bp_in"]
        values["z"]["vbp"] = 1 / (1 + s * known["tau_bp"])
        values["o"]["io"] = -(known["g_o"] + s * known["c_o"])
        values["o"]["ilp"] = s * known["c_lp_in"]
        values["o"]["vlp"] = 1 / (1 + s * known["tau_lp"])
        values["x"]["vx"] = 1 / (1 / known["rx"] + 1 / z1)
        for run, probes in values.items():
            for name, number in probes.items():
                ports[run, label, name] = complex(number)
    return ports


def test_parameters_recover_known_values():
    found = blocks.parameters(synthetic_ports(KNOWN))
    for name, expected in KNOWN.items():
        if name == "l_ret":
            continue
        assert found[name] == pytest.approx(expected, rel=2e-3), name
    assert blocks.core(found).l_ret == pytest.approx(KNOWN["l_ret"], rel=2e-3)


def test_port_log_reading():
    text = (CASES / "model_ports.log").read_text()
    ports = blocks.read_ports(text, ["corner"])
    assert ports["corner"]["z", "low", "io"] == complex(-6.0e-05, 1.0e-07)
    with pytest.raises(blocks.BlockError):
        blocks.read_ports(text, ["corner", "trim"])
    missing = "\n".join(line for line in text.splitlines() if " z low io " not in line)
    with pytest.raises(blocks.BlockError):
        blocks.read_ports(missing, ["corner"])
    garbled = text.replace("port corner z low io -6e-05", "port corner z low io -6e-0x5")
    with pytest.raises(blocks.BlockError):
        blocks.read_ports(garbled, ["corner"])


# ----------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------
PAIR_TOP = """.subckt biquad vin vcm lp bp hp code0 code1 code2 code3 code4 code5 code6 vdd vccd vss
xcaps z o code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 vss cap_pair $ C1 and C2
cw_z z vss 40f
cw_o o vss 40f
.ends biquad
"""


def test_port_body_follows_the_top_level():
    top = (ROOT / "ip" / "biquad.sp").read_text()
    body = netlist.port_body(top)
    assert any(line.startswith("xcore y1 y2 y3 x x zc oc vcm_rc r1m ") for line in body)
    assert not any(line.split()[0] in ("xcaps", "cw_z", "xbuf0") for line in body)
    noise = netlist.noise_body(top)
    assert any(line.startswith("xcore y1 y2 y3 x x zc oc refq r1m ") for line in noise)
    with pytest.raises(netlist.NetlistError):
        netlist.port_body(top.replace("xcore vin z o x x z o", "xcore vin z o x x o z"))
    with pytest.raises(netlist.NetlistError):
        netlist.port_body(top.replace("xcaps z o", "xcap z o"))


def test_mim_from_kit_header(tmp_path):
    parameters = tmp_path / "parameters_cap_nom.spice"
    parameters.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x\n"
                          ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + y\n")
    header = f".include {parameters}\n"
    kit = netlist.kit_mim(header)
    assert kit == pytest.approx((2e-15, 0.15))
    assert netlist.mim({"w": "14", "l": "14"}, kit) == pytest.approx(2e-15 * 14.15 ** 2)
    with pytest.raises(netlist.NetlistError):
        netlist.kit_mim(".include /nokit/libs.tech/combined/continuous/parameters_cap_nom.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.kit_mim("* no capacitor corner\n")


def test_banks_from_the_generated_netlist():
    text = (ROOT / "ip" / "cap_pair.sp").read_text()
    banks = netlist.pair(text, (2e-15, 0.15))
    unit = 2e-15 * (4.14 + 0.15) ** 2
    assert sorted(banks) == [1, 2]
    for fixed, bits in banks.values():
        assert fixed == pytest.approx(4 * 2e-15 * (22.24 + 0.15) ** 2 + 20e-15)
        for k, bit in enumerate(bits):
            assert bit["mim"] == pytest.approx(2 ** k * unit)
            assert bit["plate"] == pytest.approx(2 ** k * (0.966e-15 + 0.475e-15), rel=0.01)
    assert netlist.bank(text, (2e-15, 0.15)) == banks[1]


def test_banks_read_apart():
    text = (ROOT / "ip" / "cap_pair.sp").read_text()
    # one unit of C2's bit 6 moved to bit 5, so bank 2 alone changes
    moved = text.replace("XU00_01 top2     plate2_6", "XU00_01 top2     plate2_5")
    assert moved != text
    banks = netlist.pair(moved, (2e-15, 0.15))
    assert banks[1] == netlist.pair(text, (2e-15, 0.15))[1]
    assert banks[2][1][6]["mim"] < banks[2][1][5]["mim"] * 2
    with pytest.raises(netlist.NetlistError):
        netlist.bank(moved, (2e-15, 0.15))


@pytest.mark.parametrize("old, new", [
    ("XU00_00 top1     plate1_6", "XU00_00 top1     plate9_6"),
    ("XU00_00 top1     plate1_6", "XU00_00 top1     plate1_7"),
    ("XU00_00 top1     plate1_6", "XU00_00 top2     plate1_6"),
    ("XFL0    top1", "XFL0    top3"),
    ("XS1_3   plate1_3 b3", "XS1_3   plate1_3 b4"),
    ("CWT2    top2     vss      20.00f", "CWT2    top2     vss      20.00q"),
    ("CWB2_4  plate2_4 vss", "RWB2_4  plate2_4 vss"),
    (".ends cap_pair", ""),
    (".subckt cap_pair top1", ".subckt cap_bank top1"),
])
def test_garbled_pair_fails(old, new):
    text = (ROOT / "ip" / "cap_pair.sp").read_text()
    assert old in text
    with pytest.raises(netlist.NetlistError):
        netlist.pair(text.replace(old, new, 1), (2e-15, 0.15))


def test_missing_bit_fails():
    text = (ROOT / "ip" / "cap_pair.sp").read_text()
    kept = [line for line in text.splitlines() if not line.startswith(("XU07_07", "XS1_0", "CWB1_0"))]
    with pytest.raises(netlist.NetlistError):
        netlist.pair("\n".join(kept), (2e-15, 0.15))


def test_pair_instance_on_z_and_o():
    top = PAIR_TOP
    kit = (2e-15, 0.15)
    found = netlist.top_capacitors(top, kit)
    assert found["wire_z"] == pytest.approx(40e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.top_capacitors(top.replace("xcaps z o", "xcaps o z"), kit)
    with pytest.raises(netlist.NetlistError):
        netlist.top_capacitors(top.replace("vss cap_pair", "vss cap_bank"), kit)
    with pytest.raises(netlist.NetlistError):
        netlist.top_capacitors(top.replace("xcaps z", "xbank1 z"), kit)


# ----------------------------------------------------------------------
# bench figures
# ----------------------------------------------------------------------
def test_error_is_a_magnitude_in_both_directions():
    assert model_f0.error_pct(1.62e6, 1.60e6) == pytest.approx(1.25)
    assert model_f0.error_pct(1.58e6, 1.60e6) == pytest.approx(1.25)
    assert model_f0.error_pct(3.2e6, 1.6e6) == pytest.approx(100)
    with pytest.raises(measure.MeasureError):
        model_f0.error_pct(0.0, 1.6e6)


def test_found_code_reading():
    assert model_f0.found_code("x\ntrimmed code: 49, held at 1.8 V and 27 C\n") == 49
    with pytest.raises(measure.MeasureError):
        model_f0.found_code("no search here\n")
    with pytest.raises(measure.MeasureError):
        model_f0.found_code("trimmed code: 130, held at 1.8 V and 27 C\n")


# ----------------------------------------------------------------------
# noise and search
# ----------------------------------------------------------------------
def test_transimpedance_at_low_frequency():
    biquad = Biquad(Core(gm=GM, r1=R1), 6e-12, 6e-12)
    assert biquad.transimpedance(1.0, "z")[0] == pytest.approx(-R1, rel=1e-6)
    assert biquad.transimpedance(1.0, "o")[0] == pytest.approx(1 / GM, rel=1e-6)


def test_noise_shares_known_answers():
    from model.biquad import integrated
    biquad = Biquad(Core(gm=GM, r1=R1), 6e-12, 6e-12)
    freq = np.linspace(10.0, 1000.0, 50)
    zero = np.zeros(freq.size)
    sources = {"freq": freq, "ddccta_z": np.full(freq.size, 1e-12), "ddccta_o": zero, "vcm_follower": zero,
               "reference": zero, "lp_follower": np.full(freq.size, 10e-9)}
    shares = biquad.noise(sources)
    assert integrated(freq, shares["lp_follower"]) == pytest.approx(10e-9 * math.sqrt(990.0), rel=1e-9)
    # far below f0, a current at z appears at lp through R1
    assert shares["ddccta_z"][0] == pytest.approx((1e-12 * R1) ** 2, rel=1e-4)
    assert np.all(shares["ddccta_o"] == 0) and "r1" not in shares


def test_noise_files_must_be_whole(tmp_path):
    for name in blocks.NOISE_OUTPUTS:
        rows = "".join(f"{1e3 * 1.5 ** k:.6e} 1.0e-08\n" for k in range(12))
        (tmp_path / f"noise_{name}.data").write_text(rows)
    found = blocks.read_noise(tmp_path)
    assert len(found["freq"]) == 12 and found["lp_follower"][0] == pytest.approx(1e-8)
    (tmp_path / "noise_reference.data").write_text("1.0e3 -1.0e-08\n" * 12)
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(tmp_path)
    (tmp_path / "noise_reference.data").write_text("1.0e3 garbled\n" * 12)
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(tmp_path)
    (tmp_path / "noise_reference.data").unlink()
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(tmp_path)


def test_search_ends_on_the_last_raised_flag():
    from model import search
    for answer in (0, 1, 49, 64, 126, 127):
        table = [1 if code <= answer else 0 for code in range(128)]
        assert search.search(table) == answer
    assert search.search([0] * 128) == 0
    assert search.search([1] * 128) == 127


def test_flags_follow_f0_against_the_target():
    from model import search
    core = Core(gm=GM, r1=R1, tau_bp=4.75e-9)  # the lag that the tester target holds
    bits = [{"mim": 36e-15 * 2 ** k, "plate": 1.4e-15 * 2 ** k} for k in range(7)]
    loads = Loads(fixed=4.0e-12, bits=bits)
    table = search.flags(core, loads)
    assert all(a >= b for a, b in zip(table, table[1:]))
    code = search.search(table)
    f0 = Biquad.at_code(core, loads, code).f0()
    assert 1.58e6 < f0 < 1.62e6
    assert abs(code - search.nearest_code(core, loads)) <= 1
    assert search.phase_target() == pytest.approx(-0.0557, abs=1e-6)


# ----------------------------------------------------------------------
# operating-point logs
# ----------------------------------------------------------------------
def test_operating_point_after_a_later_stepping_method_is_clean():
    assert blocks.clean_operating_point((CASES / "op_logs" / "true_gmin.log").read_text())
    assert blocks.clean_operating_point("Doing analysis at TEMP = 27.000000\nmargin finished\n")


def test_operating_point_fallbacks_and_errors_are_not_clean():
    assert not blocks.clean_operating_point((CASES / "op_logs" / "transient_op.log").read_text())
    assert not blocks.clean_operating_point((CASES / "op_logs" / "last_failed.log").read_text())
    assert not blocks.clean_operating_point("Warning: singular matrix:  check node x\n")
    assert not blocks.clean_operating_point("Error: Transient op failed, timestep too small\n")


# ----------------------------------------------------------------------
# lead MIMs inside the core
# ----------------------------------------------------------------------
def with_leads(ports, lead_in, lead_out):
    """Port values as the port deck reads them with the leads in the core."""
    found = dict(ports)
    for label, freq in (("low", blocks.LOW), ("f0", blocks.F0)):
        s = 2j * math.pi * freq
        found["y1", label, "iz"] += s * lead_in
        found["z", label, "iz"] -= s * (lead_in + lead_out)
        found["o", label, "iz"] += s * lead_out
        found["o", label, "io"] -= s * lead_out
        found["z", label, "io"] += s * lead_out
    return found


def test_parameters_without_the_core_leads():
    ports = with_leads(synthetic_ports(KNOWN), 0.4e-12, 0.3e-12)
    found = blocks.parameters(ports, leads=(0.4e-12, 0.3e-12))
    for name, expected in KNOWN.items():
        if name != "l_ret":
            assert found[name] == pytest.approx(expected, rel=2e-3), name
    # left in, the leads read as capacitance at z and a wrong c_x
    kept = blocks.parameters(ports)
    assert kept["c_z"] == pytest.approx(KNOWN["c_z"] + 0.7e-12, rel=2e-3)
    swapped = blocks.parameters(ports, leads=(0.3e-12, 0.4e-12))
    assert abs(swapped["c_o"] - KNOWN["c_o"]) > 0.5 * KNOWN["c_o"]


def test_lead_mims_are_read_from_the_core():
    core = """.subckt ddccta y1 y2 y3 x xs z o ref r1_return hp_feed ib_ddcc ib_ota vdd vss
xl1 y1 z sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xl2 o  z sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc gp cz sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xr1 x r1_return vss sky130_fd_pr__res_high_po_0p35 l=13.3
.ends ddccta
"""
    top = PAIR_TOP.replace("cw_o o vss 40f", "cw_o o vss 30f")
    kit = (2e-15, 0.0)
    found = netlist.top_capacitors(top, kit, core)
    assert found["lead_in"] == pytest.approx(2e-15 * 196)
    assert found["lead_out"] == pytest.approx(2e-15 * 100)
    assert found["wire_z"] == pytest.approx(40e-15) and found["wire_o"] == pytest.approx(30e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.top_capacitors(top, kit, core.replace("xl2 o  z", "xl2 z  o"))
    with pytest.raises(netlist.NetlistError):
        netlist.top_capacitors(top, kit, core.replace("xr1 x", "xl3 y1 z sky130_fd_pr__cap_mim_m3_1 w=3 l=3\nxr1 x"))
    with pytest.raises(netlist.NetlistError):
        netlist.top_capacitors(top.replace("cw_o", "cw_q"), kit, core)
