# ==============================================================================
# test_merge_fingers.py -- tests of the extraction finger merge
# ==============================================================================
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_pair.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[5].startswith("sg13_"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_become_one_device():
    text, fingers, count = merge_fingers.merge(CASE.read_text())
    merged = devices(text)
    assert (fingers, count) == (6, 3)
    nets, parameters = merged["X0"]
    assert nets == ["tail", "in", "da", "tail"]
    assert (parameters["w"], parameters["ng"], parameters["m"]) == ("10u", "1", "2")


def test_junctions_are_per_finger_and_follow_its_orientation():
    merged = devices(merge_fingers.merge(CASE.read_text())[0])
    # X1 is drawn drain-first, so its 1.9p drain joins X0's 1.9p source side
    parameters = merged["X0"][1]
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(3.4e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(1.9e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx(20.68e-6)
    assert merge_fingers.value(parameters["ps"]) == pytest.approx(10.38e-6)


def test_unequal_junctions_are_averaged_over_the_group():
    # X4 (drain db) is X2 (drain tail) turned round, with its own junctions
    parameters = devices(merge_fingers.merge(CASE.read_text())[0])["X2"][1]
    assert (parameters["w"], parameters["ng"], parameters["m"]) == ("10u", "1", "2")
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(1.7e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(1.2e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx(10.34e-6)
    assert merge_fingers.value(parameters["ps"]) == pytest.approx(6.19e-6)


def test_orientation_order_does_not_matter():
    text = CASE.read_text().replace("X0 tail in da", "X9 tail in da")
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X9"))
    second = next(index for index, line in enumerate(lines) if line.startswith("X1 "))
    lines[first], lines[second] = lines[second], lines[first]
    parameters = devices(merge_fingers.merge("\n".join(lines))[0])["X1"][1]
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(1.9e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(3.4e-12)


def test_other_gate_or_length_stays_apart():
    merged = devices(merge_fingers.merge(CASE.read_text())[0])
    assert merged["X2"][1]["m"] == "2"
    assert merged["X5"][1]["l"] == "0.4u"
    assert (merged["X5"][1]["w"], merged["X5"][1]["ng"], merged["X5"][1]["m"]) == ("10u", "1", "1")


def test_tied_dummy_is_dropped_and_other_lines_kept():
    text = merge_fingers.merge(CASE.read_text())[0]
    assert "X3 " not in text
    assert "Cw0 da db 1.2e-15" in text
    assert "X6 da vss vss rppd l=19.2u w=20u b=0" in text
    assert text.rstrip().endswith(".ends pair")


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.read_text().replace("w=10u l=0.2u pre", "w=10uu l=0.2u pre", 1))


@pytest.mark.parametrize("old, new", [
    ("X1 da in tail tail sg13_lv_pmos", "X1 da in tail sg13_lv_pmos"),
    (" w=10u l=0.2u pre", " w 10u l=0.2u pre"),
    ("l=0.2u pre_layout=0\nX1", "l=0.2u pre_layout=0\n+ m=2\nX1"),
    ("w=10u l=0.2u pre", "w=10u l=0.2u ng=2 pre"),
])
def test_garbled_mos_line_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.replace(old, new, 1))


def test_missing_width_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.read_text().replace(" w=10u l=0.2u pre", " l=0.2u pre", 1))


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 2


# ------------------------------------------------------------------------------
# Schematic names
# ------------------------------------------------------------------------------

SCHEMATIC = Path(__file__).parent / "cases" / "pair_schematic.spice"


def test_merged_devices_take_the_schematic_names():
    names = merge_fingers.schematic_names(SCHEMATIC.read_text())
    merged = devices(merge_fingers.merge(CASE.read_text(), names)[0])
    assert sorted(merged) == ["xmin", "xmlong", "xmref"]
    assert merged["xmin"][0] == ["tail", "in", "da", "tail"]
    assert merged["xmlong"][1]["l"] == "0.4u"


def test_name_held_by_two_schematic_devices_is_not_used():
    text = SCHEMATIC.read_text().replace("xmlong  db  ref  tail tail sg13_lv_pmos w=10u l=0.4u",
                                         "xmtwin  tail ref db   tail sg13_lv_pmos w=10u l=0.2u")
    names = merge_fingers.schematic_names(text)
    merged = devices(merge_fingers.merge(CASE.read_text(), names)[0])
    assert "xmref" not in merged and "xmtwin" not in merged
    assert "X2" in merged


def test_schematic_with_no_device_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.schematic_names("* nothing\n.subckt pair a b\n.ends pair\n")


def test_resistor_takes_the_schematic_name():
    names = merge_fingers.schematic_names(SCHEMATIC.read_text())
    text = merge_fingers.merge(CASE.read_text(), names)[0]
    assert "xrload da vss vss rppd l=19.2u w=20u b=0" in text
    other = SCHEMATIC.read_text().replace("w=20u l=19.2u", "w=10u l=19.2u")
    assert "X6 da vss vss rppd" in merge_fingers.merge(CASE.read_text(), merge_fingers.schematic_names(other))[0]
