import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import pex

LONE = """* lone cell
.subckt cmim
X0 c1_n811_n811# m5_n931_n931# cap_cmim l=8.11u w=8.11u
C0 m5_n931_n931# c1_n811_n811# 0.77508f
C1 c1_n811_n811# sub 1.10332f $ **FLOATING
.ends
"""

RAW = """* core
.subckt core1
X1 a_1# b_2# cap_cmim l=8.11u w=8.11u
X2 VSS VSS cap_cmim l=8.11u w=8.11u
X3 S G a_1# VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.45u
C1 b_2# a_1# 1.02804f
C2 a_1# VSS 2.1f $ **FLOATING
C3 S G 0.04f
.ends
"""

SCHEMATIC = """.subckt sw A B EN VSS
.ends sw
.subckt core1 S G VSS
.ends core1
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def card(path, first, second):
    for line in open(path):
        fields = line.split()
        if fields and fields[0].startswith("C") and {fields[1], fields[2]} == {first, second}:
            return pex.number(fields[3])
    raise AssertionError(f"no card between {first} and {second}")


def build(tmp_path, raw=RAW, lone=LONE, schematic=SCHEMATIC):
    out = str(tmp_path / "core1_pex.spice")
    pex.main(["pex.py", write(tmp_path, "raw.spice", raw), write(tmp_path, "lone.spice", lone),
              write(tmp_path, "schematic.spice", schematic), out])
    return out


def test_fringe_removed_between_active_plates(tmp_path):
    out = build(tmp_path)
    assert card(out, "a_1", "b_2") == pytest.approx(0.25296e-15, abs=1e-20)
    assert card(out, "a_1", "VSS") == pytest.approx(2.1e-15)
    assert card(out, "S", "G") == pytest.approx(0.04e-15)


def test_ports_in_schematic_order_and_post_layout_devices(tmp_path):
    text = open(build(tmp_path)).read()
    assert ".subckt core1 S G VSS\n" in text
    assert "sg13_hv_nmos" in text and "pre_layout=0" in text
    assert "#" not in text.split("\n", 1)[1]


def test_two_instances_on_one_pair_remove_twice(tmp_path):
    raw = RAW.replace("X2 VSS VSS", "X2 a_1# b_2#").replace("1.02804f", "2.0f")
    out = build(tmp_path, raw=raw)
    assert card(out, "a_1", "b_2") == pytest.approx(2.0e-15 - 2 * 0.77508e-15, abs=1e-20)


def test_split_cards_merged_before_removal(tmp_path):
    raw = RAW.replace("C3 S G", "C4 a_1# b_2# 0.5f\nC3 S G")
    out = build(tmp_path, raw=raw)
    assert card(out, "a_1", "b_2") == pytest.approx(1.52804e-15 - 0.77508e-15, abs=1e-20)
    plates = [line for line in open(out) if line.startswith("C") and set(line.split()[1:3]) == {"a_1", "b_2"}]
    assert len(plates) == 1


def test_coupling_smaller_than_fringe_fails(tmp_path):
    with pytest.raises(pex.PexError, match="less than"):
        build(tmp_path, raw=RAW.replace("1.02804f", "0.5f"))


def test_missing_plate_coupling_fails(tmp_path):
    with pytest.raises(pex.PexError, match="no extracted capacitance"):
        build(tmp_path, raw=RAW.replace("C1 b_2# a_1# 1.02804f\n", ""))


def test_other_size_fails(tmp_path):
    with pytest.raises(pex.PexError, match="no lone extraction"):
        build(tmp_path, raw=RAW.replace("X1 a_1# b_2# cap_cmim l=8.11u w=8.11u",
                                        "X1 a_1# b_2# cap_cmim l=8u w=8u"))


def test_lone_cell_without_fringe_fails(tmp_path):
    with pytest.raises(pex.PexError, match="no capacitance"):
        build(tmp_path, lone=LONE.replace("C0 m5_n931_n931# c1_n811_n811# 0.77508f\n", ""))


def test_port_absent_from_extraction_fails(tmp_path):
    with pytest.raises(pex.PexError, match="ports with no net"):
        build(tmp_path, schematic=SCHEMATIC.replace("S G VSS", "S G OUT VSS"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(pex.PexError, match="not a value"):
        build(tmp_path, raw=RAW.replace("0.04f", "0.0x4f"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pex.PexError, match="cannot read"):
        pex.main(["pex.py", str(tmp_path / "none.spice"), write(tmp_path, "lone.spice", LONE),
                  write(tmp_path, "schematic.spice", SCHEMATIC), str(tmp_path / "out.spice")])
