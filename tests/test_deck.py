# ----------------------------------------------------------------------
# test_deck.py  input ramps, templates and arc deck layout
# ----------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cinder_shift import deck
from cinder_shift.deck import DeckError, Edge, Thresholds, ramp_sum, render_arc_deck, render_template
from cinder_shift.kit import load_kit
from cinder_shift.sweep import Point, plan_decks, prepare_cell

VDD_V = 1.8


def thresholds(lower: float, upper: float, derate: float, input_rise: float = 0.5,
               input_fall: float = 0.5) -> Thresholds:
    return Thresholds(input_rise=input_rise, input_fall=input_fall, output_rise=0.5, output_fall=0.5,
                      lower_rise=lower, lower_fall=lower, upper_rise=upper, upper_fall=upper,
                      slew_derate=derate)


def crossing_s(points, level_v: float, rising: bool) -> float:
    """First time a PWL passes level_v in the given direction."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level_v <= v1) if rising else (v0 > level_v >= v1):
            return t0 + (level_v - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"PWL never crosses {level_v} V")


# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------

def test_ramp_20_80_full_derate():
    # 100 ps x 1.0 / (0.8 - 0.2) = 166.67 ps rail to rail
    ramp = thresholds(0.2, 0.8, 1.0).ramp_s(100e-12, True)

    assert ramp == pytest.approx(100e-12 / 0.6, rel=1e-12)
    assert ramp == pytest.approx(166.6667e-12, rel=1e-6)


def test_ramp_30_70_half_derate():
    # 100 ps x 0.5 / (0.7 - 0.3) = 125 ps rail to rail
    assert thresholds(0.3, 0.7, 0.5).ramp_s(100e-12, False) == pytest.approx(125e-12, rel=1e-12)


def test_ramp_picks_its_own_edge():
    rise_30_70 = Thresholds(0.5, 0.5, 0.5, 0.5, lower_rise=0.3, lower_fall=0.2,
                            upper_rise=0.7, upper_fall=0.8, slew_derate=0.5)
    fall_30_70 = Thresholds(0.5, 0.5, 0.5, 0.5, lower_rise=0.2, lower_fall=0.3,
                            upper_rise=0.8, upper_fall=0.7, slew_derate=0.5)

    # 100 ps x 0.5 / 0.4 = 125 ps, and 100 ps x 0.5 / 0.6 = 83.33 ps
    assert rise_30_70.ramp_s(100e-12, True) == pytest.approx(125e-12, rel=1e-12)
    assert rise_30_70.ramp_s(100e-12, False) == pytest.approx(50e-12 / 0.6, rel=1e-12)
    assert fall_30_70.ramp_s(100e-12, True) == pytest.approx(50e-12 / 0.6, rel=1e-12)
    assert fall_30_70.ramp_s(100e-12, False) == pytest.approx(125e-12, rel=1e-12)


# ----------------------------------------------------------------------
# Ramp sums
# ----------------------------------------------------------------------

def test_single_rising_edge():
    levels = thresholds(0.2, 0.8, 1.0)
    points = ramp_sum(0, [Edge(1e-9, 100e-12, True)], levels, VDD_V)
    ramp = levels.ramp_s(100e-12, True)

    assert points[0] == (0.0, 0.0)
    assert points[-1][1] == VDD_V
    assert crossing_s(points, 0.5 * VDD_V, True) == pytest.approx(1e-9, rel=1e-12)
    spread = crossing_s(points, 0.8 * VDD_V, True) - crossing_s(points, 0.2 * VDD_V, True)
    assert spread == pytest.approx(0.6 * ramp, rel=1e-12)
    assert spread == pytest.approx(100e-12, rel=1e-12)


def test_edges_are_timed_from_input_threshold():
    levels = thresholds(0.2, 0.8, 1.0, input_rise=0.4, input_fall=0.6)
    edges = [Edge(1e-9, 100e-12, True), Edge(2e-9, 100e-12, False)]
    points = ramp_sum(0, edges, levels, VDD_V)

    assert crossing_s(points, 0.4 * VDD_V, True) == pytest.approx(1e-9, rel=1e-12)
    assert crossing_s(points, 0.6 * VDD_V, False) == pytest.approx(2e-9, rel=1e-12)


def test_short_pulse_is_clipped_below_rail():
    levels = thresholds(0.2, 0.8, 1.0)
    edges = [Edge(1.00e-9, 100e-12, True), Edge(1.05e-9, 100e-12, False)]
    points = ramp_sum(0, edges, levels, VDD_V)
    times = [time for time, _ in points]

    # 50 ps between the crossings over a 166.67 ps ramp: peak 50 / 166.67 = 0.3 of the rail,
    # held while both ramps overlap
    volts = [level for _, level in points]
    assert len(points[1:]) == 4
    assert volts == pytest.approx([0.0, 0.0, 0.3 * VDD_V, 0.3 * VDD_V, 0.0], rel=1e-12, abs=1e-15)
    assert max(volts) < VDD_V
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_falling_then_rising_from_high():
    levels = thresholds(0.2, 0.8, 1.0)
    edges = [Edge(1e-9, 100e-12, False), Edge(2e-9, 100e-12, True)]
    points = ramp_sum(1, edges, levels, VDD_V)
    times = [time for time, _ in points]

    assert points[0] == (0.0, VDD_V)
    assert min(volts for _, volts in points) == 0.0
    assert points[-1][1] == VDD_V
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert crossing_s(points, 0.5 * VDD_V, False) == pytest.approx(1e-9, rel=1e-12)
    assert crossing_s(points, 0.5 * VDD_V, True) == pytest.approx(2e-9, rel=1e-12)


def test_edge_before_time_zero_fails():
    # the 166.67 ps ramp reaches its 50% point 83.33 ps after it starts
    levels = thresholds(0.2, 0.8, 1.0)

    with pytest.raises(DeckError, match="before time zero"):
        ramp_sum(0, [Edge(80e-12, 100e-12, True)], levels, VDD_V)
    assert ramp_sum(0, [Edge(84e-12, 100e-12, True)], levels, VDD_V)[1][0] > 0


# ----------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------

def test_template_key_not_given_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "TEMPLATES", tmp_path)
    (tmp_path / "small.sp").write_text("* deck {{deck}}\n.temp {{ temperature_c }}\n.end\n")

    assert render_template("small.sp", {"deck": "d0", "temperature_c": 25}) == "* deck d0\n.temp 25\n.end\n"
    with pytest.raises(DeckError, match="temperature_c"):
        render_template("small.sp", {"deck": "d0"})


# ----------------------------------------------------------------------
# sky130 inv_8 deck
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_8(tmp_path_factory):
    build = tmp_path_factory.mktemp("sky130A")
    kit = load_kit("sky130A")
    job = prepare_cell(kit, kit.cell_name("inv_8"), build)
    group = job.groups[0]
    point = Point(0, 0, group.index_1_s[0], group.index_2_f[0])
    (plan,) = plan_decks(job, group, [point], [0.0, 0.05], "test", False)
    text = render_arc_deck(plan, kit)
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("foreach dvth_v"))
    end = lines.index("end", start)
    return SimpleNamespace(plan=plan, text=text, lines=lines, loop=lines[start + 1:end])


def test_deck_title_states_transients(inv_8):
    assert inv_8.lines[0] == "* cinder-shift arc deck test_A_to_Y_0_0"
    assert inv_8.lines[1] == "* cell sky130_fd_sc_hd__inv_8, kit sky130A, 2 transients over 2 shifts"
    assert inv_8.plan.transients == 2


def test_deck_loops_over_shifts(inv_8):
    assert "foreach dvth_v 0.0000 0.0500" in inv_8.lines
    assert inv_8.loop[:2] == ["alterparam dvth_pmos = $dvth_v", "reset"]


def test_deck_has_one_tran_per_run(inv_8):
    trans = [line for line in inv_8.lines if line.startswith("tran ")]
    looped = [line for line in inv_8.loop if line.startswith("tran ")]

    assert len(inv_8.plan.runs) == 1
    assert len(looped) == len(inv_8.plan.runs)
    assert trans == looped


def test_deck_destroys_after_each_run(inv_8):
    destroys = [number for number, line in enumerate(inv_8.loop) if line == "destroy all"]
    trans = [number for number, line in enumerate(inv_8.loop) if line.startswith("tran ")]

    assert len(destroys) == len(trans)
    assert destroys[-1] == len(inv_8.loop) - 1
    for tran, destroy in zip(trans, destroys):
        assert tran < destroy
        assert any(line.startswith("echo RESULT") for line in inv_8.loop[tran:destroy])


def test_deck_saves_only_measured_vectors(inv_8):
    saves = [line for line in inv_8.lines if line.startswith("save")]

    assert saves == ["save v(a) v(y) i(vin_a)"]
