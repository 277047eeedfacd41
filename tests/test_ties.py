import math

import klayout.db as db
import pytest

import ties


def drawn(*shapes):
    """A cell of (layer pair, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for pair, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(x0, y0, x1, y1))
    return layout, cell


def tie(x0, y0, x1, y1):
    return [(ties.ACTIV, x0, y0, x1, y1), (ties.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def n_activ(x0, y0, x1, y1):
    return [(ties.ACTIV, x0, y0, x1, y1)]


def test_long_device_reads_its_far_end_not_its_near_end():
    layout, cell = drawn(*tie(0, 0, 1, 50), *n_activ(6, 10, 31, 12))
    assert ties.far_from_tie(layout, cell) == pytest.approx(30.0, abs=0.01)


def test_distance_is_euclidean_from_a_corner():
    layout, cell = drawn(*tie(0, 0, 1, 1), *n_activ(4, 5, 5, 6))
    assert ties.far_from_tie(layout, cell) == pytest.approx(math.hypot(4, 5), abs=0.01)


def test_worst_of_two_regions_in_both_orders():
    near, far = n_activ(3, 0, 4, 1), n_activ(-12, 0, -11, 1)
    for order in ((near, far), (far, near)):
        layout, cell = drawn(*tie(0, 0, 1, 1), *order[0], *order[1])
        assert ties.far_from_tie(layout, cell) == pytest.approx(12.0, abs=0.01)


def test_nearest_of_two_ties_counts():
    layout, cell = drawn(*tie(0, 0, 1, 1), *tie(40, 0, 41, 1), *n_activ(30, 0, 35, 1))
    assert ties.far_from_tie(layout, cell) == pytest.approx(10.0, abs=0.01)


def test_n_activ_inside_nwell_is_no_device():
    layout, cell = drawn(*tie(0, 0, 1, 1), *n_activ(3, 0, 4, 1),
                         *n_activ(60, 0, 61, 1), (ties.NWELL, 59, -1, 62, 2))
    assert ties.far_from_tie(layout, cell) == pytest.approx(3.0, abs=0.01)


def test_p_activ_inside_nwell_is_no_tie():
    layout, cell = drawn(*tie(0, 0, 1, 1), *n_activ(20, 0, 21, 1),
                         *tie(22, 0, 23, 1), (ties.NWELL, 21.5, -1, 24, 2))
    assert ties.far_from_tie(layout, cell) == pytest.approx(20.0, abs=0.01)


def test_p_activ_outside_nwell_is_a_tie_not_a_device():
    layout, cell = drawn(*tie(0, 0, 1, 1), *tie(20, 0, 21, 1), *n_activ(-5, 0, -4, 1))
    assert ties.far_from_tie(layout, cell) == pytest.approx(5.0, abs=0.01)


def test_no_tie_fails():
    layout, cell = drawn(*n_activ(0, 0, 1, 1))
    with pytest.raises(ValueError, match="no substrate tie"):
        ties.far_from_tie(layout, cell)


def test_nothing_to_measure_fails():
    layout, cell = drawn(*tie(0, 0, 1, 1))
    with pytest.raises(ValueError, match="no N\\+Activ"):
        ties.far_from_tie(layout, cell)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RuntimeError):
        ties.main(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        ties.main(str(garbled))


def test_drawn_nsd_is_n_activ_and_blocked_nsd_is_not():
    far = n_activ(30, 0, 31, 1)
    layout, cell = drawn(*tie(0, 0, 1, 1), *far, (ties.NSD, 29.9, -0.1, 31.1, 1.1))
    assert ties.far_from_tie(layout, cell) == pytest.approx(30.0, abs=0.01)
    layout, cell = drawn(*tie(0, 0, 1, 1), *n_activ(3, 0, 4, 1), *far, (ties.NSD_BLOCK, 29.9, -0.1, 31.1, 1.1))
    assert ties.far_from_tie(layout, cell) == pytest.approx(3.0, abs=0.01)


def test_pwell_block_holds_no_device_and_no_tie():
    layout, cell = drawn(*tie(0, 0, 1, 1), *n_activ(3, 0, 4, 1), *n_activ(50, 0, 51, 1),
                         (ties.PWELL_BLOCK, 49, -1, 52, 2))
    assert ties.far_from_tie(layout, cell) == pytest.approx(3.0, abs=0.01)
