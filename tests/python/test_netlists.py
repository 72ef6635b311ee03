import re

import pytest

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rhigh"}


# lines with their "+" continuations joined, as xschem breaks long ones
def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells = {}
    name = None
    for line in joined(text):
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


# nodes and subcircuit of an X line, each in one case, since SPICE ignores case
def instance(fields):
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        return names, None
    return [node.upper() for node in names[:-1]], names[-1].lower()


def body_faults(cells):
    defined = {name.lower() for name in cells}
    faults = []
    for cell, lines in cells.items():
        for fields in lines:
            nodes, model = instance(fields)
            if not fields[0].upper().startswith("X"):
                faults.append(f"{cell}: {fields[0]} is no kit device instance")
            elif model is None:
                faults.append(f"{cell}: {fields[0]} names no subcircuit")
            elif model in KIT_DEVICES:
                if model.endswith("mos") and len(nodes) != 4:
                    faults.append(f"{cell}: {fields[0]} has {len(nodes)} nodes, not 4")
                elif model == "sg13_lv_nmos" and nodes[3] != "PW":
                    faults.append(f"{cell}: {fields[0]} has its body on {nodes[3]}")
            elif model not in defined:
                faults.append(f"{cell}: {fields[0]} is a {model}, neither a kit device nor a cell of the netlist")
    return faults


@pytest.mark.parametrize("cell", ["bbics_fe", "bbics_latch", "dff", "bbics", "bbics_guard8", "guard32", "bbics_guard32"])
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


@pytest.mark.parametrize("model", ["nch", "sg13_hv_nmos", "bbics_fe"])
def test_instance_of_a_foreign_model_is_found(model):
    text = f".subckt x VDD VSS PW\nXM1 A B C PW {model} w=1u l=1u\n.ends\n"
    assert body_faults(subcircuits(text)) == [
        f"x: XM1 is a {model}, neither a kit device nor a cell of the netlist"]


def test_instance_of_a_cell_of_the_netlist_passes():
    text = (".subckt top VDD VSS PW\nx1 VDD VSS PW part\n.ends\n"
            ".subckt part VDD VSS PW\nXM1 PW VDD VSS PW sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert body_faults(subcircuits(text)) == []


def test_kit_device_with_a_missing_node_is_found():
    text = ".subckt x VDD VSS PW\nXM1 A B PW sg13_lv_nmos w=1u l=1u\n.ends\n"
    assert body_faults(subcircuits(text)) == ["x: XM1 has 3 nodes, not 4"]


def test_instance_without_a_subcircuit_is_found():
    text = ".subckt x VDD VSS PW\nXM1 w=1u\n.ends\n"
    assert body_faults(subcircuits(text)) == ["x: XM1 names no subcircuit"]


def test_instance_continued_on_a_plus_line_is_read_whole():
    text = (".subckt top VDD VSS PW\nx1 VDD VSS\n+ PW part\n.ends\n"
            ".subckt part VDD VSS PW\nXM1 PW VDD VSS\n+ VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert body_faults(subcircuits(text)) == ["part: XM1 has its body on VSS"]
