import re

import pytest

from plover.kit import (
    LEF_PATH,
    LIBERTY_PATH,
    MODELS_PATH,
    NETLIST_PATH,
    SPICEINIT_PATH,
    Kit,
    KitError,
)

KIT_NAME = "ihp-sg13g2"

# FAKE KIT FILES
FAKE_HEADER = """\
/* small stand-in for the kit header */
library (fake_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.01;
  default_input_pin_cap : 0.01;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.5;
  default_max_transition : 1.5;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fake_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fake_typ;
  lu_table_template (DELAY_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("0.01, 0.1, 0.2");
  }
  cell (fake_inv_1) {
    area : 1;
  }
}
"""

FAKE_NETLIST = """\
.subckt fake_inv_1 Y A
+ VDD VSS
.ends
"""

FAKE_LEF = """\
MACRO fake_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END fake_inv_1
END LIBRARY
"""

FAKE_SPICEINIT = """\
* osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/unused.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
"""


def write_fake_kit(pdk_root, header=FAKE_HEADER):
    root = pdk_root / KIT_NAME
    files = {
        NETLIST_PATH: FAKE_NETLIST,
        f"{MODELS_PATH}/cornerMOSlv.lib": "* corner\n",
        f"{MODELS_PATH}/sg13g2_moslv_mod.lib": "* model\n",
        f"{MODELS_PATH}/cornerRES.lib": "* not a deck input\n",
        SPICEINIT_PATH: FAKE_SPICEINIT,
        "libs.tech/ngspice/osdi/psp103.osdi": "",
        LIBERTY_PATH: header,
        LEF_PATH: FAKE_LEF,
    }
    for relative, text in files.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


@pytest.fixture(scope="module")
def kit():
    return Kit(KIT_NAME)


# REAL KIT

def test_header_conventions(kit):
    header = kit.header()
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_derate_from_library == 1.0
    assert header.nom_voltage == 1.2
    assert header.nom_temperature == 25.0
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0


def test_header_templates(kit):
    templates = kit.header().templates
    delay = templates["TIMING_DELAY_7x7ds1"]
    assert delay.kind == "lu_table_template"
    assert delay.indices[0][0] == 0.0186 and delay.indices[0][-1] == 2.5074
    assert delay.indices[1][0] == 0.001 and delay.indices[1][-1] == 0.3

    constraint = templates["CONSTRAINT_4x4"]
    assert [len(index) for index in constraint.indices] == [4, 4]


def test_header_is_cached(kit):
    assert kit.header() is kit.header()


def test_cell_area(kit):
    assert kit.cell_area("sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78, abs=1e-9)


def test_subckt_ports(kit):
    assert kit.subckt_ports("sg13g2_dfrbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_osdi_files_exist(kit):
    files = kit.osdi_files()
    assert files
    assert all(path.is_file() for path in files)


def test_input_files(kit):
    files = kit.input_files()
    assert files == sorted(files)
    assert {kit.netlist, kit.corner_lib, kit.spiceinit} <= set(files)
    assert set(kit.osdi_files()) <= set(files)


def test_unknown_cell(kit):
    with pytest.raises(KitError, match="sg13g2_nocell"):
        kit.cell_area("sg13g2_nocell")
    with pytest.raises(KitError, match="sg13g2_nocell"):
        kit.subckt_ports("sg13g2_nocell")


# BAD INPUT

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_root(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / KIT_NAME))):
        Kit(KIT_NAME, pdk_root=str(tmp_path))


def test_fake_kit_reads(tmp_path):
    root = write_fake_kit(tmp_path)
    kit = Kit(KIT_NAME, pdk_root=str(tmp_path))
    header = kit.header()
    assert header.library_name == "fake_typ"
    assert header.templates["DELAY_2x3"].indices == ((0.1, 1.0), (0.01, 0.1, 0.2))
    assert header.defaults["in_place_swap_mode"] == "match_footprint"
    assert kit.osdi_files() == [root / "libs.tech/ngspice/osdi/psp103.osdi"]
    assert kit.subckt_ports("fake_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert all(path.name != "cornerRES.lib" for path in kit.input_files())


def test_garbled_header(tmp_path):
    write_fake_kit(tmp_path, header=FAKE_HEADER.replace("nom_voltage : 1.2;", "nom_voltage : : {"))
    with pytest.raises(KitError, match=re.escape(LIBERTY_PATH)):
        Kit(KIT_NAME, pdk_root=str(tmp_path)).header()


def test_header_missing_attribute(tmp_path):
    write_fake_kit(tmp_path, header=FAKE_HEADER.replace("slew_derate_from_library : 1;", ""))
    with pytest.raises(KitError, match="slew_derate_from_library"):
        Kit(KIT_NAME, pdk_root=str(tmp_path)).header()


def test_header_without_library(tmp_path):
    write_fake_kit(tmp_path, header=FAKE_HEADER.replace("library (fake_typ)", "table (fake_typ)"))
    with pytest.raises(KitError, match="no library group"):
        Kit(KIT_NAME, pdk_root=str(tmp_path)).header()


def test_missing_liberty(tmp_path):
    root = write_fake_kit(tmp_path)
    (root / LIBERTY_PATH).unlink()
    with pytest.raises(KitError, match=re.escape(LIBERTY_PATH)):
        Kit(KIT_NAME, pdk_root=str(tmp_path))


def test_missing_osdi_file(tmp_path):
    root = write_fake_kit(tmp_path)
    (root / "libs.tech/ngspice/osdi/psp103.osdi").unlink()
    with pytest.raises(KitError, match="psp103.osdi"):
        Kit(KIT_NAME, pdk_root=str(tmp_path)).osdi_files()
