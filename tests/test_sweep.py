# ----------------------------------------------------------------------
# test_sweep.py  result tables and pin capacitance
# ----------------------------------------------------------------------


import numpy as np
import pytest

from cinder_shift import logic, sweep
from cinder_shift.cells import ArcGroup
from cinder_shift.deck import Thresholds
from cinder_shift.spice import Result


def thresholds(derate: float) -> Thresholds:
    return Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, lower_rise=0.2,
                      lower_fall=0.2, upper_rise=0.8, upper_fall=0.8, slew_derate=derate)


# ----------------------------------------------------------------------
# Result tables
# ----------------------------------------------------------------------

def test_collect_files_each_result_by_state_point_and_shift():
    arcs = logic.derive_arcs("Y", "!A", ["A"])
    group = ArcGroup("Y", "A", "combinational", arcs, [1e-11, 1e-10], [1e-15])
    name = arcs[0].name
    results = [Result("delay", "c", name, 0, "rise", 1, 0, 0.01, "ok", 5e-11, 4e-11),
               Result("delay", "c", name, 0, "fall", 1, 0, 0.01, "ok", 3e-11, 2e-11),
               Result("charge", "c", name, 0, "rise", 0, 0, 0.0, "ok", -3.6e-15, 1.8)]
    tables = sweep.collect(group, results, (2, 1), [0.0, 0.01], thresholds(1.0))[name]
    assert tables["cell_rise"][0, 1, 0, 1] == 5e-11
    assert tables["rise_transition"][0, 1, 0, 1] == 4e-11
    assert tables["cell_fall"][0, 1, 0, 1] == 3e-11
    assert np.isnan(tables["cell_rise"][0, 0, 0, 0])
    # 3.6 fC over 1.8 V is 2 fF
    assert tables["charge_rise"][0, 0] == pytest.approx(2e-15, rel=1e-12)


def test_transition_is_divided_by_the_slew_derate():
    # 20% to 80% took 40 ps; with a derate of 0.5 the table holds 40 / 0.5 = 80 ps,
    # while the delay is written as measured
    arcs = logic.derive_arcs("Y", "!A", ["A"])
    group = ArcGroup("Y", "A", "combinational", arcs, [1e-11], [1e-15])
    results = [Result("delay", "c", arcs[0].name, 0, "rise", 0, 0, 0.0, "ok", 5e-11, 4e-11),
               Result("delay", "c", arcs[0].name, 0, "fall", 0, 0, 0.0, "ok", 3e-11, 2e-11)]

    tables = sweep.collect(group, results, (1, 1), [0.0], thresholds(0.5))[arcs[0].name]

    assert tables["rise_transition"][0, 0, 0, 0] == pytest.approx(80e-12, rel=1e-12)
    assert tables["fall_transition"][0, 0, 0, 0] == pytest.approx(40e-12, rel=1e-12)
    assert tables["cell_rise"][0, 0, 0, 0] == 5e-11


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
