# ----------------------------------------------------------------------
# test_cap_bank.py -- trim bank generator, window and array
# ----------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("cap_bank", ROOT / "ip" / "cap_bank.py")
cap_bank = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cap_bank)

NOMINAL = (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor\n"
           ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor\n")
RESCAP = ".param\n+ camimc=  2.00e-15  ; Units: farad/micrometer^2\n"


@pytest.fixture(scope="module")
def kit():
    return cap_bank.read_kit()


@pytest.fixture(scope="module")
def design(kit):
    return cap_bank.size(kit)


# ----------------------------------------------------------------------
# kit parameters
# ----------------------------------------------------------------------
def test_reads_corner_terms():
    ca, dw = cap_bank.read_corner(NOMINAL.replace("0.0}", "2.3e-16}", 1)
                                  .replace("corner_factor*0.0}", "corner_factor*9.5e-08}"),
                                  RESCAP.replace("2.00", "2.23"))
    assert ca == pytest.approx(2.23e-15)
    assert dw == pytest.approx(0.245)


def test_kit_corners_in_order(kit):
    assert kit["high"][0] > kit["typical"][0] > kit["low"][0]
    assert kit["high"][1] > kit["typical"][1] > kit["low"][1]
    assert kit["typical"] == pytest.approx((2.0e-15, 0.15))


@pytest.mark.parametrize("text", [
    "",
    NOMINAL.replace("sw_cap_mim_dw", "sw_cap_mim_xx"),
    NOMINAL.replace("{2e-15+", "{2e-15 x+"),
    NOMINAL.replace("{2e-15+", "{2e-12+"),
    NOMINAL.replace("{1.5e-07+", "{1.5e-05+"),
])
def test_garbled_parameters_fail(text):
    with pytest.raises(ValueError):
        cap_bank.read_corner(text, RESCAP)


def test_mismatched_rescap_fails():
    with pytest.raises(ValueError):
        cap_bank.read_corner(NOMINAL, RESCAP.replace("2.00e-15", "2.23e-15"))
    with pytest.raises(ValueError):
        cap_bank.read_corner(NOMINAL, "camimc = \n")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(OSError):
        cap_bank.read_kit(str(tmp_path))


# ----------------------------------------------------------------------
# window
# ----------------------------------------------------------------------
def test_window_holds(kit, design):
    assert cap_bank.window_failures(kit, design) == []


def test_window_catches_small_unit(kit, design):
    half = {"unit": design["unit"] / 2 ** 0.5, "fixed": design["fixed"]}
    failures = cap_bank.window_failures(kit, half)
    assert any("C(122) at cap low" in failure for failure in failures)
    assert not any("C(5) at cap high" in failure for failure in failures)


def test_window_catches_large_fixed(kit, design):
    large = {"unit": design["unit"], "fixed": design["fixed"] * 1.05}
    failures = cap_bank.window_failures(kit, large)
    assert any("C(5) at cap high" in failure for failure in failures)
    assert not any("C(122) at cap low" in failure for failure in failures)


def test_unit_edge_term_spread(kit, design):
    # the small unit must spread further than the fixed plates at cap low
    unit = cap_bank.mim(kit["low"], design["unit"]) / cap_bank.mim(kit["typical"], design["unit"])
    fixed = cap_bank.mim(kit["low"], design["fixed"]) / cap_bank.mim(kit["typical"], design["fixed"])
    assert unit < fixed < 0.9


def test_code_direction_and_centre(kit, design):
    values = [cap_bank.node_capacitance(code, kit["typical"], design) for code in range(128)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    assert 40 <= cap_bank.centre_code(kit["typical"], design) <= 60


# ----------------------------------------------------------------------
# array placement
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def sites():
    return cap_bank.placement()


def test_placement_holds(sites):
    assert cap_bank.placement_failures(sites, cap_bank.fixed_placement()) == []


def test_every_group_point_symmetric(sites):
    for site, owner in sites.items():
        if owner[1] not in (None, 0):
            assert sites[cap_bank.mirror(site)] == owner


def test_banks_interleave(sites):
    # every unit's four neighbours belong to the other bank or are dummies
    for (row, column), (bank, _) in sites.items():
        for neighbour in ((row + 1, column), (row, column + 1)):
            if bank is not None and sites.get(neighbour, (None,))[0] is not None:
                assert sites[neighbour][0] != bank


def test_fixed_plates_common_centroid():
    plates = cap_bank.fixed_placement()
    assert sorted(plates.values()) == [1] * cap_bank.FIXED_PLATES + [2] * cap_bank.FIXED_PLATES
    for bank in cap_bank.BANKS:
        assert plates[("left", 0)] == plates[("right", 3)]
        assert [plates[("left", slot)] for slot in range(4)] != [bank] * 4


def test_each_bank_is_the_binary_bank(sites):
    plates = cap_bank.fixed_placement()
    for bank in cap_bank.BANKS:
        assert cap_bank.bank_counts(sites, plates, bank) == (4, [2 ** bit for bit in range(7)])


def test_placement_catches_a_moved_unit(sites):
    plates = cap_bank.fixed_placement()
    moved = dict(sites)
    bit6 = next(site for site, owner in sites.items() if owner == (1, 6))
    bit5 = next(site for site, owner in sites.items() if owner == (1, 5))
    moved[bit6], moved[bit5] = sites[bit5], sites[bit6]
    failures = cap_bank.placement_failures(moved, plates)
    assert any("bank 1 bit 6: centroid" in failure for failure in failures)
    assert any("bank 1 bit 5: centroid" in failure for failure in failures)


def test_placement_catches_a_bank_swap(sites):
    plates = dict(cap_bank.fixed_placement())
    plates[("left", 0)], plates[("left", 1)] = plates[("left", 1)], plates[("left", 0)]
    failures = cap_bank.placement_failures(sites, plates)
    assert any("fixed plates off the centre" in failure for failure in failures)
    assert sites[(0, 0)] == (1, 6) and sites[(0, 1)] == (2, 6)
    swapped = dict(sites)
    swapped[(0, 0)], swapped[(0, 1)] = sites[(0, 1)], sites[(0, 0)]
    failures = cap_bank.placement_failures(swapped, cap_bank.fixed_placement())
    assert any("off the bank's checkerboard" in failure for failure in failures)


# ----------------------------------------------------------------------
# committed netlist
# ----------------------------------------------------------------------
def test_netlist_matches_generator(kit, design, sites):
    text = cap_bank.render(kit, design, sites, cap_bank.fixed_placement())
    assert (ROOT / "ip" / "cap_pair.sp").read_text() == text
    assert "generated by ip/cap_bank.py" in text.splitlines()[1]


def test_netlist_follows_the_placement(sites):
    text = (ROOT / "ip" / "cap_pair.sp").read_text()
    units = re.findall(r"^XU(\d\d)_(\d\d) +top(\d) +plate(\d)_(\d) +sky130_fd_pr__cap_mim_m3_1", text, re.MULTILINE)
    assert len(units) == 254
    placed = [(int(row), int(column)) for row, column, *_ in units]
    assert placed == sorted(placed)
    for row, column, top, bank, bit in units:
        assert top == bank
        assert sites[(int(row), int(column))] == (int(bank), int(bit))
    dummies = re.findall(r"^XD(\d\d)_(\d\d) +vss +vss ", text, re.MULTILINE)
    assert {(int(row), int(column)) for row, column in dummies} == set(cap_bank.DUMMY_SITES)


def test_netlist_structure():
    text = (ROOT / "ip" / "cap_pair.sp").read_text()
    assert ".subckt cap_pair top1 top2 b0 b1 b2 b3 b4 b5 b6 vss" in text
    assert not re.search(r"\bm\s*=", text)
    sizes = set(re.findall(r"^XU\S+ .* w=(\S+) l=(\S+)", text, re.MULTILINE))
    assert len(sizes) == 1
    for bank in (1, 2):
        fixed = re.findall(rf"^XF[LR]\d +top{bank} +vss +sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)",
                           text, re.MULTILINE)
        assert len(fixed) == 4 and len(set(fixed)) == 1 and fixed[0][0] == fixed[0][1]
        assert 8.0 <= float(fixed[0][0]) <= 30.0
        assert re.search(rf"^CWT{bank} +top{bank} +vss +20.00f", text, re.MULTILINE)
        for bit in range(7):
            switches = re.findall(rf"^XS{bank}_(\d) +plate{bank}_{bit} +b(\d) +vss +vss +sky130_fd_pr__nfet_01v8 "
                                  rf"w=(\S+)", text, re.MULTILINE)
            assert len(switches) == 1
            assert switches[0][:2] == (str(bit), str(bit))
            assert float(switches[0][2]) == pytest.approx(0.5 * 2 ** bit)


def test_check_fails_on_an_edited_netlist(tmp_path, monkeypatch):
    edited = tmp_path / "cap_pair.sp"
    original = (ROOT / "ip" / "cap_pair.sp").read_text()
    edited.write_text(re.sub(r"(?m)^(XU\S+ .* w=)(\S+)", lambda found: found.group(1) + "9.99", original, count=1))
    assert edited.read_text() != original
    monkeypatch.setattr(cap_bank, "NETLIST", edited)
    assert cap_bank.main(["--check"]) == 1
    monkeypatch.setattr(cap_bank, "NETLIST", tmp_path / "missing.sp")
    assert cap_bank.main(["--check"]) == 1
