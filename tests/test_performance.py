# ----------------------------------------------------------------------
# test_performance.py  agreement with signoff's re-simulation
# ----------------------------------------------------------------------

import json

import pytest

from cinder_shift.performance import ReportError, session_rows, signoff_agreement


def report(tmp_path, items, figures=None):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}, "figures": figures or {}}))
    return path


def item(name, table_ps, ngspice_ps):
    return {"name": name, "status": "pass", "table_ps": table_ps, "ngspice_ps": ngspice_ps}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_difference_in_either_order(tmp_path, order):
    # 101 against 100 ps is 1%; 204 against 200 ps is 2% and 4 ps
    items = [item("c/tt_fresh/delay/A-Y/rise", 101.0, [100.0, 100.5]),
             item("c/tt_fresh/slew/A-Y/rise", 204.0, [200.0, 203.0])]
    found = signoff_agreement(report(tmp_path, [items[k] for k in order]))
    assert found["count"] == 2
    assert found["worst_pct"] == pytest.approx(2.0, rel=1e-9)
    assert found["worst_ps"] == pytest.approx(4.0, rel=1e-9)
    assert found["median_pct"] == pytest.approx(1.5, rel=1e-9)
    assert found["worst_item"] == "c/tt_fresh/slew/A-Y/rise"


def test_between_points_and_other_corners_left_out_unless_asked(tmp_path):
    items = [item("c/tt_fresh/delay/A-Y/rise", 100.0, [100.0]),
             item("c/tt_fresh/delay/A-Y/rise/between", 150.0, [100.0]),
             item("c/tt_aged_155mV/delay/A-Y/rise", 110.0, [100.0])]
    assert signoff_agreement(report(tmp_path, items))["worst_pct"] == 0.0
    assert signoff_agreement(report(tmp_path, items), every_corner=True)["worst_pct"] == pytest.approx(10.0)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        signoff_agreement(tmp_path / "report.json")


def test_report_without_arcs_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {}}}))
    with pytest.raises(ReportError, match="no arcs check"):
        signoff_agreement(path)


def test_report_without_grid_points_fails(tmp_path):
    with pytest.raises(ReportError, match="no arcs items"):
        signoff_agreement(report(tmp_path, [item("c/tt_fresh/delay/A-Y/rise/between", 1.0, [1.0])]))


def test_sessions_of_only_cache_hits_fail(tmp_path):
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "sky130A" / "sessions.json").write_text(json.dumps([{"cached": True}]))
    with pytest.raises(ReportError, match="only cache hits"):
        session_rows(tmp_path, "sky130A")
