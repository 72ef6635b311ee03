import pytest

from conftest import check_runner, lines, load_case

PASSES = "contract: lab8 passes"


@pytest.fixture
def cases():
    return load_case("make_cases", "tests/cases/contract/make_cases.py")


@pytest.fixture
def contract_check():
    return check_runner("checks/contract.py")


@pytest.fixture
def run(cases, contract_check, tmp_path):
    def run(layout=None, netlist=None, cell="lab8", extra=()):
        gds = cases.layout(tmp_path / "region.gds", **(layout or {}))
        spice = cases.netlist(tmp_path / "region.spice", **(netlist or {}))
        return contract_check("--gds", gds, "--netlist", spice, "--cell", cell, *extra)
    return run


def breaches(result):
    assert result.returncode == 1, result.stdout + result.stderr
    assert lines(result)[-1].startswith("contract: lab8 fails with ")
    return lines(result)[:-1]


def test_clean_region_passes(run):
    result = run()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines(result) == [PASSES]


@pytest.mark.parametrize("length, code", [(1.99, 1), (2.0, 0)])
def test_pin_length_limit(run, length, code):
    result = run(layout={"pin": "VSS", "length": length})
    assert result.returncode == code, result.stdout
    if code:
        assert breaches(result) == ["contract: pins: VSS bar is 1.99 um long, under 2 um (at 0.1, 2.65 um)"]


@pytest.mark.parametrize("start, code", [(0.01, 1), (0.005, 0)])
def test_pin_must_reach_the_left_edge(run, start, code):
    result = run(layout={"pin": "PW", "start": start})
    assert result.returncode == code, result.stdout
    if code:
        assert breaches(result) == [
            "contract: pins: PW bar ends at x = 0.01 um, 0.01 um right of the left edge at x = 0 um (at 0.11, 3.65 um)"]


def test_pin_on_metal3_fails(run):
    result = run(layout={"pin": "NW", "metal": 30})
    assert breaches(result) == ["contract: pins: NW is on Metal3 (30/25), not Metal4 (at 0.1, 4.65 um)"]


def test_pin_labelled_on_the_metal4_drawing_layer_passes(run):
    result = run(layout={"pin": "VDD", "datatype": 0})
    assert lines(result) == [PASSES]


def test_missing_pin_fails(run):
    result = run(layout={"absent": ("VDD",)})
    assert breaches(result) == ["contract: pins: no pin VDD (cell lab8)"]


@pytest.mark.parametrize("body, code", [("VSS", 1), ("PW", 0)])
def test_nmos_body_inside_a_subcircuit(run, body, code):
    result = run(netlist={"nmos_body": body})
    assert result.returncode == code, result.stdout
    if code:
        assert breaches(result) == [
            "contract: body: NMOS body on VSS, not PW (device x1/XMN1)",
            "contract: body: NMOS body on VSS, not PW (device x3/XMN1)",
        ]


def test_pmos_body_on_a_continuation_line_is_read(run):
    result = run(netlist={"pmos_body": "VDD"})
    assert breaches(result) == [
        "contract: body: PMOS body on VDD, not NW (device x1/XMP1)",
        "contract: body: PMOS body on VDD, not NW (device x3/XMP1)",
    ]


@pytest.mark.parametrize("body, code", [("VDD", 1), ("NW", 0)])
def test_pmos_body_in_the_region(run, body, code):
    result = run(netlist={"top_pmos_body": body})
    assert result.returncode == code, result.stdout
    if code:
        assert breaches(result) == ["contract: body: PMOS body on VDD, not NW (device XMP2)"]


def test_body_on_an_inner_net_is_named_by_its_path(run):
    result = run(netlist={"nmos_body": "nb"})
    assert breaches(result) == [
        "contract: body: NMOS body on x1/nb, not PW (device x1/XMN1)",
        "contract: body: NMOS body on x3/nb, not PW (device x3/XMN1)",
    ]


def test_instance_of_an_undefined_subcircuit_fails(run):
    result = run(netlist={"extra": "x9 Q VSS PW NW nand2\n"})
    assert breaches(result) == [
        "contract: body: nand2 is defined neither in the netlist nor in the kit, "
        "so its bodies are unseen (device x9)"]


@pytest.mark.parametrize("ports, code", [
    (("VDD", "VSS", "PW", "CLK", "D", "Q"), 1),
    (("VDD", "VSS", "PW", "NW", "CLK", "D", "Q"), 0),
    (("vdd", "vss", "pw", "nw", "CLK", "D", "Q"), 0),
])
def test_region_ports(run, ports, code):
    result = run(netlist={"ports": ports})
    assert result.returncode == code, result.stdout
    if code:
        assert breaches(result) == ["contract: subckt: port NW missing (subckt lab8, line 10)"]


def test_missing_subcircuit_fails(run):
    result = run(netlist={"cell": "lab9"})
    assert breaches(result)[0].startswith("contract: subckt: no .subckt lab8 (netlist ")


@pytest.mark.parametrize("name, clash, code", [
    ("OUT", "sensor port OUT", 1),
    ("Bbics_Latch", "sensor cell bbics_latch", 1),
    ("OUT1", None, 0),
    ("bbics_latch2", None, 0),
])
def test_subcell_names(run, name, clash, code):
    result = run(layout={"subcells": (name,)})
    assert result.returncode == code, result.stdout
    if code:
        assert breaches(result) == [f"contract: names: layout cell clashes with {clash} (cell {name})"]


@pytest.mark.parametrize("port, code", [("rst", 1), ("rstn", 0)])
def test_port_names(run, port, code):
    result = run(netlist={"ports": ("VDD", "VSS", "PW", "NW", "CLK", "D", "Q", port)})
    assert result.returncode == code, result.stdout
    if code:
        assert breaches(result) == ["contract: names: port clashes with sensor port RST (port rst of lab8)"]


def test_subcircuit_name_clash_fails(run):
    result = run(netlist={"replace": ("inv", "BBICS_FE")})
    assert breaches(result) == ["contract: names: subcircuit clashes with sensor cell bbics_fe (subckt BBICS_FE, line 2)"]


def test_sensor_lists_are_taken_from_the_command_line(run):
    result = run(layout={"subcells": ("OUT",)}, extra=("--sensor-cells", "bbics_hv", "--sensor-ports", "FLAG"))
    assert lines(result) == [PASSES]


def test_ring_with_a_gap_fails(run):
    result = run(layout={"gap": True})
    assert breaches(result) == ["contract: ring: ring gap at (0,0.85;0,7.15) in lab8"]


def test_vss_tap_in_the_box_fails(run):
    result = run(layout={"vss_tap": True})
    assert breaches(result) == ["contract: taps: rail tap on VSS at (4,6) in lab8"]


def test_two_breaches_are_both_reported(run):
    result = run(layout={"pin": "VDD", "length": 1.99}, netlist={"top_pmos_body": "VDD"})
    assert lines(result) == [
        "contract: body: PMOS body on VDD, not NW (device XMP2)",
        "contract: pins: VDD bar is 1.99 um long, under 2 um (at 0.1, 1.65 um)",
        "contract: lab8 fails with 2 breaches",
    ]


def test_missing_gds_fails(cases, contract_check, tmp_path):
    spice = cases.netlist(tmp_path / "region.spice")
    result = contract_check("--gds", tmp_path / "absent.gds", "--netlist", spice, "--cell", "lab8")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_missing_netlist_fails(cases, contract_check, tmp_path):
    gds = cases.layout(tmp_path / "region.gds")
    result = contract_check("--gds", gds, "--netlist", tmp_path / "absent.spice", "--cell", "lab8")
    assert result.returncode == 2
    assert "no such netlist" in result.stderr


@pytest.mark.parametrize("line, garbled", [
    ("M5 net1 CLK 0 PW sg13_lv_nmos w=0.3u l=0.13u", "M5 net1 CLK sg13_lv_nmos w=0.3u l=0.13u"),
    ("XR1 Q VSS PW rhigh", "@@ Q VSS PW rhigh"),
    (".SUBCKT inv", ".ENDS inv\n.SUBCKT inv"),
])
def test_garbled_netlist_line_fails(run, line, garbled):
    result = run(netlist={"replace": (line, garbled)})
    assert result.returncode == 2, result.stdout
    assert "region.spice: line" in result.stderr
    assert result.stdout == ""


def test_unknown_cell_fails(run):
    result = run(cell="nocell")
    assert result.returncode == 2
    assert "no cell nocell in" in result.stderr


def test_guard8_pins_stop_short_of_its_left_edge(root, contract_check):
    # guard8's Metal4 bars start inside its box, while the box's nBuLay sets the left edge
    gds = root / "build/gds/guard8.gds"
    spice = root / "build/netlist/guard8.spice"
    for path in (gds, spice):
        if not path.exists():
            pytest.fail(f"{path} is not built; run bin/terbik layout and bin/terbik schematic first")
    result = contract_check("--gds", gds, "--netlist", spice, "--cell", "guard8")
    assert result.returncode == 1, result.stdout + result.stderr
    assert lines(result) == [
        "contract: pins: VDD bar ends at x = 6.13 um, 7.6 um right of the left edge at x = -1.47 um (at 6.43, -2.5 um)",
        "contract: pins: VSS bar ends at x = 6.83 um, 8.3 um right of the left edge at x = -1.47 um (at 7.13, -1.9 um)",
        "contract: pins: PW bar ends at x = -0.3 um, 1.17 um right of the left edge at x = -1.47 um (at 0, -0.7 um)",
        "contract: pins: NW bar ends at x = -1.345 um, 0.125 um right of the left edge at x = -1.47 um (at 0.7, 1.1 um)",
        "contract: guard8 fails with 4 breaches",
    ]
