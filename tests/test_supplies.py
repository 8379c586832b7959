# ----------------------------------------------------------------------
# test_supplies.py  pg_pin groups and related supplies of libraries
# ----------------------------------------------------------------------

import pytest

from cinder_shift import PROJECT_ROOT
from cinder_shift.written import WrittenError, library_supply_faults

CASES     = PROJECT_ROOT / "tests" / "cases" / "liberty"
COMMITTED = sorted((PROJECT_ROOT / "lib").glob("*.lib")) + sorted((PROJECT_ROOT / "lib" / "ci").glob("*.lib"))

# One cell with both primary supplies, each fault below edits one line.
GOOD = """library (supply_case) {
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell ("case_inv") {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
"""


def faults_of(text: str, tmp_path) -> list[str]:
    path = tmp_path / "case.lib"
    path.write_text(text)
    return library_supply_faults(path)


# ----------------------------------------------------------------------
# Committed libraries and the case without supplies
# ----------------------------------------------------------------------

def test_the_committed_libraries_are_all_here():
    assert len(COMMITTED) == 12


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: str(path.relative_to(PROJECT_ROOT)))
def test_every_committed_cell_carries_its_supplies(path):
    assert library_supply_faults(path) == []


def test_a_written_sg13g2_library_without_pg_pin_fails():
    faults = library_supply_faults(CASES / "sg13g2_no_pg_pin.lib")
    assert faults[:3] == ["the library declares no voltage_map",
                          "sg13g2_nand3_1 has no primary_power pg_pin",
                          "sg13g2_nand3_1 has no primary_ground pg_pin"]
    # four pins, two related supplies each
    assert len(faults) == 3 + 4 * 2
    assert "sg13g2_nand3_1 pin Y has no related_ground_pin" in faults


# ----------------------------------------------------------------------
# One fault at a time
# ----------------------------------------------------------------------

def test_the_good_case_passes(tmp_path):
    assert faults_of(GOOD, tmp_path) == []


@pytest.mark.parametrize("old, new, fault", [
    ("  voltage_map (VSS, 0);\n", "",
     "case_inv pg_pin VSS: voltage_name VSS is not in the voltage_map"),
    ("      voltage_name : VDD;\n", "",
     "case_inv pg_pin VDD lacks pg_type or voltage_name"),
    ("""      function : "!A";\n      related_power_pin : "VDD";\n""", """      function : "!A";\n""",
     "case_inv pin Y has no related_power_pin"),
    ("""      direction : input;\n      related_power_pin : "VDD";\n      related_ground_pin : "VSS";""",
     """      direction : input;\n      related_power_pin : "VDD";\n      related_ground_pin : "VDD";""",
     "case_inv pin A: related_ground_pin VDD is not a primary_ground or backup_ground or internal_ground "
     "pg_pin of the cell"),
    ("""      direction : input;\n      related_power_pin : "VDD";""",
     """      direction : input;\n      related_power_pin : "VSS";""",
     "case_inv pin A: related_power_pin VSS is not a primary_power or backup_power or internal_power "
     "pg_pin of the cell"),
])
def test_one_fault_is_named(tmp_path, old, new, fault):
    assert old in GOOD
    assert faults_of(GOOD.replace(old, new, 1), tmp_path) == [fault]


def test_a_ground_pin_of_another_type_fails_the_cell_and_its_pins(tmp_path):
    text = GOOD.replace("pg_type : primary_ground", "pg_type : pwell")
    assert faults_of(text, tmp_path) == [
        "case_inv has no primary_ground pg_pin",
        *(f"case_inv pin {pin}: related_ground_pin VSS is not a primary_ground or backup_ground or "
          f"internal_ground pg_pin of the cell" for pin in ("A", "Y"))]


def test_no_voltage_map_at_all(tmp_path):
    text = GOOD.replace("  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0);\n", "")
    assert faults_of(text, tmp_path)[0] == "the library declares no voltage_map"


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WrittenError, match="not found"):
        library_supply_faults(tmp_path / "absent.lib")
    with pytest.raises(WrittenError, match="liberty-parser failed"):
        faults_of(GOOD[:len(GOOD) // 2], tmp_path)
    with pytest.raises(WrittenError, match="not library"):
        faults_of(GOOD.replace("library (supply_case)", "cell (supply_case)"), tmp_path)
