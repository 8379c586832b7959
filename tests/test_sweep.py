# ----------------------------------------------------------------------
# test_sweep.py  session verdicts, deck split and result tables
# ----------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cinder_shift import logic, sweep
from cinder_shift.deck import DeckPlan, DelayRun
from cinder_shift.kit import load_kit
from cinder_shift.spice import Result

SLEW_S = 100e-12             # 20/80 ramp of 166.7 ps, 83.3 ps before the 50% point


@pytest.fixture(scope="module")
def inverter():
    kit = load_kit("sky130A")
    arc = logic.derive_arcs("Y", "!A", ["A"])[0]
    job = SimpleNamespace(kit=kit, name="sky130_fd_sc_hd__inv_8")
    plan = DeckPlan("sweep_A_to_Y_0_0", job.name, Path("x.sp"), ["A", "Y"], ["A"], ["Y"],
                    [DelayRun(arc, 0, 0, 0, SLEW_S, 1e-15)], [0.0])
    return job, plan, arc


def result(arc, kind, edge, first, second) -> Result:
    return Result(kind, "sky130_fd_sc_hd__inv_8", arc.name, 0, edge, 0, 0, 0.0, "ok", first, second)


def test_settled_outputs_pass(inverter):
    job, plan, arc = inverter
    sweep.check_results(job, plan, [result(arc, "settle", "both", 0.001, 1.799),
                                    result(arc, "delay", "fall", 20e-12, 15e-12)])


@pytest.mark.parametrize("before, after", [(0.037, 1.8), (0.0, 1.763)])
def test_unsettled_output_fails(inverter, before, after):
    # 2% of 1.8 V is 36 mV; each case is 1 mV past it
    job, plan, arc = inverter
    with pytest.raises(sweep.SweepError, match="not settled"):
        sweep.check_results(job, plan, [result(arc, "settle", "both", before, after)])


def test_negative_delay_inside_the_edge_passes(inverter):
    job, plan, arc = inverter
    sweep.check_results(job, plan, [result(arc, "delay", "rise", -80e-12, 30e-12)])


def test_crossing_before_the_edge_starts_fails(inverter):
    # the rising input leaves the rail 83.3 ps before its 50% point
    job, plan, arc = inverter
    with pytest.raises(sweep.SweepError, match="before the edge began"):
        sweep.check_results(job, plan, [result(arc, "delay", "rise", -84e-12, 30e-12)])


def test_non_positive_transition_fails(inverter):
    job, plan, arc = inverter
    with pytest.raises(sweep.SweepError, match="not positive"):
        sweep.check_results(job, plan, [result(arc, "delay", "fall", 20e-12, 0.0)])


# ----------------------------------------------------------------------
# Deck split
# ----------------------------------------------------------------------

def split_job():
    arcs = logic.derive_arcs("Y", "!(A*B*C)", ["A", "B", "C"])
    group = sweep.ArcGroup("Y", "A", "combinational", [arcs[0]], [1e-11, 1e-10], [1e-15, 1e-14])
    job = SimpleNamespace(name="sg13g2_nand3_1", netlist=Path("x.sp"), ports=["Y", "A", "B", "C", "VDD", "VSS"],
                          inputs=["A", "B", "C"], outputs=["Y"], supplies={"VDD": 1.2, "VSS": 0.0})
    points = [sweep.Point(i, j, slew, load) for i, slew in enumerate([1e-11, 2e-11, 3e-11])
              for j, load in enumerate([1e-15, 2e-15, 3e-15, 4e-15])]
    return job, group, points


def test_split_keeps_every_run_and_shift_once():
    job, group, points = split_job()
    shifts = [round(0.01 * k, 6) for k in range(21)]
    plans = sweep.plan_decks(job, group, points, shifts, "sweep", True)
    assert len(plans) == -(-len(points) * len(shifts) // sweep.DECK_TRANSIENTS)
    seen = [(run.i, run.j, shift) for plan in plans for run in plan.runs for shift in plan.dvth_v]
    assert len(seen) == len(set(seen)) == len(points) * len(shifts)
    assert all(plan.transients <= sweep.DECK_TRANSIENTS for plan in plans)


def test_charge_is_measured_once_per_shift_at_the_light_point():
    job, group, points = split_job()
    shifts = [round(0.01 * k, 6) for k in range(21)]
    plans = sweep.plan_decks(job, group, points, shifts, "sweep", True)
    charged = [(run.i, run.j, shift) for plan in plans for run in plan.runs if run.capacitance for shift in plan.dvth_v]
    assert sorted(charged) == [(0, 0, shift) for shift in shifts]


# ----------------------------------------------------------------------
# Result tables
# ----------------------------------------------------------------------

def test_collect_files_each_result_by_state_point_and_shift():
    arcs = logic.derive_arcs("Y", "!A", ["A"])
    group = sweep.ArcGroup("Y", "A", "combinational", arcs, [1e-11, 1e-10], [1e-15])
    name = arcs[0].name
    results = [Result("delay", "c", name, 0, "rise", 1, 0, 0.01, "ok", 5e-11, 4e-11),
               Result("delay", "c", name, 0, "fall", 1, 0, 0.01, "ok", 3e-11, 2e-11),
               Result("charge", "c", name, 0, "rise", 0, 0, 0.0, "ok", -3.6e-15, 1.8)]
    tables = sweep.collect(group, results, (2, 1), [0.0, 0.01])[name]
    assert tables["cell_rise"][0, 1, 0, 1] == 5e-11
    assert tables["rise_transition"][0, 1, 0, 1] == 4e-11
    assert tables["cell_fall"][0, 1, 0, 1] == 3e-11
    assert np.isnan(tables["cell_rise"][0, 0, 0, 0])
    # 3.6 fC over 1.8 V is 2 fF
    assert tables["charge_rise"][0, 0] == pytest.approx(2e-15, rel=1e-12)


# ----------------------------------------------------------------------
# Pin capacitance over side states and arcs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_capacitance_takes_the_largest_state_in_either_order(order):
    states = np.array([[2e-15, 2e-15], [3e-15, 1e-15]])[list(order)]
    pin = {}
    sweep.merge_capacitance(pin, {"charge_rise": states, "charge_fall": states * 0.5}, "test")
    assert pin["rise"].tolist() == [3e-15, 2e-15]
    assert pin["fall"].tolist() == [1.5e-15, 1e-15]


def test_capacitance_takes_the_largest_arc_in_either_order():
    small, large = np.array([[1e-15, 4e-15]]), np.array([[2e-15, 3e-15]])
    for first, second in ((small, large), (large, small)):
        pin = {}
        for charge in (first, second):
            sweep.merge_capacitance(pin, {"charge_rise": charge, "charge_fall": charge}, "test")
        assert pin["rise"].tolist() == [2e-15, 4e-15]


def test_missing_charge_fails():
    with pytest.raises(sweep.SweepError, match="rise input charge missing"):
        sweep.merge_capacitance({}, {"charge_rise": np.array([[np.nan]]), "charge_fall": np.array([[1e-15]])}, "test")


# ----------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("record", ['[{"peak_mb": 100.0}, {"peak_mb": 4000.0}]', '[{"peak_mb": 4000.0}, {"peak_mb": 100.0}]'])
def test_jobs_are_capped_by_the_largest_measured_session(tmp_path, monkeypatch, record):
    monkeypatch.setattr(sweep.os, "cpu_count", lambda: 64)
    (tmp_path / "sessions.json").write_text(record)
    memory = sweep.available_mb()
    assert sweep.default_jobs(tmp_path) == max(1, min(64, int(memory // (1.25 * 4000.0))))
