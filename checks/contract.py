#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

import klayout.db as db

import ring
import taps
from ring import InputError, layer_region, load, microns

DESCRIPTION = """\
Checks the contract of an outside guarded region before the block is drawn
around it. The rules:

  ring    every box of the cell is closed (checks/ring.py)
  taps    no tap inside a box is on VSS or VDD (checks/taps.py)
  body    in the netlist, flattened from .subckt CELL, every NMOS body is on
          PW and every PMOS body on NW
  subckt  the netlist holds .subckt CELL with the ports VDD, VSS, PW and NW
  pins    the top cell has VDD, VSS, PW and NW labelled on Metal4 (50/0 or
          50/25), each on a horizontal Metal4 bar at least 2 um long whose
          left end lies on the left edge of the cell (within 0.005 um)
  names   no layout cell, no subcircuit and no port of .subckt CELL is named,
          in any case, as a sensor cell or a sensor port

Each breach is printed as "contract: RULE: message (place)".
"""

EPILOG = """\
exit status: 0 when every rule holds, 1 on any breach,
2 on a missing or unreadable GDS or netlist, a netlist line that cannot be
parsed, or a cell that the GDS does not hold.
"""

PINS = ("VDD", "VSS", "PW", "NW")
PIN_LENGTH = 2.0
EDGE_TOLERANCE = 0.005
METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
METAL4 = 50
DRAWING, TEXT = 0, 25

NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}

# the kit's other subcircuits, none of which has a MOS body
KIT_OTHERS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "npn13g2_5t", "ntap1", "pnpmpa",
    "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1",
}


class Subcircuit:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.elements = []


class Element:
    def __init__(self, name, nets, model, line):
        self.name = name
        self.nets = nets
        self.model = model
        self.line = line


class Netlist:
    def __init__(self, path):
        self.path = path
        self.subcircuits = {}
        self.models = {}
        self.globals = {"0"}


def split_tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    found = []
    current = ""
    depth = 0
    quoted = False
    for char in text:
        if char == "'" and depth == 0:
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth = max(depth - 1, 0)
        if char.isspace() and depth == 0 and not quoted:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if current:
        found.append(current)
    return found


def without_parameters(words):
    kept = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        kept.append(word)
    return kept


def logical_lines(path, text):
    merged = []
    for number, raw in enumerate(text.splitlines(), start=1):
        # ngspice ends a line at ";" and at a "$" after blanks
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not merged:
                raise InputError(f"{path}: line {number}: continuation with no line before it")
            merged[-1][1] += " " + line[1:]
            continue
        merged.append([number, line])
    return merged


def parse_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"no such netlist: {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None

    netlist = Netlist(path)
    current = None
    control = False
    for number, line in logical_lines(path, text):
        words = split_tokens(line)
        first = words[0].lower()
        where = f"{path}: line {number}"

        # control blocks are ngspice script, not circuit
        if control:
            control = first != ".endc"
            continue
        if first == ".control":
            control = True
            continue

        if first == ".subckt":
            if current is not None:
                raise InputError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise InputError(f"{where}: .subckt without a name")
            current = Subcircuit(words[1], without_parameters(words[2:]), number)
            key = current.name.lower()
            if key in netlist.subcircuits:
                raise InputError(f"{where}: .subckt {current.name} defined twice")
            netlist.subcircuits[key] = current
        elif first == ".ends":
            if current is None:
                raise InputError(f"{where}: .ends outside any .subckt")
            current = None
        elif first == ".end":
            break
        elif first == ".global":
            netlist.globals.update(word.lower() for word in words[1:])
        elif first == ".model":
            if len(words) < 3:
                raise InputError(f"{where}: .model without a name and a type")
            netlist.models[words[1].lower()] = words[2].split("(")[0].lower()
        elif first.startswith("."):
            continue
        elif first[0] in "xm":
            terms = without_parameters(words[1:])
            least = 5 if first[0] == "m" else 2
            if len(terms) < least:
                raise InputError(f"{where}: {words[0]} needs at least {least - 1} nets and a model")
            if current is not None:
                current.elements.append(Element(words[0], terms[:-1], terms[-1], number))
        elif not first[0].isalpha():
            raise InputError(f"{where}: cannot parse: {line}")

    if current is not None:
        raise InputError(f"{path}: .subckt {current.name} at line {current.line} has no .ends")
    return netlist


def mos_type(netlist, model):
    key = model.lower()
    if key in NMOS:
        return "NMOS"
    if key in PMOS:
        return "PMOS"
    kind = netlist.models.get(key)
    if kind in ("nmos", "pmos"):
        return kind.upper()
    return None


def flatten(netlist, top):
    devices = []
    unseen = []

    def walk(subcircuit, mapping, prefix, stack):
        def net(name):
            key = name.lower()
            if key in mapping:
                return mapping[key]
            if key in netlist.globals:
                return name
            return prefix + name

        for element in subcircuit.elements:
            path = prefix + element.name
            nets = [net(name) for name in element.nets]
            model = element.model.lower()
            where = f"{netlist.path}: line {element.line}"

            if element.name[0].lower() == "m":
                kind = mos_type(netlist, model)
                if kind is None:
                    unseen.append((path, f"MOS model {element.model} is neither NMOS nor PMOS"))
                else:
                    devices.append((path, kind, nets[3]))
            elif model in netlist.subcircuits:
                child = netlist.subcircuits[model]
                if model in stack:
                    raise InputError(f"{where}: {element.name} instantiates {child.name} inside itself")
                if len(nets) != len(child.ports):
                    raise InputError(f"{where}: {element.name} has {len(nets)} nets, "
                                     f"{child.name} has {len(child.ports)} ports")
                inner = {port.lower(): outer for port, outer in zip(child.ports, nets)}
                walk(child, inner, path + "/", stack | {model})
            elif model in NMOS or model in PMOS:
                if len(nets) != 4:
                    raise InputError(f"{where}: {element.name} has {len(nets)} nets, {element.model} has 4")
                devices.append((path, mos_type(netlist, model), nets[3]))
            elif model not in KIT_OTHERS:
                unseen.append((path, f"{element.model} is defined neither in the netlist nor in the kit"))

    mapping = {port.lower(): port for port in top.ports}
    walk(top, mapping, "", {top.name.lower()})
    return devices, unseen


def body_breaches(netlist, top):
    devices, unseen = flatten(netlist, top)
    breaches = []
    for path, kind, body in devices:
        wanted = "PW" if kind == "NMOS" else "NW"
        if body.upper() != wanted:
            breaches.append(f"{kind} body on {body}, not {wanted} (device {path})")
    for path, reason in unseen:
        breaches.append(f"{reason}, so its bodies are unseen (device {path})")
    return breaches


def subckt_breaches(netlist, top, cell_name):
    if top is None:
        return [f"no .subckt {cell_name} (netlist {netlist.path})"]
    ports = {port.upper() for port in top.ports}
    return [f"port {pin} missing (subckt {top.name}, line {top.line})"
            for pin in PINS if pin not in ports]


def top_labels(layout, cell):
    labels = {}
    for metal, number in METALS:
        for datatype in (DRAWING, TEXT):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.setdefault(text.string.upper(), []).append(
                    (metal, f"{number}/{datatype}", db.Point(text.x, text.y)))
    return labels


def pin_faults(pin, point, metal4, edge, dbu):
    bar = next((polygon for polygon in metal4.each() if polygon.inside(point)), None)
    if bar is None:
        return [f"{pin} lies on no Metal4 shape"]
    bbox = bar.bbox()
    faults = []
    if bbox.height() >= bbox.width():
        faults.append(f"{pin} bar is {microns(bbox.width(), dbu)} um wide and "
                      f"{microns(bbox.height(), dbu)} um high, not horizontal")
    if bbox.width() < round(PIN_LENGTH / dbu):
        faults.append(f"{pin} bar is {microns(bbox.width(), dbu)} um long, under {PIN_LENGTH:g} um")
    if bbox.left - edge > round(EDGE_TOLERANCE / dbu):
        faults.append(f"{pin} bar ends at x = {microns(bbox.left, dbu)} um, "
                      f"{microns(bbox.left - edge, dbu)} um right of the left edge "
                      f"at x = {microns(edge, dbu)} um")
    return faults


def pin_breaches(layout, cell):
    dbu = layout.dbu
    edge = cell.bbox().left
    metal4 = layer_region(layout, cell, (METAL4, DRAWING)).merged()
    labels = top_labels(layout, cell)

    def at(point):
        return f"(at {microns(point.x, dbu)}, {microns(point.y, dbu)} um)"

    breaches = []
    for pin in PINS:
        placed = labels.get(pin, [])
        on_metal4 = [point for metal, _, point in placed if metal == "Metal4"]
        if not placed:
            breaches.append(f"no pin {pin} (cell {cell.name})")
        elif not on_metal4:
            breaches += [f"{pin} is on {metal} ({layer}), not Metal4 {at(point)}"
                         for metal, layer, point in placed]
        else:
            # one good bar is enough, since the block joins a net at one bar
            faults = [(point, pin_faults(pin, point, metal4, edge, dbu)) for point in on_metal4]
            if all(found for _, found in faults):
                breaches += [f"{fault} {at(point)}" for point, found in faults for fault in found]
    return breaches


def name_breaches(layout, cell, netlist, top, sensor_cells, sensor_ports):
    clashes = {name.lower(): f"sensor cell {name}" for name in sensor_cells}
    clashes.update({name.lower(): f"sensor port {name}" for name in sensor_ports})

    breaches = []
    cells = [cell] + [layout.cell(index) for index in sorted(cell.called_cells())]
    for each in cells:
        if each.name.lower() in clashes:
            breaches.append(f"layout cell clashes with {clashes[each.name.lower()]} (cell {each.name})")
    for subcircuit in netlist.subcircuits.values():
        if subcircuit.name.lower() in clashes:
            breaches.append(f"subcircuit clashes with {clashes[subcircuit.name.lower()]} "
                            f"(subckt {subcircuit.name}, line {subcircuit.line})")
    if top is not None:
        for port in top.ports:
            if port.lower() in clashes:
                breaches.append(f"port clashes with {clashes[port.lower()]} (port {port} of {top.name})")
    return breaches


def check(layout, cell, netlist, sensor_cells, sensor_ports):
    top = netlist.subcircuits.get(cell.name.lower())
    breaches = []
    notes = []

    _, faults = ring.check(layout, cell)
    breaches += [("ring", fault) for fault in faults]

    _, _, faults, found = taps.check(layout, cell)
    breaches += [("taps", fault) for fault in faults]
    notes += [("taps", note) for note in found]

    if top is not None:
        breaches += [("body", breach) for breach in body_breaches(netlist, top)]
    breaches += [("subckt", breach) for breach in subckt_breaches(netlist, top, cell.name)]
    breaches += [("pins", breach) for breach in pin_breaches(layout, cell)]
    breaches += [("names", breach)
                 for breach in name_breaches(layout, cell, netlist, top, sensor_cells, sensor_ports)]
    return breaches, notes


def names(text):
    return [name for name in re.split(r"[\s,]+", text) if name]


def main(argv):
    parser = argparse.ArgumentParser(
        prog="contract.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--gds", required=True, help="layout of the region")
    parser.add_argument("--netlist", required=True, help="SPICE netlist of the region")
    parser.add_argument("--cell", required=True, help="the region's cell and subcircuit")
    parser.add_argument("--sensor-cells", default="bbics bbics_fe bbics_latch",
                        help="cells of the sensor, separated by blanks")
    parser.add_argument("--sensor-ports", default="RST OUT OUTB",
                        help="ports of the sensor, separated by blanks")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        netlist = parse_netlist(arguments.netlist)
        breaches, notes = check(layout, cell, netlist,
                                names(arguments.sensor_cells), names(arguments.sensor_ports))
    except InputError as error:
        print(f"contract: {error}", file=sys.stderr)
        return 2

    for rule, note in notes:
        print(f"contract: {rule}: note: {note}", file=sys.stderr)
    for rule, breach in breaches:
        print(f"contract: {rule}: {breach}")
    if breaches:
        print(f"contract: {cell.name} fails with {len(breaches)} breaches")
        return 1
    print(f"contract: {cell.name} passes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
