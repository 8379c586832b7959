# ----------------------------------------------------------------------
# test_cost.py  cost decks, ratio and their refusals
# ----------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from cinder_shift import cost, logic
from cinder_shift.cells import ArcGroup
from cinder_shift.cost import CostError, empty_plan, filled_plan
from cinder_shift.spice import Outcome, Session


@pytest.fixture
def job():
    arcs = logic.derive_arcs("Y", "!A", ["A"])
    group = ArcGroup("Y", "A", "combinational", arcs, [1e-11, 1e-10, 1e-9], [1e-15, 1e-14])
    kit = SimpleNamespace(name="sky130A", session_transients=4000)
    return SimpleNamespace(kit=kit, name="sky130_fd_sc_hd__inv_8", netlist=Path("x.sp"), ports=["A", "Y"],
                           inputs=["A"], outputs=["Y"], supplies={}, groups=[group], flop=None, latches={})


def pairs_of(plan) -> list[tuple]:
    return [(run.i, run.j, shift) for block in plan.blocks for shift in block.dvth_v for run in block.runs]


@pytest.mark.parametrize("transients", [1, 5, 6, 7, 4000])
def test_filled_plan_holds_exactly_the_count_asked(job, transients):
    plan = filled_plan(job, "cost", transients)

    assert plan.transients == transients
    assert len(set(pairs_of(plan))) == transients


def test_empty_plan_has_no_transient(job):
    plan = empty_plan(job, "cost_empty")
    assert plan.transients == 0 and plan.blocks == []


def outcome(cpu_s: float, cached: bool = False) -> Outcome:
    return Outcome("cost", [], cached, 1.0, cpu_s, 100.0, 0)


def test_transient_cost_is_the_session_less_its_load_per_transient(job, monkeypatch):
    # 196 transients in 20 s with a 10 s load: (20 - 10) / 196 = 51.0 ms
    monkeypatch.setattr(cost, "measured", lambda *arguments: outcome(20.0))
    assert cost.transient_s(job, Path("build"), 196, 10.0) == pytest.approx(10.0 / 196)


@pytest.mark.parametrize("session_s", [10.0, 9.9])
def test_session_no_dearer_than_its_load_fails(job, monkeypatch, session_s):
    monkeypatch.setattr(cost, "measured", lambda *arguments: outcome(session_s))
    with pytest.raises(CostError, match="no more than the model load"):
        cost.transient_s(job, Path("build"), 196, 10.0)


@pytest.mark.parametrize("result", [outcome(5.0, cached=True), outcome(0.0)])
def test_a_run_from_the_cache_or_without_cpu_time_fails(job, monkeypatch, tmp_path, result):
    monkeypatch.setattr(cost, "session_for", lambda *arguments: Session("cost_empty", "", Path("x.sp"), tmp_path, set(), 0))
    monkeypatch.setattr(cost, "run_session", lambda *arguments, **options: result)
    with pytest.raises(CostError, match="no CPU time was measured"):
        cost.measured(job, empty_plan(job, "cost_empty"), tmp_path, "tag")


def test_ratio_is_the_lone_mean_over_the_session_cost_a_transient(job, monkeypatch):
    # lone runs cost 10 s each; a session of 100 transients costs 20 s, 0.2 s a transient
    def fake(job, plan, build, tag):
        return outcome(20.0 if plan.transients == 100 else 10.0)

    monkeypatch.setattr(cost, "measured", fake)
    found = cost.ratio(job, Path("build"), 100, 4, 2)

    assert found["sample"] == 4
    assert found["in_session_s"] == pytest.approx(0.2)
    assert found["ratio"] == pytest.approx(50.0)


# ----------------------------------------------------------------------
# Flip-flop grid probe
# ----------------------------------------------------------------------
