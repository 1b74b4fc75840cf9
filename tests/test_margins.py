from pathlib import Path

import pytest

import margins
from margins import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def netlists():
    schematic_text = (CASES / "margins_schematic.spice").read_text()
    schematic = margins.subcircuit_devices(schematic_text, "gm_dd")
    drawn_text = (CASES / "margins_drawn.spice").read_text()
    drawn = margins.subcircuit_devices(drawn_text, "gm_dd")
    return schematic, margins.fingers_of(schematic_text, schematic), drawn, margins.fingers_of(drawn_text, drawn)


# DEVICE MATCHING

def test_fingers_are_found_whichever_way_drain_and_source_were_extracted():
    schematic, fingers, drawn, drawn_fingers = netlists()
    found = margins.match_devices(schematic, fingers, drawn, drawn_fingers)
    assert found == {"XM6a": ["X1", "X3"], "XM6b": ["X2", "X4"], "XM10": ["X5"]}


def test_upper_and_lower_device_of_a_stack_are_not_confused():
    schematic, fingers, drawn, drawn_fingers = netlists()
    found = margins.match_devices(schematic, fingers, drawn, drawn_fingers)
    assert not set(found["XM6a"]) & set(found["XM6b"])


def test_a_finger_missing_from_the_drawn_cell_fails():
    schematic, fingers, drawn, drawn_fingers = netlists()
    del drawn["X3"]
    with pytest.raises(BenchError, match="XM6a: 2 fingers in the schematic, 1"):
        margins.match_devices(schematic, fingers, drawn, drawn_fingers)


def test_the_schematic_itself_maps_to_its_own_devices():
    schematic, fingers, _, _ = netlists()
    assert margins.match_devices(schematic, fingers, schematic, fingers)["XM6b"] == ["XM6b"]


def test_merged_fingers_count_by_their_ng():
    schematic, fingers, _, _ = netlists()
    drawn = {"X7": ("t1", "nbias", "t1m", "vss", "sg13_lv_nmos"), "X8": ("vss", "nbias", "t1m", "vss", "sg13_lv_nmos"),
             "X9": ("vdd", "d1", "out", "vdd", "sg13_lv_pmos")}
    found = margins.match_devices(schematic, fingers, drawn, {"X7": 2, "X8": 2, "X9": 1})
    assert found == {"XM6a": ["X7"], "XM6b": ["X8"], "XM10": ["X9"]}


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        margins.subcircuit_devices(".subckt other a b\n.ends\n", "gm_dd")


# PROBES

def test_current_is_summed_over_fingers_and_voltages_come_from_one():
    deck = ("let a = @n.xbp.xg1a.xm6a.nsg13_lv_nmos[ids]\n"
            "let b = @n.xbp.xg1a.xm6a.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm6a.nsg13_lv_nmos[vdss]\n")
    out = margins.rewrite_probes(deck, {"XM6a": ["X1", "X3"]})
    assert "(@n.xbp.xg1a.x1.nsg13_lv_nmos[ids] + @n.xbp.xg1a.x3.nsg13_lv_nmos[ids])" in out
    assert "@n.xbp.xg1a.x1.nsg13_lv_nmos[vds] - @n.xbp.xg1a.x1.nsg13_lv_nmos[vdss]" in out


def test_probes_outside_gm_dd_are_left_alone():
    deck = "let a = @n.xfollower.xms1.nsg13_lv_nmos[vds]\n"
    assert margins.rewrite_probes(deck, {"XMs1": ["X9"]}) == deck


def test_a_probe_of_a_device_that_gm_dd_lacks_fails():
    with pytest.raises(BenchError, match="XM99"):
        margins.rewrite_probes("@n.xbp.xg1a.xm99.nsg13_lv_nmos[vds]", {"XM6a": ["X1"]})


def test_a_quantity_without_a_rule_fails():
    with pytest.raises(BenchError, match="gm"):
        margins.rewrite_probes("@n.xbp.xg1a.xm6a.nsg13_lv_nmos[gm]", {"XM6a": ["X1"]})


# FIGURES

def test_figures_are_read_as_printed():
    values = margins.figures("Doing analysis at TEMP = 27.0\nunit_ratio = 0.998\nmin_margin_vt = 3.21\n")
    assert values == {"unit_ratio": 0.998, "min_margin_vt": 3.21}


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        margins.figures("unit_ratio = 0.9x8\nmin_margin_vt = 3.2\n")


def test_output_without_the_least_margin_fails():
    with pytest.raises(BenchError, match="min_margin_vt"):
        margins.figures("unit_ratio = 0.998\n")
