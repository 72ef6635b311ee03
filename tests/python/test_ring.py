import pytest

from conftest import check_runner, lines, load_case


@pytest.fixture
def rings():
    return load_case("make_rings", "tests/cases/ring/make_rings.py")


@pytest.fixture
def ring_check():
    return check_runner("checks/ring.py")


def test_closed_box_passes(rings, ring_check, tmp_path):
    result = ring_check(rings.box(tmp_path / "closed.gds"))
    assert result.returncode == 0, result.stdout
    assert lines(result) == ["ring check: 1 boxes, 0 faults"]


@pytest.mark.parametrize("width, code", [(0.61, 1), (0.62, 0), (0.63, 0)])
def test_ring_width_limit(rings, ring_check, tmp_path, width, code):
    result = ring_check(rings.box(tmp_path / "ring.gds", ring=width))
    assert result.returncode == code, result.stdout


def test_narrow_ring_names_every_side(rings, ring_check, tmp_path):
    result = ring_check(rings.box(tmp_path / "narrow.gds", ring=0.61))
    assert sorted(lines(result)[:-1]) == [
        "ring narrower than 0.62 um along (0,0;0,3.48) in top",
        "ring narrower than 0.62 um along (0,0;4.77,0) in top",
        "ring narrower than 0.62 um along (0,3.48;4.77,3.48) in top",
        "ring narrower than 0.62 um along (4.77,0;4.77,3.48) in top",
    ]
    assert lines(result)[-1] == "ring check: 1 boxes, 4 faults"


@pytest.mark.parametrize("side, gap", [
    ("bottom", "(0.85,0;3.92,0)"),
    ("right", "(4.77,0.85;4.77,2.63)"),
    ("top", "(0.85,3.48;3.92,3.48)"),
    ("left", "(0,0.85;0,2.63)"),
])
def test_missing_side_fails(rings, ring_check, tmp_path, side, gap):
    result = ring_check(rings.box(tmp_path / "open.gds", missing=(side,)))
    assert result.returncode == 1
    assert lines(result) == [f"ring gap at {gap} in top", "ring check: 1 boxes, 1 faults"]


def test_gap_next_to_narrow_side_reports_both(rings, ring_check, tmp_path):
    result = ring_check(rings.box(tmp_path / "open.gds", ring=0.61, missing=("left",)))
    assert result.returncode == 1
    assert "ring gap at (0,0.61;0,2.87) in top" in lines(result)
    assert "ring narrower than 0.62 um along (0.62,3.48;4.77,3.48) in top" in lines(result)


@pytest.mark.parametrize("over, code", [(0.61, 1), (0.62, 0)])
def test_ring_counts_only_over_nbulay(rings, ring_check, tmp_path, over, code):
    result = ring_check(rings.box(tmp_path / "beyond.gds", ring=over, beyond=0.85 - over))
    assert result.returncode == code, result.stdout


def test_ring_inset_from_nbulay_edge_fails(rings, ring_check, tmp_path):
    result = ring_check(rings.box(tmp_path / "inset.gds", inset=0.1))
    assert result.returncode == 1
    assert len([line for line in lines(result) if line.startswith("ring gap at")]) == 4


def test_pwell_meeting_nbulay_corner_in_a_point_fails(rings, ring_check, tmp_path):
    result = ring_check(rings.corner_touch(tmp_path / "corner.gds"))
    assert result.returncode == 1
    assert "ring narrower than 0.62 um along (4,4;4,4.62) in top" in lines(result)


@pytest.mark.parametrize("touching", [True, False], ids=["merged_with_ring", "island"])
def test_inner_nwell_passes(rings, ring_check, tmp_path, touching):
    result = ring_check(rings.box_with_inner_nwell(tmp_path / "inner.gds", touching))
    assert result.returncode == 0, result.stdout
    assert lines(result) == ["ring check: 1 boxes, 0 faults"]


@pytest.mark.parametrize("broken, gap", [("first", "(0,0.85;0,2.63)"), ("second", "(10,0.85;10,2.63)")])
def test_two_boxes_one_broken_fails(rings, ring_check, tmp_path, broken, gap):
    result = ring_check(rings.two_boxes(tmp_path / "two.gds", broken))
    assert result.returncode == 1
    assert lines(result) == [f"ring gap at {gap} in top", "ring check: 2 boxes, 1 faults"]


def test_box_in_placed_cell_passes(rings, ring_check, tmp_path):
    result = ring_check(rings.placed_box(tmp_path / "placed.gds", 20.0, 5.0))
    assert result.returncode == 0, result.stdout


def test_gap_in_placed_cell_is_given_in_top_coordinates(rings, ring_check, tmp_path):
    result = ring_check(rings.placed_box(tmp_path / "placed.gds", 20.0, 5.0, missing=("bottom",)))
    assert result.returncode == 1
    assert lines(result)[0] == "ring gap at (20.85,5;23.92,5) in top"


def test_named_cell_is_checked(rings, ring_check, tmp_path):
    path = rings.two_top_cells(tmp_path / "cells.gds")
    assert ring_check(path, "first").returncode == 0
    broken = ring_check(path, "second")
    assert broken.returncode == 1
    assert lines(broken)[0] == "ring gap at (0.85,3.48;3.92,3.48) in second"


def test_two_top_cells_without_a_name_fail(rings, ring_check, tmp_path):
    result = ring_check(rings.two_top_cells(tmp_path / "cells.gds"))
    assert result.returncode == 2
    assert "has 2 top cells (first, second)" in result.stderr


def test_missing_gds_fails(ring_check, tmp_path):
    result = ring_check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_garbled_gds_fails(rings, ring_check, tmp_path):
    result = ring_check(rings.garbled(tmp_path / "garbled.gds"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_gds_fails(rings, ring_check, tmp_path):
    result = ring_check(rings.truncated(tmp_path / "truncated.gds"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_unknown_cell_fails(rings, ring_check, tmp_path):
    result = ring_check(rings.box(tmp_path / "closed.gds"), "nocell")
    assert result.returncode == 2
    assert "no cell nocell in" in result.stderr


def test_cell_without_box_fails(rings, ring_check, tmp_path):
    result = ring_check(rings.no_box(tmp_path / "plain.gds"))
    assert result.returncode == 1
    assert lines(result) == ["no box (nBuLay with P-well over it) in top", "ring check: 0 boxes, 1 faults"]


def test_nbulay_under_nwell_alone_is_no_box(rings, ring_check, tmp_path):
    result = ring_check(rings.buried_nwell(tmp_path / "buried.gds"))
    assert result.returncode == 1
    assert lines(result)[-1] == "ring check: 0 boxes, 1 faults"


def test_built_sensor_passes(root, ring_check):
    path = root / "build/gds/bbics.gds"
    if not path.exists():
        pytest.fail(f"{path} is not built; run make layouts first")
    result = ring_check(path, "bbics")
    assert result.returncode == 0, result.stdout + result.stderr
