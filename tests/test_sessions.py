# ----------------------------------------------------------------------
# test_sessions.py  session size, deck split, verdicts and workers
# ----------------------------------------------------------------------

import threading
from pathlib import Path
from types import SimpleNamespace

import tomllib

import pytest

from cinder_shift import logic, sessions
from cinder_shift.cells import ArcGroup
from cinder_shift.deck import DeckPlan, DelayRun, ShiftBlock
from cinder_shift.kit import KitError, load_kit
from cinder_shift.sessions import Point, SessionError, load_share, plan_decks, session_size, shift_blocks
from cinder_shift.spice import Outcome, Result

SLEW_S = 100e-12             # 20/80 ramp of 166.7 ps, 83.3 ps before the 50% point


# ----------------------------------------------------------------------
# Session size
# ----------------------------------------------------------------------

@pytest.mark.parametrize("load_s, transient_s, expected", [
    (3.6,  0.034, 2012),     # 19 x 3.6 / 0.034 = 2011.8
    (0.17, 0.047, 69),       # 19 x 0.17 / 0.047 = 68.7
    (1.0,  0.5,   38),       # 19 x 1.0 / 0.5 = 38 exactly
])
def test_session_size_is_the_fewest_transients_at_five_percent(load_s, transient_s, expected):
    count = session_size(load_s, transient_s)

    assert count == expected
    assert load_share(load_s, transient_s, count) <= 0.05
    assert load_share(load_s, transient_s, count - 1) > 0.05


@pytest.mark.parametrize("load_s, transient_s, words", [
    (None, 0.034, "model load"),
    (0.0,  0.034, "model load"),
    (-3.6, 0.034, "model load"),
    (3.6,  None,  "transient cost"),
    (3.6,  0.0,   "transient cost"),
    (3.6,  float("nan"), "transient cost"),
])
def test_session_size_needs_measured_positive_costs(load_s, transient_s, words):
    with pytest.raises(SessionError, match=f"the {words} must be a measured time above zero"):
        session_size(load_s, transient_s)


@pytest.mark.parametrize("name", ["sky130A", "ihp-sg13g2"])
def test_kit_size_below_its_own_rule_is_refused(name, tmp_path):
    kit = load_kit(name)
    least = session_size(*session_figures(kit.toml_path))
    text = kit.toml_path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("transients"))

    (tmp_path / f"{name}.toml").write_text(text.replace(line, f"transients  = {least}"))
    assert load_kit(name, tmp_path).session_transients == least
    (tmp_path / f"{name}.toml").write_text(text.replace(line, f"transients  = {least - 1}"))
    with pytest.raises(KitError, match=f"transients {least - 1} is below {least}"):
        load_kit(name, tmp_path)


def session_figures(path: Path) -> tuple[float, float]:
    with path.open("rb") as handle:
        session = tomllib.load(handle)["session"]
    return session["load_s"], session["transient_s"]


# ----------------------------------------------------------------------
# Deck split
# ----------------------------------------------------------------------

def split_job():
    arcs = logic.derive_arcs("Y", "!(A*B*C)", ["A", "B", "C"])
    group = ArcGroup("Y", "A", "combinational", [arcs[0]], [1e-11, 1e-10], [1e-15, 1e-14])
    job = SimpleNamespace(name="sg13g2_nand3_1", netlist=Path("x.sp"), ports=["Y", "A", "B", "C", "VDD", "VSS"],
                          inputs=["A", "B", "C"], outputs=["Y"], supplies={"VDD": 1.2, "VSS": 0.0}, groups=[group], flop=None, latches={})
    points = [Point(i, j, slew, load) for i, slew in enumerate([1e-11, 2e-11, 3e-11])
              for j, load in enumerate([1e-15, 2e-15, 3e-15, 4e-15])]
    return job, group, points


def pairs_of(plans) -> list[tuple]:
    return [(run.i, run.j, shift) for plan in plans for block in plan.blocks
            for shift in block.dvth_v for run in block.runs]


@pytest.mark.parametrize("size", [1, 11, 12, 13, 100, 251, 252, 253, 1000])
def test_split_keeps_every_run_and_shift_once_within_the_size(size):
    job, group, points = split_job()
    shifts = [round(0.01 * k, 6) for k in range(21)]

    plans = plan_decks(job, group, points, shifts, "sweep", True, size)

    seen = pairs_of(plans)
    assert len(seen) == len(set(seen)) == len(points) * len(shifts)
    assert len(plans) == -(-len(points) * len(shifts) // size)
    assert all(plan.transients <= size for plan in plans)
    assert max(plan.transients for plan in plans) - min(plan.transients for plan in plans) <= 1


def test_split_names_are_unique_and_numbered():
    job, group, points = split_job()
    plans = plan_decks(job, group, points, [0.0, 0.1, 0.2], "grid0", False, 10)
    assert [plan.name for plan in plans] == [f"grid0_A_to_Y_{number}" for number in range(len(plans))]


def test_size_below_one_fails():
    job, group, points = split_job()
    with pytest.raises(SessionError, match="not a positive transient count"):
        plan_decks(job, group, points, [0.0], "sweep", True, 0)


def test_charge_is_measured_once_per_shift_at_the_light_point():
    job, group, points = split_job()
    shifts = [round(0.01 * k, 6) for k in range(21)]
    plans = plan_decks(job, group, points, shifts, "sweep", True, 50)
    charged = [(run.i, run.j, shift) for plan in plans for block in plan.blocks
               for shift in block.dvth_v for run in block.runs if run.capacitance]
    assert sorted(charged) == [(0, 0, shift) for shift in shifts]


def test_shift_blocks_share_a_loop_where_the_runs_agree():
    a, b = object(), object()
    pairs = [(0.0, b), (0.1, a), (0.1, b), (0.2, a), (0.2, b), (0.3, a)]

    blocks = shift_blocks(pairs)

    assert blocks == [ShiftBlock((0.0,), (b,)), ShiftBlock((0.1, 0.2), (a, b)), ShiftBlock((0.3,), (a,))]


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter():
    kit = load_kit("sky130A")
    arc = logic.derive_arcs("Y", "!A", ["A"])[0]
    job = SimpleNamespace(kit=kit, name="sky130_fd_sc_hd__inv_8")
    plan = DeckPlan("sweep_A_to_Y_0", job.name, Path("x.sp"), ["A", "Y"], ["A"], ["Y"],
                    [ShiftBlock((0.0,), (DelayRun(arc, 0, 0, 0, SLEW_S, 1e-15),))])
    return job, plan, arc


def result(arc, kind, edge, first, second) -> Result:
    return Result(kind, "sky130_fd_sc_hd__inv_8", arc.name, 0, edge, 0, 0, 0.0, "ok", first, second)


def test_settled_outputs_pass(inverter):
    job, plan, arc = inverter
    sessions.check_results(job, plan, [result(arc, "settle", "rise", 0.001, 1.799),
                                       result(arc, "settle", "fall", 1.799, 0.001),
                                       result(arc, "delay", "fall", 20e-12, 15e-12)])


@pytest.mark.parametrize("edge, before, after", [("rise", 0.037, 1.8), ("rise", 0.0, 1.763),
                                                 ("fall", 1.763, 0.0), ("fall", 1.8, 0.037)])
def test_unsettled_output_fails(inverter, edge, before, after):
    # 2% of 1.8 V is 36 mV; each case is 1 mV past it
    job, plan, arc = inverter
    with pytest.raises(SessionError, match="not settled"):
        sessions.check_results(job, plan, [result(arc, "settle", edge, before, after)])


def test_negative_delay_inside_the_edge_passes(inverter):
    job, plan, arc = inverter
    sessions.check_results(job, plan, [result(arc, "delay", "rise", -80e-12, 30e-12)])


def test_crossing_before_the_edge_starts_fails(inverter):
    # the rising input leaves the rail 83.3 ps before its 50% point
    job, plan, arc = inverter
    with pytest.raises(SessionError, match="before the edge began"):
        sessions.check_results(job, plan, [result(arc, "delay", "rise", -84e-12, 30e-12)])


def test_non_positive_transition_fails(inverter):
    job, plan, arc = inverter
    with pytest.raises(SessionError, match="not positive"):
        sessions.check_results(job, plan, [result(arc, "delay", "fall", 20e-12, 0.0)])


# ----------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("record", ['[{"peak_mb": 100.0}, {"peak_mb": 4000.0}]',
                                    '[{"peak_mb": 4000.0}, {"peak_mb": 100.0}]'])
def test_jobs_are_capped_by_the_largest_measured_session(tmp_path, monkeypatch, record):
    monkeypatch.setattr(sessions.os, "sched_getaffinity", lambda pid: set(range(64)))
    (tmp_path / "sessions.json").write_text(record)
    memory = sessions.available_mb()
    assert sessions.default_jobs(tmp_path) == max(1, min(64, int(memory // (1.25 * 4000.0))))


def test_jobs_follow_the_cores_the_process_may_use(tmp_path, monkeypatch):
    # taskset -c 0,1 on an 8-core machine leaves two
    monkeypatch.setattr(sessions.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(sessions.os, "cpu_count", lambda: 8)
    assert sessions.default_jobs(tmp_path) == 2


def test_decks_are_the_same_for_one_and_eight_workers(inverter, tmp_path, monkeypatch):
    kit, arc = inverter[0].kit, inverter[2]
    group = ArcGroup("Y", "A", "combinational", [arc], [1e-11, 1e-10], [1e-15, 1e-14])
    job = SimpleNamespace(kit=kit, name="sky130_fd_sc_hd__inv_8", netlist=Path("x.sp"), ports=["A", "Y"],
                          inputs=["A"], outputs=["Y"], supplies={}, groups=[group], flop=None, latches={})
    points = [Point(i, j, slew, load) for i, slew in enumerate(group.index_1_s)
              for j, load in enumerate(group.index_2_f)]
    seen: dict[int, list[str]] = {}

    def recorded(workers):
        def fake_run(session, kit, cache, counted=None):
            seen.setdefault(workers, []).append(session.deck)
            return Outcome(session.name, [], True, 0.0, 0.0, 0.0, session.transients)
        return fake_run

    monkeypatch.setattr(sessions, "check_results", lambda *arguments: None)
    for workers in (1, 8):
        monkeypatch.setattr(sessions, "run_session", recorded(workers))
        plans = plan_decks(job, group, points, [round(0.01 * k, 6) for k in range(21)], "sweep", True, 30)
        sessions.run_plans([(job, plan) for plan in plans], tmp_path / str(workers), workers, "test")

    assert len(seen[1]) == 3
    assert sorted(seen[1]) == sorted(seen[8])


# ----------------------------------------------------------------------
# One pool of cores
# ----------------------------------------------------------------------

def waiting_for(pool, count):
    """Blocks until count sessions wait on the pool."""
    for _ in range(10000):
        with pool.condition:
            if len(pool.waiting) == count:
                return
        threading.Event().wait(0.001)
    raise AssertionError(f"{count} sessions never waited on the pool")


def test_pool_starts_the_largest_waiting_session_first():
    pool, started = sessions.CorePool(1), []

    def session(transients):
        with pool.core(transients):
            started.append(transients)

    with pool.core(1):
        threads = [threading.Thread(target=session, args=(size,)) for size in (150, 4000, 150, 1352)]
        for count, thread in enumerate(threads, 1):
            thread.start()
            waiting_for(pool, count)
    for thread in threads:
        thread.join()

    assert started == [4000, 1352, 150, 150]
    assert pool.busy_most == 1


def fake_sessions(monkeypatch, seen):
    """run_session that holds its core briefly and records the cores busy."""
    busy = {"now": 0}
    lock = threading.Lock()

    def fake_run(session, kit, cache, counted=None):
        with lock:
            busy["now"] += 1
            seen.append((session.name, busy["now"]))
        threading.Event().wait(0.05)
        with lock:
            busy["now"] -= 1
        return Outcome(session.name, [], True, 0.0, 0.0, 0.0, session.transients)

    monkeypatch.setattr(sessions, "run_session", fake_run)
    monkeypatch.setattr(sessions, "check_results", lambda *arguments: None)
    monkeypatch.setattr(sessions, "record_sessions", lambda *arguments: None)


def plans_of(inverter, count):
    kit, arc = inverter[0].kit, inverter[2]
    group = ArcGroup("Y", "A", "combinational", [arc], [1e-11 * (k + 1) for k in range(count)], [1e-15])
    job = SimpleNamespace(kit=kit, name="sky130_fd_sc_hd__inv_8", netlist=Path("x.sp"), ports=["A", "Y"],
                          inputs=["A"], outputs=["Y"], supplies={}, groups=[group], flop=None, latches={})
    points = [Point(i, 0, slew, 1e-15) for i, slew in enumerate(group.index_1_s)]
    plans = plan_decks(job, group, points, [0.0], "grid0", False, 1)
    assert len(plans) == count
    return [(job, plan) for plan in plans]


@pytest.mark.parametrize("kits, cores", [(1, 3), (2, 3), (2, 1)])
def test_pool_holds_every_kit_to_its_cores(inverter, monkeypatch, tmp_path, kits, cores):
    seen: list = []
    fake_sessions(monkeypatch, seen)
    pool = sessions.CorePool(cores)
    work = plans_of(inverter, 6)

    def flow(number):
        return lambda pool: sessions.run_plans(work, tmp_path / str(number), pool, f"kit {number}")

    found = sessions.run_together([(f"kit {number}", flow(number)) for number in range(kits)], pool)

    assert len(found) == kits and all(len(one) == 6 for one in found)
    assert len(seen) == 6 * kits
    assert max(busy for _, busy in seen) <= cores
    assert pool.busy_most == min(cores, 6 * kits)
    assert pool.free == cores


def test_pool_of_no_cores_fails():
    with pytest.raises(SessionError, match="0 cores"):
        sessions.CorePool(0)


def test_a_failed_kit_stops_the_other_kits_sessions():
    pool = sessions.CorePool(1)
    closed = threading.Event()

    def failing(pool):
        raise SessionError("sky130_fd_sc_hd__inv_8/sweep_A_to_Y_0: no result")

    def waiting(pool):
        for _ in range(10000):
            if pool.closed:
                break
            threading.Event().wait(0.001)
        closed.set()
        with pool.core(150):
            raise AssertionError("a session started on a closed pool")

    with pytest.raises(SessionError, match="no result"):
        sessions.run_together([("sweep ihp-sg13g2", waiting), ("sweep sky130A", failing)], pool)
    assert closed.is_set()
    assert pool.closed == "sweep sky130A failed"
