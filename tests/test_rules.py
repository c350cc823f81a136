import math

import klayout.db as db
import pytest

from cosira_meas import rules

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)
CLEAN = {rule: 0 for rule in rules.RULES}


def drawn(*shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, top


def tie(x=0.0):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.2, -0.2, x + 1.2, 1.2))]


def two_lines(layer, width, space, run, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + other_width))]


# latch-up

@pytest.mark.parametrize("gap, count", [(25, 1), (15, 0)])
def test_nplus_far_from_the_only_tie_fails(gap, count):
    layout, top = drawn(*tie(), (ACTIV, (1 + gap, 0, 2 + gap, 1)))
    assert rules.violations(layout, top) == {**CLEAN, "lu_b": count}
    assert rules.farthest_from_tie(layout, top) == pytest.approx(gap + 1, abs=0.01)


def test_nplus_inside_nwell_is_not_counted():
    layout, top = drawn(*tie(), (ACTIV, (26, 0, 27, 1)), (NWELL, (25, -1, 28, 2)))
    assert rules.violations(layout, top)["lu_b"] == 0
    assert rules.farthest_from_tie(layout, top) is None


def test_pplus_inside_nwell_is_no_tie():
    layout, top = drawn(*tie(), (NWELL, (-1, -1, 2, 2)), (ACTIV, (16, 0, 17, 1)))
    assert rules.violations(layout, top)["lu_b"] == 1
    assert rules.farthest_from_tie(layout, top) == math.inf


def test_every_part_of_an_nplus_area_counts():
    near_to_far = drawn(*tie(), (ACTIV, (6, 0, 31, 1)))
    assert rules.violations(*near_to_far)["lu_b"] == 1

    # farthest from both ties is the middle of the strip, 21 um from each
    between = drawn(*tie(), *tie(43), (ACTIV, (3, 0, 41, 1)))
    assert rules.violations(*between)["lu_b"] == 1
    assert rules.farthest_from_tie(*between) == pytest.approx(21, abs=0.01)


def test_shapes_of_subcells_count():
    layout, top = drawn(*tie())
    child = layout.create_cell("device")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(26, 0))))
    assert rules.violations(layout, top)["lu_b"] == 1


# wide metal

@pytest.mark.parametrize("width, space, run, other_width, count", [
    (0.5, 0.2, 2, None, 1),
    (0.5, 0.25, 2, None, 0),
    (0.5, 0.2, 2, 0.2, 1),
    (0.25, 0.2, 2, None, 0),
    (0.3, 0.2, 2, None, 0),
    (0.31, 0.2, 2, None, 1),
    (0.5, 0.2, 0.5, None, 0),
    (0.5, 0.2, 1.0, None, 0),
    (0.5, 0.2, 1.1, None, 1),
])
def test_metal1_space_beside_a_wide_line(width, space, run, other_width, count):
    layout, top = drawn(*two_lines(METAL1, width, space, run, other_width))
    assert rules.violations(layout, top) == {**CLEAN, "metal1_wide": count}


def test_notch_of_a_wide_line_counts():
    layout, top = drawn((METAL1, (0, 0, 0.5, 3)), (METAL1, (0.7, 0, 1.2, 3)), (METAL1, (0, 0, 1.2, 0.5)))
    assert rules.violations(layout, top)["metal1_wide"] == 1


@pytest.mark.parametrize("layer, rule", [(METAL1, "metal1_very_wide"), (METAL2, "metal2_very_wide")])
@pytest.mark.parametrize("width, run, count", [(11, 11, 1), (11, 9, 0), (9, 11, 0)])
def test_space_beside_a_line_past_10um(layer, rule, width, run, count):
    layout, top = drawn(*two_lines(layer, width, 0.5, run))
    assert rules.violations(layout, top) == {**CLEAN, rule: count}


@pytest.mark.parametrize("layer, rule", [(METAL2, "metal2_wide"), (METAL3, "metal3_wide"),
                                         (METAL4, "metal4_wide"), (METAL5, "metal5_wide")])
def test_upper_metals_take_the_wider_space(layer, rule):
    layout, top = drawn(*two_lines(layer, 0.5, 0.23, 2, other_width=0.2))
    assert rules.violations(layout, top) == {**CLEAN, rule: 1}

    layout, top = drawn(*two_lines(layer, 0.39, 0.23, 2))
    assert rules.violations(layout, top) == CLEAN


def test_metal1_at_0p23um_beside_a_wide_line_passes():
    layout, top = drawn(*two_lines(METAL1, 0.5, 0.23, 2, other_width=0.2))
    assert rules.violations(layout, top) == CLEAN


@pytest.mark.parametrize("width, run, count", [(6, 60, 1), (6, 40, 0), (4, 60, 0)])
def test_topmetal2_space_beside_a_wide_line(width, run, count):
    layout, top = drawn(*two_lines(TOPMETAL2, width, 4, run, other_width=2))
    assert rules.violations(layout, top) == {**CLEAN, "topmetal2_wide": count}


# inputs

def test_file_round_trip(tmp_path):
    layout, top = drawn(*tie(), (ACTIV, (26, 0, 27, 1)), *two_lines(METAL2, 0.5, 0.2, 2))
    layout.write(str(tmp_path / "cell.gds"))
    counts, farthest = rules.measure(tmp_path / "cell.gds", "top")
    assert counts == {**CLEAN, "lu_b": 1, "metal2_wide": 1}
    assert farthest == pytest.approx(26, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rules.measure(tmp_path / "cell.gds")


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02garbled" * 40])
def test_garbled_file_fails(tmp_path, content):
    (tmp_path / "cell.gds").write_bytes(content)
    with pytest.raises(ValueError):
        rules.measure(tmp_path / "cell.gds")


def test_empty_layout_fails(tmp_path):
    layout, top = drawn()
    top.shapes(layout.layer(8, 25)).insert(db.DText("vdd", 0, 0))
    with pytest.raises(ValueError):
        rules.violations(layout, top)
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(ValueError):
        rules.measure(tmp_path / "cell.gds", "top")


def test_missing_top_cell_fails(tmp_path):
    layout, _ = drawn(*tie())
    layout.create_cell("other")
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(ValueError):
        rules.measure(tmp_path / "cell.gds", "cosira_quad")
    with pytest.raises(ValueError):
        rules.measure(tmp_path / "cell.gds")
