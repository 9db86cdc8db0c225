"""Integrator capacitors against C1 >= 100 fF and C_AZ = C2 = 4 C1."""

import os
import shutil
from pathlib import Path

import pytest

from lysdelta.capacitors import capacitance_ff, faults, integrator, kit_model, main
from lysdelta.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "capacitors"
BUILD = ROOT / "build"

# The kit's typical MIM, 1.5 fF/um2 and 40 aF/um of edge, as the model files give it.
TYPICAL = (1.5e-15, 40e-18)

# The shipped cells, each with the net on C1's top plate.
CELLS = [("xschem/integrator1.spice", "CT"), ("xschem/integrator2.spice", "IN"),
         ("extracted/integrator1.spice", "ct")]


def case(name):
    return (CASES / name).read_text()


def test_kit_model_is_the_typical_mim():
    print("reading the kit's cap_cmim model")
    area, edge = kit_model()
    assert area == pytest.approx(TYPICAL[0], rel=1e-9)
    assert edge == pytest.approx(TYPICAL[1], rel=1e-9)


def test_unit_known_answers():
    assert capacitance_ff(8.1, 8.1, TYPICAL) == pytest.approx(98.415 + 1.296, abs=1e-6)
    assert capacitance_ff(8.13, 8.13, TYPICAL) == pytest.approx(99.14535 + 1.3008, abs=1e-6)
    assert capacitance_ff(2, 8, TYPICAL) == pytest.approx(24 + 0.8, abs=1e-6)


def test_schematic_8p1_unit_is_under_100_ff():
    totals = integrator(case("schematic_8p1.spice"), "IN", TYPICAL)
    assert totals["C1"] == pytest.approx(99.711, abs=1e-3)
    assert totals["C_AZ"] == pytest.approx(4 * 99.711, abs=4e-3)
    assert faults(totals) == ["C1 is 99.71 fF, under 100 fF"]


def test_extracted_8p1_unit_is_under_100_ff():
    totals = integrator(case("extracted_8p1.spice"), "ct", TYPICAL)
    assert totals["C1"] == pytest.approx(99.711, abs=1e-3)
    assert totals["C2"] == pytest.approx(4 * 99.711, abs=4e-3)
    assert faults(totals) == ["C1 is 99.71 fF, under 100 fF"]


def test_8p13_unit_passes():
    totals = integrator(case("schematic_8p13.spice"), "IN", TYPICAL)
    assert totals["C1"] == pytest.approx(100.446, abs=1e-3)
    assert faults(totals) == []


def test_missing_c2_unit_breaks_the_ratio():
    totals = integrator(case("c2_three_units.spice"), "IN", TYPICAL)
    assert faults(totals) == ["C2 is 3.0000 C1, not 4 C1"]


def test_garbled_width_fails():
    with pytest.raises(MeasureError, match="8.13x-6"):
        integrator(case("garbled_width.spice"), "IN", TYPICAL)


def test_exchanged_plates_fail():
    with pytest.raises(MeasureError, match="top plate"):
        integrator(case("c1_plates_exchanged.spice"), "IN", TYPICAL)


def test_netlist_without_c1_fails():
    with pytest.raises(MeasureError, match="C1"):
        integrator(case("schematic_8p13.spice"), "CT", TYPICAL)


def test_missing_and_garbled_model_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such model file"):
        kit_model(tmp_path)
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    shutil.copy(kit / "capacitors_mod.lib", models)
    (models / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n")
    with pytest.raises(MeasureError, match="cap_carea"):
        kit_model(tmp_path)


def test_missing_netlist_fails_on_the_command_line(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "--c1-top", "CT"]) == 1
    assert "No such file" in capsys.readouterr().out


@pytest.mark.parametrize("netlist, c1_top", CELLS)
def test_shipped_integrator(netlist, c1_top):
    path = BUILD / netlist
    print(f"checking {path}")
    assert path.is_file(), f"{path} is missing: run make all extract first"
    totals = integrator(path.read_text(), c1_top, kit_model())
    print(", ".join(f"{name} {total:.2f} fF" for name, total in totals.items()))
    assert faults(totals) == []
