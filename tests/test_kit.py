# ----------------------------------------------------------------------
# test_kit.py  kit files against the shipped Liberty and LEF
# ----------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from cinder_shift import PROJECT_ROOT
from cinder_shift.kit import KitError, KitTable, load_kit

KITS_DIR = PROJECT_ROOT / "kits"

SKY130_SLEW_NS  = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
SKY130_INV8_PF  = (0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547)
SKY130_VIO_NS   = (0.01, 0.5, 1.5)
SG13G2_SLEW_NS  = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
SG13G2_LOAD_PF  = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SG13G2_CONST_NS = (0.0186, 0.51636, 1.263, 2.5074)


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130A")


@pytest.fixture(scope="module")
def sg13g2():
    return load_kit("ihp-sg13g2")


@pytest.fixture
def pdk_root() -> Path:
    return Path(os.environ["PDK_ROOT"])


def copy_kit(directory: Path, name: str, old: str | None = None, new: str | None = None,
             as_name: str | None = None) -> Path:
    text = (KITS_DIR / f"{name}.toml").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    (directory / f"{as_name or name}.toml").write_text(text)
    return directory


def sg13g2_liberty_copy(directory: Path, sg13g2, *edits: tuple[str, str, str]) -> Path:
    """Copy of the sg13g2 Liberty, each edit replacing the first `old` past `after`."""
    text = sg13g2.liberty_path.read_text()
    for old, new, after in edits:
        position = text.index(old, text.index(after) if after else 0)
        text = text[:position] + new + text[position + len(old):]
    path = directory / "edited.lib"
    path.write_text(text)
    liberty = str(sg13g2.liberty_path).replace(str(os.environ["PDK_ROOT"]), "$PDK_ROOT")
    copy_kit(directory, "ihp-sg13g2", liberty, str(path))
    return directory


def thresholds(header) -> tuple:
    return (header.input_threshold_pct_rise, header.input_threshold_pct_fall,
            header.output_threshold_pct_rise, header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall)


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def test_sky130_kit_file(sky130, pdk_root):
    assert (sky130.name, sky130.library_prefix, sky130.signoff_kit, sky130.cell_prefix) == \
        ("sky130A", "sky130_hd", "sky130hd", "sky130_fd_sc_hd__")
    assert (sky130.process, sky130.vdd_v, sky130.temperature_c) == ("tt", 1.8, 25.0)
    assert sky130.liberty_path == pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert sky130.lef_path == pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    assert sky130.netlist_source == "magic"
    assert sky130.mag_dir == pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
    assert sky130.magicrc == pdk_root / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert sky130.spice_path is None
    assert sky130.pmos_models == ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    assert sky130.nmos_models == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
    assert sky130.environment == {"PDK": "sky130A", "PDK_ROOT": str(pdk_root)}
    assert sky130.model_lines == [f'.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt']
    assert sky130.spiceinit_lines == ["set ngbehavior=hsa", "set ng_nomodcheck"]
    assert sky130.spiceinit_file is None
    assert sky130.supplies == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    assert sky130.toml_path == KITS_DIR / "sky130A.toml"
    assert sky130.disable_slews_s == pytest.approx((32.95e-12, 35.9e-12, 37.3e-12))
    assert sky130.channel_current == "@m.{instance}.m{model}[id]"


def test_sg13g2_kit_file(sg13g2, pdk_root):
    assert (sg13g2.name, sg13g2.library_prefix, sg13g2.signoff_kit, sg13g2.cell_prefix) == \
        ("ihp-sg13g2", "sg13g2", "ihp-sg13g2", "sg13g2_")
    assert (sg13g2.process, sg13g2.vdd_v, sg13g2.temperature_c) == ("tt", 1.2, 25.0)
    assert sg13g2.netlist_source == "spice"
    assert sg13g2.spice_path == pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert (sg13g2.mag_dir, sg13g2.magicrc) == (None, None)
    assert sg13g2.pmos_models == ("sg13_lv_pmos",)
    assert sg13g2.nmos_models == ("sg13_lv_nmos",)
    assert sg13g2.environment == {"PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root)}
    assert sg13g2.model_lines == [".lib cornerMOSlv.lib mos_tt"]
    assert sg13g2.spiceinit_file == pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert sg13g2.spiceinit_lines == ["set ng_nomodcheck"]
    assert sg13g2.supplies == {"VDD": 1.2, "VSS": 0.0}
    assert sg13g2.channel_current is None and sg13g2.disable_slews_s == ()


def test_cell_name_adds_prefix_once(sky130, sg13g2):
    assert sky130.cell_name("inv_8") == "sky130_fd_sc_hd__inv_8"
    assert sky130.cell_name("sky130_fd_sc_hd__inv_8") == "sky130_fd_sc_hd__inv_8"
    assert sg13g2.cell_name("nand3_1") == "sg13g2_nand3_1"
    assert sg13g2.cell_name("sg13g2_nand3_1") == "sg13g2_nand3_1"


# ----------------------------------------------------------------------
# Library headers
# ----------------------------------------------------------------------

def test_sky130_header(sky130):
    header = sky130.header
    assert header is sky130.header
    assert header.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert thresholds(header) == (50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0)
    assert header.slew_derate_from_library == 1.0
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1mA")
    assert (header.pulling_resistance_unit, header.leakage_power_unit) == ("1kohm", "1nW")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert header.operating_conditions == {
        "tt_025C_1v80": {"voltage": 1.8, "process": 1.0, "temperature": 25.0, "tree_type": "balanced_tree"},
    }
    assert ("VPWR", 1.8) in header.voltage_map
    assert ("VGND", 0.0) in header.voltage_map
    assert len(header.voltage_map) == 8
    assert header.delay_model == "table_lookup"


def test_sg13g2_header(sg13g2):
    header = sg13g2.header
    assert header.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert thresholds(header) == (50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0)
    assert header.slew_derate_from_library == 1.0
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1uA")
    assert (header.pulling_resistance_unit, header.leakage_power_unit) == ("1kohm", "1pW")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.2, 25.0)
    assert header.default_operating_conditions == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.operating_conditions == {
        "sg13g2_stdcell_typ_1p20V_25C": {"voltage": 1.2, "process": 1.0, "temperature": 25.0},
    }
    assert header.voltage_map == []
    assert header.delay_model == "table_lookup"


def test_header_attributes_keep_written_form(sky130, sg13g2):
    sky130_written = sky130.header.attributes
    assert sky130_written[:3] == [("delay_model", '"table_lookup"'), ("bus_naming_style", '"%s[%d]"'),
                                  ("time_unit", '"1ns"')]
    assert ("input_threshold_pct_fall", "50.000000000") in sky130_written
    assert ("slew_upper_threshold_pct_fall", "80.00000000") in sky130_written
    assert ("default_wire_load_mode", "top") in sky130_written
    assert sky130_written[-1] == ("switching_power_split_model", '"true"')

    sg13g2_written = sg13g2.header.attributes
    assert sg13g2_written[3] == ("delay_model", "table_lookup")
    assert ("default_operating_conditions", "sg13g2_stdcell_typ_1p20V_25C") in sg13g2_written
    assert ("nom_voltage", "1.2") in sg13g2_written
    names = [name for name, _ in sg13g2_written]
    assert "capacitive_load_unit" not in names
    assert "process" not in names


def test_template_variable_order_differs_between_kits(sky130, sg13g2):
    assert sky130.header.templates == {
        "constraint_3_0_1":         ("related_pin_transition", None, None),
        "del_1_7_7":                ("input_net_transition", "total_output_net_capacitance", None),
        "driver_waveform_template": ("input_net_transition", "normalized_voltage", None),
        "vio_3_3_1":                ("related_pin_transition", "constrained_pin_transition", None),
    }
    assert sg13g2.header.templates == {
        "CONSTRAINT_4x4":      ("constrained_pin_transition", "related_pin_transition", None),
        "TIMING_DELAY_7x7ds1": ("input_net_transition", "total_output_net_capacitance", None),
        "mpw_CONSTRAINT_4x4":  ("constrained_pin_transition", None, None),
    }


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def test_sky130_inv_8(sky130):
    cell = sky130.cell("inv_8")
    assert cell is sky130.cell("sky130_fd_sc_hd__inv_8")
    assert cell.name == "sky130_fd_sc_hd__inv_8"
    assert cell.area_um2 == pytest.approx(4.14 * 2.72, rel=1e-12)
    assert cell.cell_footprint == "sky130_fd_sc_hd__inv"
    assert [pg_pin.name for pg_pin in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    assert [pg_pin.pg_type for pg_pin in cell.pg_pins] == ["primary_ground", "pwell", "nwell", "primary_power"]
    assert cell.pg_pins[0].attributes == (("pg_type", "primary_ground"), ("related_bias_pin", "VNB"),
                                          ("voltage_name", "VGND"))
    assert list(cell.pins) == ["A", "Y"]
    assert (cell.inputs, cell.outputs) == (["A"], ["Y"])
    output = cell.pins["Y"]
    assert (output.direction, output.function, output.three_state) == ("output", "(!A)", None)
    assert (output.related_power_pin, output.related_ground_pin, output.clock) == ("VPWR", "VGND", False)
    assert cell.ffs == []

    assert len(cell.timings) == 1
    timing = cell.timings[0]
    assert (timing.pin, timing.related_pin) == ("Y", "A")
    assert (timing.timing_type, timing.timing_sense, timing.when) == ("combinational", "negative_unate", None)
    assert list(timing.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for table in timing.tables.values():
        assert table == KitTable("del_1_7_7", ("input_net_transition", "total_output_net_capacitance"),
                                 SKY130_SLEW_NS, SKY130_INV8_PF)
    assert timing.tables["cell_rise"].index_1[0] == 0.01
    assert timing.tables["cell_rise"].index_2[-1] == 1.03547


def test_sg13g2_nand3_1(sg13g2):
    cell = sg13g2.cell("nand3_1")
    assert cell.area_um2 == pytest.approx(2.4 * 3.78, rel=1e-12)
    assert cell.pg_pins == []
    assert list(cell.pins) == ["Y", "A", "B", "C"]
    assert (cell.inputs, cell.outputs) == (["A", "B", "C"], ["Y"])
    output = cell.pins["Y"]
    assert output.function == "!(A*B*C)"
    assert (output.related_power_pin, output.related_ground_pin) == (None, None)

    assert [timing.related_pin for timing in cell.timings] == ["A", "B", "C"]
    for timing in cell.timings:
        assert (timing.pin, timing.timing_type, timing.timing_sense) == ("Y", "combinational", "negative_unate")
        assert list(timing.tables) == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        for table in timing.tables.values():
            assert table == KitTable("TIMING_DELAY_7x7ds1",
                                     ("input_net_transition", "total_output_net_capacitance"),
                                     SG13G2_SLEW_NS, SG13G2_LOAD_PF)


def test_setup_tables_keep_each_kits_axis_order(sky130, sg13g2):
    sky130_setup = [timing for timing in sky130.cell("dfrbp_1").timings if timing.timing_type == "setup_rising"]
    sg13g2_setup = [timing for timing in sg13g2.cell("dfrbp_1").timings if timing.timing_type == "setup_rising"]
    assert [(timing.pin, timing.related_pin) for timing in sky130_setup] == [("D", "CLK")]
    assert [(timing.pin, timing.related_pin) for timing in sg13g2_setup] == [("D", "CLK")]

    assert sky130_setup[0].tables["rise_constraint"] == KitTable(
        "vio_3_3_1", ("related_pin_transition", "constrained_pin_transition"), SKY130_VIO_NS, SKY130_VIO_NS)
    assert sg13g2_setup[0].tables["rise_constraint"] == KitTable(
        "CONSTRAINT_4x4", ("constrained_pin_transition", "related_pin_transition"), SG13G2_CONST_NS, SG13G2_CONST_NS)


def test_flip_flop_groups_and_sequential_arcs(sky130, sg13g2):
    sky130_cell = sky130.cell("dfrbp_1")
    assert sky130_cell.ffs == [{"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}]
    assert sky130_cell.pins["CLK"].clock is True
    assert sky130_cell.pins["D"].clock is False
    arcs = [(timing.pin, timing.related_pin, timing.timing_type, timing.timing_sense)
            for timing in sky130_cell.timings]
    assert ("Q", "RESET_B", "clear", "positive_unate") in arcs
    assert ("Q_N", "RESET_B", "preset", "negative_unate") in arcs
    pulse = sky130_cell.timings[0]
    assert (pulse.pin, pulse.timing_type) == ("CLK", "min_pulse_width")
    assert pulse.tables["rise_constraint"] == KitTable(
        "constraint_3_0_1", ("related_pin_transition",), SKY130_VIO_NS, None)

    sg13g2_cell = sg13g2.cell("dfrbp_1")
    assert sg13g2_cell.ffs == [{"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}]
    assert sg13g2_cell.pins["CLK"].clock is True
    assert sg13g2_cell.pins["RESET_B"].clock is False
    assert sg13g2_cell.pins["Q_N"].function == "IQN"


def test_three_state_cell_with_scalar_tables(sky130):
    cell = sky130.cell("ebufn_2")
    assert cell.pins["Z"].three_state == "(TE_B)"
    assert [timing.timing_type for timing in cell.timings] == \
        ["combinational", "three_state_enable", "three_state_disable"]
    disable = cell.timings[2]
    assert disable.tables["rise_transition"] == KitTable("scalar", (), (), None)
    assert disable.tables["cell_rise"].template == "del_1_7_7"


def test_table_without_index_takes_the_templates(tmp_path, sg13g2):
    own_pf = 'index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");'
    template_pf = 'index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");'
    sg13g2_liberty_copy(tmp_path, sg13g2,
                        (own_pf, template_pf, "lu_table_template (TIMING_DELAY_7x7ds1)"),
                        (own_pf, "", "cell (sg13g2_nand3_1)"))
    cell = load_kit("ihp-sg13g2", tmp_path).cell("nand3_1")
    tables = cell.timings[0].tables
    assert tables["cell_rise"].index_1 == SG13G2_SLEW_NS
    assert tables["cell_rise"].index_2 == (0.002, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32)
    assert tables["rise_transition"].index_2 == SG13G2_LOAD_PF


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_unknown_kit_lists_known_kits():
    with pytest.raises(KitError, match="nokit") as caught:
        load_kit("nokit")
    assert "sky130A" in str(caught.value)
    assert "ihp-sg13g2" in str(caught.value)


def test_kit_name_must_match_file(tmp_path):
    copy_kit(tmp_path, "sky130A", as_name="nokit")
    with pytest.raises(KitError, match=r"\[kit\] name is 'sky130A', expected 'nokit'"):
        load_kit("nokit", tmp_path)


def test_missing_liberty(tmp_path):
    copy_kit(tmp_path, "sky130A", "tt_025C_1v80.lib", "tt_025C_1v90.lib")
    with pytest.raises(KitError, match=r"\[corner\] liberty .*sky130_fd_sc_hd__tt_025C_1v90\.lib does not exist"):
        load_kit("sky130A", tmp_path)


@pytest.mark.parametrize("kit, section, key", [
    ("sky130A", "layout", "lef"),
    ("sky130A", "corner", "vdd_v"),
    ("sky130A", "netlist", "magicrc"),
    ("ihp-sg13g2", "netlist", "spice"),
    ("ihp-sg13g2", "spice", "models"),
])
def test_missing_key(tmp_path, kit, section, key):
    text = (KITS_DIR / f"{kit}.toml").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(f"{key} ")]
    assert len(lines) == len(text.splitlines()) - 1
    (tmp_path / f"{kit}.toml").write_text("\n".join(lines) + "\n")
    with pytest.raises(KitError, match=rf"{kit}\.toml: missing key {key} in \[{section}\]"):
        load_kit(kit, tmp_path)


def test_unknown_key(tmp_path):
    copy_kit(tmp_path, "ihp-sg13g2", "spiceinit_file =", "spiceinit_flie =")
    with pytest.raises(KitError, match=r"unknown key spiceinit_flie in \[spice\]"):
        load_kit("ihp-sg13g2", tmp_path)


def test_garbled_kit_file(tmp_path):
    copy_kit(tmp_path, "sky130A", "[layout]", "[layout")
    with pytest.raises(KitError, match=r"sky130A\.toml"):
        load_kit("sky130A", tmp_path)


@pytest.mark.parametrize("value", ["[]", '["32.95"]', "[-1.0]", "[0]", "[true]", "32.95"])
def test_garbled_disable_slews(tmp_path, value):
    copy_kit(tmp_path, "sky130A", "disable_slews_ps = [32.95, 35.9, 37.3]", f"disable_slews_ps = {value}")
    with pytest.raises(KitError, match=r"\[holdout\] disable_slews_ps"):
        load_kit("sky130A", tmp_path)


@pytest.mark.parametrize("value", ['"@m.{instance}[id]"', '"@m.{instance}.m{model}[id]{x}"',
                                   '"m.{instance}.m{model}[id]"', '""', "7"])
def test_garbled_channel_current(tmp_path, value):
    copy_kit(tmp_path, "sky130A", 'channel_current = "@m.{instance}.m{model}[id]"', f"channel_current = {value}")
    with pytest.raises(KitError, match=r"\[spice\] channel_current"):
        load_kit("sky130A", tmp_path)


def test_kit_without_disable_slews_names_none(tmp_path):
    copy_kit(tmp_path, "sky130A", "[holdout]\ndisable_slews_ps = [32.95, 35.9, 37.3]", "")
    assert load_kit("sky130A", tmp_path).disable_slews_s == ()


def test_garbled_supply_level(tmp_path):
    copy_kit(tmp_path, "ihp-sg13g2", 'VSS = "0"', 'VSS = "gnd"')
    with pytest.raises(KitError, match=r"\[supplies\] VSS: level 'gnd'"):
        load_kit("ihp-sg13g2", tmp_path)


def test_foreign_variable_in_path(tmp_path):
    copy_kit(tmp_path, "sky130A", 'lef = "$PDK_ROOT/', 'lef = "$PDK_HOME/')
    with pytest.raises(KitError, match=r"\[layout\] lef .* other than \$PDK_ROOT"):
        load_kit("sky130A", tmp_path)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("sky130A")


def test_cell_not_in_liberty(sky130):
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib: no cell sky130_fd_sc_hd__nocell_1"):
        sky130.cell("sky130_fd_sc_hd__nocell_1")


def test_cell_not_in_lef(tmp_path, sky130):
    text = sky130.lef_path.read_text()
    start = text.index("MACRO sky130_fd_sc_hd__inv_8\n")
    end = text.index("END sky130_fd_sc_hd__inv_8\n", start)
    lef = tmp_path / "inv_8_only.lef"
    lef.write_text(text[start:end] + "END sky130_fd_sc_hd__inv_8\n")
    copy_kit(tmp_path, "sky130A", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", str(lef))

    kit = load_kit("sky130A", tmp_path)
    assert kit.cell("inv_8").area_um2 == pytest.approx(4.14 * 2.72, rel=1e-12)
    with pytest.raises(KitError, match=r"inv_8_only\.lef: no MACRO sky130_fd_sc_hd__nand3_1"):
        kit.cell("nand3_1")


def test_pin_without_direction(tmp_path, sg13g2):
    sg13g2_liberty_copy(tmp_path, sg13g2, ('direction : "input";', "", "cell (sg13g2_nand3_1)"))
    kit = load_kit("ihp-sg13g2", tmp_path)
    with pytest.raises(KitError, match=r"edited\.lib: cell sg13g2_nand3_1 pin A has no direction"):
        kit.cell("nand3_1")


@pytest.mark.parametrize("line", [
    "input_threshold_pct_rise : 50;",
    "slew_upper_threshold_pct_fall : 80;",
    "slew_derate_from_library : 1;",
])
def test_missing_header_attribute(tmp_path, sg13g2, line):
    sg13g2_liberty_copy(tmp_path, sg13g2, (line, "", ""))
    kit = load_kit("ihp-sg13g2", tmp_path)
    name = line.split()[0]
    with pytest.raises(KitError, match=rf"edited\.lib: library has 0 {name} attributes, expected one"):
        kit.header


def test_corner_must_match_liberty(tmp_path):
    copy_kit(tmp_path, "ihp-sg13g2", "vdd_v         = 1.2", "vdd_v         = 1.3")
    kit = load_kit("ihp-sg13g2", tmp_path)
    with pytest.raises(KitError, match=r"nom_voltage 1\.2 differs from vdd_v 1\.3"):
        kit.header


def test_truncated_liberty(tmp_path, sg13g2):
    text = sg13g2.liberty_path.read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:len(text) // 2])
    liberty = str(sg13g2.liberty_path).replace(os.environ["PDK_ROOT"], "$PDK_ROOT")
    copy_kit(tmp_path, "ihp-sg13g2", liberty, str(path))
    kit = load_kit("ihp-sg13g2", tmp_path)
    with pytest.raises(KitError, match=r"truncated\.lib: \d+ group\(s\) left open"):
        kit.header
