# ----------------------------------------------------------------------
# test_vth_check.py  gate-source ageing against the model's vth0
# ----------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from cinder_shift import PROJECT_ROOT, vth_check
from cinder_shift.kit import load_kit
from cinder_shift.netlist import GATE_SUFFIX, build_netlist, pmos_gate_count
from cinder_shift.vth_check import (
    Delays,
    VthCheckError,
    constant_current_threshold,
    judge,
    run_vth_check,
    value_for_shift,
)

CASES  = PROJECT_ROOT / "tests" / "cases" / "vth_check"
INV_8  = "sky130_fd_sc_hd__inv_8"
FRESH  = Delays(rise_s=90e-12, fall_s=50e-12)


def shifted(rise_ps: float, fall_ps: float) -> Delays:
    return Delays(FRESH.rise_s + rise_ps * 1e-12, FRESH.fall_s + fall_ps * 1e-12)


# ----------------------------------------------------------------------
# Constant-current threshold
# ----------------------------------------------------------------------

def test_threshold_is_interpolated_between_the_bracketing_points():
    # 5.5e-7 A lies between 1e-7 A at 0.2 V and 1e-6 A at 0.3 V:
    # 0.2 + (5.5e-7 - 1e-7) / (1e-6 - 1e-7) x 0.1 = 0.2 + 0.5 x 0.1 = 0.25 V
    vgs_v = [0.0, 0.1, 0.2, 0.3, 0.4]
    current_a = [1e-9, 1e-8, 1e-7, 1e-6, 1e-5]

    assert constant_current_threshold(vgs_v, current_a, 5.5e-7) == pytest.approx(0.25, abs=1e-12)


def test_sweep_that_never_reaches_the_current_fails():
    with pytest.raises(VthCheckError, match="never reaches"):
        constant_current_threshold([0.0, 0.1, 0.2], [1e-9, 1e-8, 1e-7], 5.5e-7)


@pytest.mark.parametrize("vgs_v, current_a", [
    ([0.0, 0.1, 0.2, 0.3], [1e-9, math.nan, 1e-7, 1e-6]),
    ([0.0, math.nan, 0.2, 0.3], [1e-9, 1e-8, 1e-7, 1e-6]),
    ([0.0, 0.2, 0.1, 0.3], [1e-9, 1e-8, 1e-7, 1e-6]),
    ([0.0, 0.1, 0.2], [1e-9, 1e-8, 1e-7, 1e-6]),
])
def test_garbled_sweep_fails(vgs_v, current_a):
    with pytest.raises(VthCheckError, match="threshold sweep"):
        constant_current_threshold(vgs_v, current_a, 5.5e-7)


# ----------------------------------------------------------------------
# Parameter value for a shift
# ----------------------------------------------------------------------

def test_value_is_interpolated_from_hand_pairs():
    # 0.100 V lies halfway between 0.06 V at -0.02 and 0.14 V at -0.04
    pairs = [(-0.04, 0.14), (0.0, 0.0), (-0.02, 0.06)]

    assert value_for_shift(pairs, 0.100) == pytest.approx(-0.03, abs=1e-12)


def test_target_outside_the_scan_fails():
    with pytest.raises(VthCheckError, match="outside the scanned"):
        value_for_shift([(0.0, 0.0), (-0.02, 0.06), (-0.04, 0.14)], 0.150)


def test_shift_that_turns_back_fails():
    with pytest.raises(VthCheckError, match="one way"):
        value_for_shift([(0.0, 0.0), (-0.02, 0.06), (-0.04, 0.05)], 0.055)


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gate_ps, model_ps", [(10.0, 7.6), (7.6, 10.0)])
def test_rise_increases_just_inside_a_quarter_agree(gate_ps, model_ps):
    assert judge(FRESH, shifted(gate_ps, 0.0), shifted(model_ps, 0.0)) == []


@pytest.mark.parametrize("gate_ps, model_ps", [(10.0, 7.4), (7.4, 10.0)])
def test_rise_increases_just_past_a_quarter_fail(gate_ps, model_ps):
    reasons = judge(FRESH, shifted(gate_ps, 0.0), shifted(model_ps, 0.0))

    assert len(reasons) == 1
    assert "rise increases differ" in reasons[0]


def test_fall_changes_past_a_quarter_but_within_a_picosecond_agree():
    # 0.8 ps apart is more than a quarter of 2.0 ps
    assert judge(FRESH, shifted(10.0, -2.0), shifted(10.0, -1.2)) == []


def test_fall_changes_past_a_quarter_and_a_picosecond_fail():
    # 1.1 ps apart is more than 1 ps and more than a quarter of 4.0 ps
    reasons = judge(FRESH, shifted(10.0, -4.0), shifted(10.0, -2.9))

    assert len(reasons) == 1
    assert "fall changes differ" in reasons[0]


@pytest.mark.parametrize("shift_mv, passes", [(101.99, True), (102.01, False), (98.01, True), (97.99, False)])
def test_confirmed_shift_just_inside_and_past_two_millivolts(shift_mv, passes):
    reasons = vth_check.shift_reasons("sw_vth0_x", "-0.035", shift_mv * 1e-3, 0.100)
    assert (reasons == []) is passes


def test_rise_that_does_not_grow_fails():
    reasons = judge(FRESH, shifted(-1.0, 0.0), shifted(-1.0, 0.0))

    assert len(reasons) == 1
    assert "does not grow" in reasons[0]


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


@pytest.mark.parametrize("name, words", [
    ("missing.sp",     "not found"),
    ("no_sources.sp",  "holds no gate source"),
    ("garbled.sp",     "cannot read device line"),
    ("mixed_sizes.sp", "PMOS X2 differs in model or size"),
])
def test_unusable_netlist_fails_before_ngspice(kit, tmp_path, name, words):
    with pytest.raises(VthCheckError, match=words):
        run_vth_check(kit, CASES / name, tmp_path)
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------
# Live runs
# ----------------------------------------------------------------------

def gate_sources_on_nmos(text: str, kit) -> str:
    """The aged netlist with every gate source moved from a PMOS onto an NMOS."""
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5] in kit.pmos_models:
            words[2] = words[2].split(GATE_SUFFIX)[0]
        elif len(words) > 5 and words[0].startswith("X") and words[5] in kit.nmos_models:
            words[2] = f"{words[2]}{GATE_SUFFIX}{moved}"
            moved += 1
        lines.append(" ".join(words) if words else line)
    assert moved == pmos_gate_count(text)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def inv_8(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("sky130A")
    netlist = build_netlist(kit, INV_8, build / "netlists" / f"{INV_8}.sp", build / "extract" / INV_8)
    return SimpleNamespace(build=build, netlist=netlist)


def test_gate_source_matches_the_model_threshold(kit, inv_8):
    check = run_vth_check(kit, inv_8.netlist, inv_8.build)

    assert check.passed, check.reasons
    assert check.reasons == []
    assert abs(check.threshold_shift_v - 0.100) <= 0.002
    for run in ("threshold", "delay"):
        assert (inv_8.build / "runs" / "vth_check" / run / "ngspice.log").is_file()


def test_gate_sources_on_the_nmos_fail(kit, inv_8, tmp_path):
    fault = tmp_path / f"{INV_8}.sp"
    fault.write_text(gate_sources_on_nmos(inv_8.netlist.read_text(), kit))

    check = run_vth_check(kit, fault, tmp_path / "build")

    assert not check.passed
    assert any("rise" in reason for reason in check.reasons)
