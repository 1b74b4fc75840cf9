import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_summed_width_and_junctions():
    merged = merge_fingers.merge((CASES / "margins_drawn.spice").read_text())
    upper = [words for words in devices(merged) if words[2] == "nbias" and "t1" in words[1:4]]
    assert len(upper) == 1
    assert "w=2e-06" in upper[0] and "ng=2" in upper[0] and "ad=6.8e-13" in upper[0] and "ps=5.36e-06" in upper[0]


def test_stacked_devices_stay_apart_and_every_capacitor_is_kept():
    merged = merge_fingers.merge((CASES / "margins_drawn.spice").read_text())
    assert len(devices(merged)) == 4
    assert "C0 d1 vss 0.19p" in merged


def test_a_device_without_its_junction_geometry_fails():
    with pytest.raises(MergeError, match="ad="):
        merge_fingers.merge(".subckt c a b\nX0 a b a b sg13_lv_nmos w=1u l=4u\n.ends\n")


def test_a_garbled_size_fails():
    with pytest.raises(MergeError, match="not a number"):
        merge_fingers.merge(".subckt c a b\nX0 a b a b sg13_lv_nmos w=1x l=4u ad=0 as=0 pd=0 ps=0\n"
                            "X1 a b a b sg13_lv_nmos w=1x l=4u ad=0 as=0 pd=0 ps=0\n.ends\n")


def test_a_netlist_cut_inside_the_cell_fails():
    with pytest.raises(MergeError, match="ends inside"):
        merge_fingers.merge(".subckt c a b\nC0 a b 1f\n")
