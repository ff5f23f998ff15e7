# Finger merge tests

import pytest

from layout.merge_fingers import MergeError, merge


def read(cases, name):
    return (cases / name).read_text().splitlines()


def devices(lines):
    found = []
    for line in lines:
        if line.startswith("xm"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            found.append((tuple(fields[1:5]), {name: float(value) for name, value in values.items()}))
    return found


# units and areas

def test_fingers_gather_into_schematic_units(cases):
    merged, _ = merge(read(cases, "merge_extracted.spice"), read(cases, "merge_schematic.spice"))
    units = devices(merged)
    inputs = [values for nets, values in units if nets == ("dn", "gate", "vss", "vss")]
    cascodes = [values for nets, values in units if nets[1] == "ncg"]

    # four input fingers make two units of two, one cascode of two fingers
    assert len(inputs) == 2 and len(cascodes) == 1
    assert all(unit["nf"] == 2 and unit["w"] == 10 for unit in inputs)

    # each unit is named after its schematic device
    assert [line.split()[0] for line in merged if line.startswith("xm")] == ["xmin1", "xmin2", "xmcas1"]

    # X1 was written the other way round, so its source area lands on dn
    assert sorted(unit["ad"] for unit in inputs) == [1 + 1, 1 + 4]
    assert sum(unit["as"] for unit in inputs) == pytest.approx(2 + 3 + 2 + 2)
    assert cascodes[0]["ad"] + cascodes[0]["as"] == pytest.approx(500 + 0.5 + 0.5 + 0.5)


def test_capacitors_are_kept(cases):
    merged, _ = merge(read(cases, "merge_extracted.spice"), read(cases, "merge_schematic.spice"))
    assert "Cw0 dn gate 6.2e-13" in merged and "Cw1 gate vss 2.05e-12" in merged
    assert merged[-1] == ".ends core"


# netlists that must fail

def test_uneven_finger_count_fails(cases):
    lines = [line for line in read(cases, "merge_extracted.spice") if not line.startswith("X3 ")]
    with pytest.raises(MergeError, match="do not make the schematic's 2 units of 2"):
        merge(lines, read(cases, "merge_schematic.spice"))


def test_finger_with_no_schematic_device_fails(cases):
    lines = read(cases, "merge_extracted.spice") + []
    lines.insert(2, "X9 so gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=5 l=1")
    with pytest.raises(MergeError, match="no schematic device"):
        merge(lines, read(cases, "merge_schematic.spice"))


def test_truncated_netlist_fails(cases):
    lines = [line for line in read(cases, "merge_extracted.spice") if not line.startswith(".ends")]
    with pytest.raises(MergeError, match="no .ends"):
        merge(lines, read(cases, "merge_schematic.spice"))


def test_garbled_size_fails(cases):
    lines = [line.replace("w=5 l=1", "w=5u5 l=1") if line.startswith("X0 ") else line
             for line in read(cases, "merge_extracted.spice")]
    with pytest.raises(MergeError, match="not a number"):
        merge(lines, read(cases, "merge_schematic.spice"))
