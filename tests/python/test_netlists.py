import re

import pytest

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rhigh"}


def subcircuits(text):
    cells = {}
    name = None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            cells[name] = []
        elif line.lower().startswith(".ends"):
            name = None
        elif name and line and line[0].isalpha():
            cells[name].append(line.split())
    if not cells:
        raise ValueError("no subcircuit in the netlist")
    return cells


def body_faults(cells):
    faults = []
    for cell, lines in cells.items():
        for fields in lines:
            if not fields[0].upper().startswith("X"):
                faults.append(f"{cell}: {fields[0]} is no kit device instance")
            elif fields[5] == "sg13_lv_nmos" and fields[4] != "PW":
                faults.append(f"{cell}: {fields[0]} has its body on {fields[4]}")
            elif len(fields) > 5 and fields[5].startswith("sg13") and fields[5] not in KIT_DEVICES:
                faults.append(f"{cell}: {fields[0]} is a {fields[5]}")
    return faults


@pytest.mark.parametrize("cell", ["bbics_fe", "bbics_latch"])
def test_every_nmos_body_is_pw(root, cell):
    path = root / "build/netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is not built; run make netlists first")
    assert body_faults(subcircuits(path.read_text())) == []


def test_nmos_on_vss_body_is_found():
    text = ".subckt x VDD VSS PW\nXM1 A B VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    assert body_faults(subcircuits(text)) == ["x: XM1 has its body on VSS"]


def test_ideal_source_is_found():
    text = ".subckt x VDD VSS PW\nV1 PW VSS 0.5\n.ends\n"
    assert body_faults(subcircuits(text)) == ["x: V1 is no kit device instance"]


def test_empty_netlist_fails():
    with pytest.raises(ValueError):
        subcircuits("* nothing\n")
