import pytest

from conftest import check_runner, lines, load_case

CLEAN = "tap check: 1 boxes, 2 taps, 0 faults"


@pytest.fixture
def taps():
    return load_case("make_taps", "tests/cases/taps/make_taps.py")


@pytest.fixture
def tap_check():
    return check_runner("checks/taps.py")


def test_clean_block_passes(taps, tap_check, tmp_path):
    result = tap_check(taps.clean(tmp_path / "clean.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines(result) == [CLEAN]


@pytest.mark.parametrize("side, place", [
    ("left", "(-0.229,1.5)"),
    ("right", "(8.229,1.5)"),
    ("bottom", "(1.5,-0.229)"),
    ("top", "(1.5,6.229)"),
])
@pytest.mark.parametrize("overlap, code", [(-0.001, 0), (0.0, 0), (0.001, 1)],
                         ids=["clear", "touching", "inside"])
def test_vss_tap_at_box_edge(taps, tap_check, tmp_path, side, place, overlap, code):
    result = tap_check(taps.edge_tap(tmp_path / "edge.gds", side, overlap))
    assert result.returncode == code, result.stdout + result.stderr
    if code == 0:
        assert lines(result) == [CLEAN]
    else:
        assert lines(result) == [f"rail tap on VSS at {place} in top", "tap check: 1 boxes, 3 taps, 1 faults"]


def test_vss_tap_in_pwell_fails(taps, tap_check, tmp_path):
    result = tap_check(taps.rail_taps(tmp_path / "vss.gds", ("VSS",)))
    assert result.returncode == 1
    assert lines(result) == ["rail tap on VSS at (2.5,2) in top", "tap check: 1 boxes, 3 taps, 1 faults"]


def test_vdd_ntap_inside_fails(taps, tap_check, tmp_path):
    result = tap_check(taps.rail_taps(tmp_path / "vdd.gds", ("VDD",)))
    assert result.returncode == 1
    assert lines(result) == ["rail tap on VDD at (6,4.5) in top", "tap check: 1 boxes, 3 taps, 1 faults"]


def test_tap_on_each_rail_gives_two_faults(taps, tap_check, tmp_path):
    result = tap_check(taps.rail_taps(tmp_path / "both.gds", ("VSS", "VDD")))
    assert result.returncode == 1
    assert lines(result) == [
        "rail tap on VSS at (2.5,2) in top",
        "rail tap on VDD at (6,4.5) in top",
        "tap check: 1 boxes, 4 taps, 2 faults",
    ]


@pytest.mark.parametrize("label", ["vss", "VSS!"])
def test_rail_names_ignore_case_and_global_mark(taps, tap_check, tmp_path, label):
    result = tap_check(taps.rail_taps(tmp_path / "vss.gds", ("VSS",), vss_labels=(label,)))
    assert result.returncode == 1
    assert lines(result)[0] == f"rail tap on {label} at (2.5,2) in top"


def test_other_net_passes(taps, tap_check, tmp_path):
    result = tap_check(taps.rail_taps(tmp_path / "out.gds", ("VSS",), vss_labels=("VSSX",)))
    assert result.returncode == 0, result.stdout
    assert lines(result) == ["tap check: 1 boxes, 3 taps, 0 faults"]


def test_pw_shorted_to_vss_names_both(taps, tap_check, tmp_path):
    result = tap_check(taps.clean(tmp_path / "short.gds", pw_labels=("PW", "VSS")))
    assert result.returncode == 1
    assert lines(result) == ["rail tap on PW,VSS at (4,3) in top", "tap check: 1 boxes, 2 taps, 1 faults"]


@pytest.mark.parametrize("level", range(1, 8))
def test_net_is_traced_up_the_stack(taps, tap_check, tmp_path, level):
    result = tap_check(taps.stacked_tap(tmp_path / "stack.gds", level))
    assert result.returncode == 1, result.stdout
    assert lines(result)[0] == "rail tap on VSS at (2.5,2) in top"


@pytest.mark.parametrize("via", range(2, 8))
def test_missing_via_leaves_tap_unlabelled(taps, tap_check, tmp_path, via):
    result = tap_check(taps.stacked_tap(tmp_path / "open.gds", 7, missing_via=via))
    assert result.returncode == 0, result.stdout
    assert lines(result) == ["tap on an unlabelled net at (2.5,2) in top", "tap check: 1 boxes, 3 taps, 0 faults"]


def test_label_on_another_metal_does_not_name_the_net(taps, tap_check, tmp_path):
    result = tap_check(taps.stray_label(tmp_path / "stray.gds"))
    assert result.returncode == 0, result.stdout
    assert lines(result) == ["tap on an unlabelled net at (2.5,2) in top", "tap check: 1 boxes, 3 taps, 0 faults"]


def test_active_without_contact_is_no_tap(taps, tap_check, tmp_path):
    result = tap_check(taps.uncontacted_tap(tmp_path / "bare.gds"))
    assert result.returncode == 0, result.stdout
    assert lines(result) == [CLEAN]


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("overlap, code, count", [(0.0, 1, 3), (0.001, 0, 2)], ids=["touching", "overlapping"])
def test_gatpoly_over_active_makes_it_no_tap(taps, tap_check, tmp_path, kind, overlap, code, count):
    result = tap_check(taps.gated_tap(tmp_path / "gated.gds", overlap, kind))
    assert result.returncode == code, result.stdout
    assert lines(result)[-1] == f"tap check: 1 boxes, {count} taps, {code} faults"


@pytest.mark.parametrize("kind", ["n", "p"])
def test_transistor_source_on_rail_passes(taps, tap_check, tmp_path, kind):
    result = tap_check(taps.rail_mos(tmp_path / "mos.gds", kind))
    assert result.returncode == 0, result.stdout
    assert lines(result) == [CLEAN]


@pytest.mark.parametrize("butted", ["contacted", "bare"])
@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
def test_tap_butted_to_rail_source_fails(taps, tap_check, tmp_path, kind, rail, butted):
    result = tap_check(taps.rail_mos(tmp_path / "butted.gds", kind, butted))
    assert result.returncode == 1, result.stdout
    assert lines(result) == [f"rail tap on {rail} at (1.75,1.75) in top", "tap check: 1 boxes, 3 taps, 1 faults"]


def test_butted_taps_share_the_rail(taps, tap_check, tmp_path):
    result = tap_check(taps.butted_taps(tmp_path / "butted.gds"))
    assert result.returncode == 1, result.stdout
    assert lines(result) == [
        "rail tap on VSS at (2.04,2) in top",
        "rail tap on VSS at (2.5,2) in top",
        "tap check: 1 boxes, 4 taps, 2 faults",
    ]


@pytest.mark.parametrize("datatype, slit, code", [(0, False, 1), (22, False, 1), (0, True, 0)],
                         ids=["drawn", "filler", "slit"])
def test_metal_strap_to_rail(taps, tap_check, tmp_path, datatype, slit, code):
    result = tap_check(taps.strapped_tap(tmp_path / "strap.gds", datatype, slit))
    assert result.returncode == code, result.stdout
    if code:
        assert lines(result)[0] == "rail tap on VSS at (2.5,2) in top"
    else:
        assert lines(result)[0] == "tap on an unlabelled net at (2.5,2) in top"


def test_net_is_traced_through_gatpoly(taps, tap_check, tmp_path):
    result = tap_check(taps.poly_jumper(tmp_path / "jumper.gds"))
    assert result.returncode == 1, result.stdout
    assert lines(result) == ["rail tap on VSS at (2.5,2) in top", "tap check: 1 boxes, 3 taps, 1 faults"]


def test_tap_in_placed_cell_is_given_in_top_coordinates(taps, tap_check, tmp_path):
    result = tap_check(taps.placed(tmp_path / "placed.gds", 20.0, 5.0))
    assert result.returncode == 1
    assert lines(result) == ["rail tap on VSS at (22.5,7) in top", "tap check: 1 boxes, 3 taps, 1 faults"]


@pytest.mark.parametrize("faulty, place", [(0, "(2.5,2)"), (1, "(12.5,2)")])
def test_two_boxes_one_faulty(taps, tap_check, tmp_path, faulty, place):
    result = tap_check(taps.two_boxes(tmp_path / "two.gds", faulty))
    assert result.returncode == 1
    assert lines(result) == [f"rail tap on VSS at {place} in top", "tap check: 2 boxes, 5 taps, 1 faults"]


def test_vdd_tap_over_nbulay_without_pwell_passes(taps, tap_check, tmp_path):
    result = tap_check(taps.buried_vdd_tap(tmp_path / "buried.gds"))
    assert result.returncode == 0, result.stdout
    assert lines(result) == [CLEAN]


def test_named_cell_is_checked(taps, tap_check, tmp_path):
    path = taps.two_top_cells(tmp_path / "cells.gds")
    assert tap_check(path, "--cell", "first").returncode == 0
    faulty = tap_check(path, "--cell", "second")
    assert faulty.returncode == 1
    assert lines(faulty)[0] == "rail tap on VSS at (2.5,2) in second"


def test_two_top_cells_without_a_name_fail(taps, tap_check, tmp_path):
    result = tap_check(taps.two_top_cells(tmp_path / "cells.gds"))
    assert result.returncode == 2
    assert "has 2 top cells (first, second)" in result.stderr


def test_unknown_cell_fails(taps, tap_check, tmp_path):
    result = tap_check(taps.clean(tmp_path / "clean.gds"), "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell in" in result.stderr


def test_cell_without_box_fails(taps, tap_check, tmp_path):
    result = tap_check(taps.no_box(tmp_path / "plain.gds"))
    assert result.returncode == 1
    assert lines(result) == ["no box (nBuLay with P-well over it) in top", "tap check: 0 boxes, 0 taps, 1 faults"]


def test_missing_gds_fails(tap_check, tmp_path):
    result = tap_check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr
    assert result.stdout == ""


def test_garbled_gds_fails(taps, tap_check, tmp_path):
    result = tap_check(taps.garbled(tmp_path / "garbled.gds"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_gds_fails(taps, tap_check, tmp_path):
    result = tap_check(taps.truncated(tmp_path / "truncated.gds"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_built_sensor_passes(root, tap_check):
    path = root / "build/gds/bbics.gds"
    if not path.exists():
        pytest.fail(f"{path} is not built; run make layouts first")
    result = tap_check(path, "--cell", "bbics")
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines(result) == ["tap check: 1 boxes, 6 taps, 0 faults"]
