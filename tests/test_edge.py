# ----------------------------------------------------------------------
# test_edge.py  shaped input edges in decks, checked in ngspice
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest

from cinder_shift.cells import prepare_cell
from cinder_shift.deck import CHARGE_AFTER_S, Edge, Thresholds, edge_sum, pwl_text, render_arc_deck
from cinder_shift.kit import load_kit
from cinder_shift.sessions import Point, plan_decks
from cinder_shift.spice import THREAD_LINE, run_ngspice, trouble
from cinder_shift.waveform import EdgeShape

PS = 1e-12

# Share 0.2 at 1, 0.5 at 2 and 0.8 at 3, so the 20-80% time is 2 units
BENT = EdgeShape(((0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (3.0, 0.8), (5.0, 1.0)), "measured", "bent")


def thresholds(shape: EdgeShape, lower: float = 0.2, upper: float = 0.8, derate: float = 1.0,
               input_rise: float = 0.5, input_fall: float = 0.5) -> Thresholds:
    return Thresholds(input_rise=input_rise, input_fall=input_fall, output_rise=0.5, output_fall=0.5,
                      lower_rise=lower, lower_fall=lower, upper_rise=upper, upper_fall=upper,
                      slew_derate=derate, shape=shape)


# ----------------------------------------------------------------------
# Shaped edge by hand
# ----------------------------------------------------------------------

def test_shape_is_scaled_to_the_slew_between_its_thresholds():
    # 100 ps over 2 units is 50 ps a unit: 250 ps rail to rail, 100 ps to 50%
    levels = thresholds(BENT)
    for rising in (True, False):
        assert levels.time_scale_s(100 * PS, rising) == pytest.approx(50 * PS, rel=1e-12)
        assert levels.edge_s(100 * PS, rising) == pytest.approx(250 * PS, rel=1e-12)
        assert levels.edge_lead_s(100 * PS, rising) == pytest.approx(100 * PS, rel=1e-12)


def test_derate_and_other_thresholds_scale_the_shape():
    # 100 ps x 0.5 over 2 units; 10-90% lies at 0.5 and 4 units, 3.5 apart
    assert thresholds(BENT, derate=0.5).time_scale_s(100 * PS, True) == pytest.approx(25 * PS, rel=1e-12)
    assert thresholds(BENT, 0.1, 0.9).time_scale_s(100 * PS, True) == pytest.approx(100 * PS / 3.5, rel=1e-12)


def test_falling_edge_is_placed_by_its_own_input_threshold():
    # A 40% falling threshold is 60% of the swing traversed: 2 + 0.1 / 0.3 units
    levels = thresholds(BENT, input_rise=0.5, input_fall=0.4)
    assert levels.edge_lead_s(100 * PS, True) == pytest.approx(100 * PS, rel=1e-12)
    assert levels.edge_lead_s(100 * PS, False) == pytest.approx(50 * PS * (2 + 1 / 3), rel=1e-12)


def test_shaped_edges_follow_the_shape_from_their_start():
    levels = thresholds(BENT)
    rise = edge_sum(0, [Edge(1000 * PS, 100 * PS, True)], levels, 1.2)
    fall = edge_sum(1, [Edge(1000 * PS, 100 * PS, False)], levels, 1.2)

    # Starts 100 ps before the 50% crossing, corners 50 ps a unit apart
    corners = [0.0, 900 * PS, 950 * PS, 1000 * PS, 1050 * PS, 1150 * PS]
    assert [time for time, _ in rise] == pytest.approx(corners, abs=1e-18)
    assert [volts for _, volts in rise] == pytest.approx([0, 0, 0.24, 0.6, 0.96, 1.2], abs=1e-12)
    assert [time for time, _ in fall] == pytest.approx(corners, abs=1e-18)
    assert [volts for _, volts in fall] == pytest.approx([1.2, 1.2, 0.96, 0.6, 0.24, 0], abs=1e-12)


def test_shaped_pulse_shorter_than_its_edges_stays_below_the_rail():
    levels = thresholds(BENT)
    points = edge_sum(0, [Edge(1000 * PS, 100 * PS, True), Edge(1100 * PS, 100 * PS, False)], levels, 1.2)
    times = [time for time, _ in points]

    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert max(volts for _, volts in points) < 1.2
    assert points[-1][1] == pytest.approx(0.0, abs=1e-12)


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

MEASURE = re.compile(r"^(slew_rise|slew_fall|cross_rise|cross_fall)\s*=\s*([-+0-9.eE]+)")


def simulated_edges(tmp_path, levels: Thresholds, vdd_v: float, slew_s: float,
                    rise_s: float, fall_s: float) -> dict[str, float]:
    """ngspice's own 20-80% times and input threshold crossings of a shaped source."""
    points = edge_sum(0, [Edge(rise_s, slew_s, True), Edge(fall_s, slew_s, False)], levels, vdd_v)
    stop_s = fall_s + 2 * levels.edge_s(slew_s, False)
    lower, upper = levels.lower_rise * vdd_v, levels.upper_rise * vdd_v
    lower_fall, upper_fall = levels.lower_fall * vdd_v, levels.upper_fall * vdd_v
    deck = "\n".join([
        "* shaped input edge into a resistor",
        f"Vin in 0 pwl({pwl_text(points)})",
        "Rload in 0 10k",
        ".control",
        "set noaskquit",
        f"tran {0.1 * PS:.3e} {stop_s:.6e} 0 {1 * PS:.3e}",
        f"meas tran slew_rise trig v(in) val={lower:.6g} rise=1 targ v(in) val={upper:.6g} rise=1",
        f"meas tran slew_fall trig v(in) val={upper_fall:.6g} fall=1 targ v(in) val={lower_fall:.6g} fall=1",
        f"meas tran cross_rise when v(in)={levels.input_rise * vdd_v:.6g} rise=1",
        f"meas tran cross_fall when v(in)={levels.input_fall * vdd_v:.6g} fall=1",
        "quit",
        ".endc",
        ".end", ""])
    run = run_ngspice(deck, tmp_path, THREAD_LINE + "\n", None)
    assert run.exit_code == 0 and not trouble(run.lines), "\n".join(run.lines[-20:])
    found = dict((match.group(1), float(match.group(2)))
                 for match in map(MEASURE.match, run.lines) if match)
    assert sorted(found) == ["cross_fall", "cross_rise", "slew_fall", "slew_rise"], "\n".join(run.lines)
    return found


@pytest.mark.parametrize("kit_name, slew_s", [("ihp-sg13g2", 0.174e-9), ("sky130A", 0.1224745e-9)])
def test_source_from_the_shape_gives_its_slew_and_crossing(tmp_path, kit_name, slew_s):
    kit = load_kit(kit_name)
    levels = Thresholds.from_kit(kit)
    rise_s, fall_s = 200 * PS, 200 * PS + 6 * levels.edge_s(slew_s, True)
    found = simulated_edges(tmp_path, levels, kit.vdd_v, slew_s, rise_s, fall_s)

    # Lower-to-upper is the slew times the derate, crossings where the deck times them
    assert levels.shape.source == ("measured" if kit_name == "ihp-sg13g2" else "ramp")
    assert found["slew_rise"] == pytest.approx(slew_s * levels.slew_derate, rel=0.005)
    assert found["slew_fall"] == pytest.approx(slew_s * levels.slew_derate, rel=0.005)
    assert found["cross_rise"] == pytest.approx(rise_s, abs=0.1 * PS)
    assert found["cross_fall"] == pytest.approx(fall_s, abs=0.1 * PS)


def test_sg13g2_shape_is_not_a_ramp_of_the_same_slew():
    # The shape's tail takes longer than a ramp's, so the limits above can tell them apart
    levels = Thresholds.from_kit(load_kit("ihp-sg13g2"))
    ramp = Thresholds.from_header(load_kit("ihp-sg13g2").header)
    slew_s = 0.174e-9

    assert levels.edge_s(slew_s, True) > 2 * ramp.edge_s(slew_s, True)
    assert abs(levels.edge_lead_s(slew_s, True) - ramp.edge_lead_s(slew_s, True)) > 10 * PS
    assert np.all(np.diff(levels.shape.times) > 0)


# ----------------------------------------------------------------------
# Pin charge window of a shaped edge
# ----------------------------------------------------------------------

def test_charge_window_of_a_shaped_edge_keeps_a_ramps_span_by_hand():
    # BENT at 100 ps: 50% at 100 ps from the start; a 100 ps ramp is
    # 100 / 0.6 = 166.7 ps long and ends 83.3 ps after its 50% crossing
    levels = thresholds(BENT)
    for rising in (True, False):
        assert levels.charge_window_s(100 * PS, rising) == pytest.approx((100 + 100 / 0.6 / 2) * PS, rel=1e-12)


def test_charge_window_of_a_ramp_is_the_ramp():
    levels = thresholds(EdgeShape(((0.0, 0.0), (1.0, 1.0)), "ramp", "ramp"))
    for rising in (True, False):
        assert levels.charge_window_s(100 * PS, rising) == levels.edge_s(100 * PS, rising)


def test_swing_within_the_window_is_the_shapes_share_by_hand():
    # 183.3 ps + 10 ps over 50 ps a unit is 3.867 units: 0.8 + 0.2 x 0.867 / 2
    levels = thresholds(BENT)
    elapsed = levels.charge_window_s(100 * PS, True) + 10 * PS
    assert levels.share_after_s(100 * PS, True, elapsed) == pytest.approx(0.8 + 0.2 * (3.8667 - 3.0) / 2.0,
                                                                           abs=1e-4)
    assert levels.share_after_s(100 * PS, True, 1e-9) == 1.0
    assert levels.share_after_s(100 * PS, True, 0.0) == 0.0


def test_a_sg13g2_capacitance_run_divides_its_charge_by_the_swing_within_the_window(tmp_path):
    kit = load_kit("ihp-sg13g2")
    levels = Thresholds.from_kit(kit)
    job = prepare_cell(kit, kit.cell_name("nand3_1"), tmp_path)
    group = job.groups[0]
    point = Point(0, 0, group.index_1_s[0], group.index_2_f[0])
    (plan,) = plan_decks(job, group, [point], [0.0], "test", True, kit.session_transients)
    text = render_arc_deck(plan, kit)
    slew = group.index_1_s[0]

    window = levels.charge_window_s(slew, True) + CHARGE_AFTER_S
    swing_v = kit.vdd_v * levels.share_after_s(slew, True, window)
    # a rising input makes the output fall, so its measures carry an f
    (integral,) = [line for line in text.splitlines() if line.startswith("meas tran q0f ")]
    (echo,) = [line for line in text.splitlines() if line.startswith("echo RESULT charge") and " rise " in line]
    start = float(re.search(r"from=(\S+)", integral).group(1))
    assert float(re.search(r"to=(\S+)", integral).group(1)) - start == pytest.approx(window, rel=1e-5)
    assert float(echo.split()[-1]) == pytest.approx(swing_v, rel=1e-5)
    assert 0.8 * kit.vdd_v < swing_v < kit.vdd_v
