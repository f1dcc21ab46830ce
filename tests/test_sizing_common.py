import math

import numpy as np
import pytest

from epitas import gmid
from epitas.sizing.common import copy_width, diode_vgs, fingers, vgs_for_gm_id, width_for
from epitas.spec import SpecError

VGS = np.round(np.arange(0.0, 2.0001, 0.05), 9)
LENGTH = 0.5

# gm/ID over VGS as straight lines between knots on the table's VGS points, so the table holds
# it exactly. One peak of 25 at 0.6 V, then down to 2 at 2 V.
SINGLE = ([0.0, 0.6, 2.0], [5.0, 25.0, 2.0])
# Two peaks of unequal height, in both orders, with a valley of 10 between them
HIGH_FIRST = ([0.0, 0.6, 0.9, 1.2, 2.0], [5.0, 25.0, 10.0, 20.0, 2.0])
HIGH_SECOND = ([0.0, 0.6, 0.9, 1.2, 2.0], [5.0, 20.0, 10.0, 25.0, 2.0])


def synthetic(tmp_path, shape=SINGLE, narrow=0.4, drop=(), name="nmos_tt.npz", slope=0.0):
    """A table with gm/ID from shape and ids per um going as exp(narrow / W) over the finger
    and as 1 + slope VDS over the drain voltage."""
    axes = {"width": np.array([2.0, 8.0]), "length": np.array([LENGTH, 1.0]), "vgs": VGS,
            "vds": np.array([0.05, 0.8, 1.0, 2.0]), "vsb": np.array([0.0, 1.0])}
    width, _, vgs, vds, _ = np.meshgrid(*(axes[name] for name in gmid.AXES), indexing="ij")
    ids = 1e-6 * np.exp(2.0 * vgs + narrow / width) * (1.0 + slope * vds)
    values = {quantity: np.ones(ids.shape) for quantity in gmid.QUANTITIES}
    values["ids"] = ids
    values["gm"] = np.interp(vgs, *shape) * ids
    for quantity in drop:
        del values[quantity]
    path = gmid.save_table(tmp_path / "gmid" / name, axes, values, {})
    return gmid.Table.read(path)


def on_descent(knots, ratios, start, gm_id):
    """VGS where the straight line from knot start to the next falls to gm_id."""
    x0, x1 = knots[start], knots[start + 1]
    y0, y1 = ratios[start], ratios[start + 1]
    return x0 + (y0 - gm_id) / (y0 - y1) * (x1 - x0)


def per_um(table, vgs, finger):
    return table.lookup("ids", LENGTH, vgs, 1.0, width=finger) / finger


# gm/ID to VGS

@pytest.fixture
def single(tmp_path):
    return synthetic(tmp_path)


def test_gm_id_just_below_peak_passes(single):
    vgs = vgs_for_gm_id(single, 24.99, LENGTH, 4.0, vds=1.0)
    assert vgs == pytest.approx(on_descent(*SINGLE, 1, 24.99), abs=1e-9)


def test_gm_id_just_above_peak_fails(single):
    with pytest.raises(SpecError, match="gm/ID of 25.01 is above the device's 25.00"):
        vgs_for_gm_id(single, 25.01, LENGTH, 4.0, vds=1.0)


def test_gm_id_at_peak_gives_the_peak(single):
    assert vgs_for_gm_id(single, 25.0, LENGTH, 4.0, vds=1.0) == pytest.approx(0.6, abs=1e-9)


def test_peak_at_the_first_search_point(tmp_path):
    table = synthetic(tmp_path, shape=([0.0, 2.0], [30.0, 2.0]))
    peak = table.lookup("gm", LENGTH, 0.2, 1.0, width=4.0) / table.lookup(
        "ids", LENGTH, 0.2, 1.0, width=4.0)
    assert vgs_for_gm_id(table, peak, LENGTH, 4.0, vds=1.0) == pytest.approx(0.2, abs=1e-9)


def test_gm_id_below_the_table_fails(single):
    with pytest.raises(SpecError, match="gm/ID of 1.5 is not reached below VGS = 2 V"):
        vgs_for_gm_id(single, 1.5, LENGTH, 4.0, vds=1.0)


@pytest.mark.parametrize("shape, start", [(HIGH_FIRST, 1), (HIGH_SECOND, 3)])
def test_walks_down_from_the_greatest_peak(tmp_path, shape, start):
    table = synthetic(tmp_path, shape=shape)
    vgs = vgs_for_gm_id(table, 15.0, LENGTH, 4.0, vds=1.0)
    assert vgs == pytest.approx(on_descent(*shape, start, 15.0), abs=1e-9)


@pytest.mark.parametrize("targets", [(10.0, 5.0), (5.0, 10.0)])
def test_lower_gm_id_gives_higher_vgs(single, targets):
    found = {gm_id: vgs_for_gm_id(single, gm_id, LENGTH, 4.0) for gm_id in targets}
    for gm_id, vgs in found.items():
        assert vgs == pytest.approx(on_descent(*SINGLE, 1, gm_id), abs=1e-9)
    assert found[5.0] > found[10.0] + 0.1


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("gm_id", [0.0, -10.0, float("nan"), float("inf"), "ten", None])
def test_garbled_gm_id_fails(single, gm_id):
    with pytest.raises(SpecError, match="gm/ID must be a positive number"):
        vgs_for_gm_id(single, gm_id, LENGTH, 4.0, vds=1.0)


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("name, arguments", [
    ("length", (0.0, 4.0)), ("length", (float("nan"), 4.0)),
    ("finger width", (LENGTH, 0.0)), ("finger width", (LENGTH, -4.0)),
    ("finger width", (LENGTH, float("nan"))),
])
def test_garbled_length_or_finger_fails(single, name, arguments):
    with pytest.raises(SpecError, match=f"{name} must be a positive number"):
        vgs_for_gm_id(single, 10.0, *arguments, vds=1.0)


@pytest.mark.parametrize("finger", [1.99, 8.01])
def test_finger_outside_the_table_fails(single, finger):
    with pytest.raises(SpecError, match="finger width = .* is outside the table"):
        vgs_for_gm_id(single, 10.0, LENGTH, finger, vds=1.0)


def test_table_file_missing_gm_fails(tmp_path):
    with pytest.raises(SpecError, match="gm/ID table lacks gm"):
        synthetic(tmp_path, drop=("gm",))


def test_table_missing_gm_fails(single):
    values = {name: array for name, array in single.values.items() if name != "gm"}
    table = gmid.Table(single.path, single.axes, values, {})
    with pytest.raises(SpecError, match="unknown quantity 'gm'"):
        vgs_for_gm_id(table, 10.0, LENGTH, 4.0, vds=1.0)


# Fingers

@pytest.mark.parametrize("width, expected", [
    (4.0, (4.0, 1)), (4.01, (4.0, 2)), (8.0, (8.0, 2)), (8.01, (7.5, 3)), (12.01, (12.0, 4)),
])
def test_width_just_over_whole_fingers_gives_one_more(width, expected):
    assert fingers(width, 4.0) == expected


@pytest.mark.parametrize("width, expected", [
    (0.3, (2.0, 1)), (1.99, (2.0, 1)), (2.0, (2.0, 1)), (2.26, (2.5, 1)),
])
def test_minimum_finger(width, expected):
    assert fingers(width, 4.0) == expected


@pytest.mark.parametrize("width, expected", [
    (3.24, (3.0, 1)), (3.25, (3.5, 1)), (3.26, (3.5, 1)),
    (3.74, (3.5, 1)), (3.75, (4.0, 1)), (6.5, (7.0, 2)),
])
def test_finger_rounds_to_the_half_micron_grid(width, expected):
    assert fingers(width, 4.0) == expected


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("width", [0.0, -4.0, float("nan"), float("inf"), None, "wide"])
def test_garbled_width_fails(width):
    with pytest.raises(SpecError, match="width must be a positive number"):
        fingers(width, 4.0)


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("finger_um, message", [
    (0.0, "must be a positive number"), (float("nan"), "must be a positive number"),
    (1.5, "at least 2 um"), (4.2, "on the 0.5 um grid"),
])
def test_garbled_widest_finger_fails(finger_um, message):
    with pytest.raises(SpecError, match=message):
        fingers(6.0, finger_um)


# Width for a current

def test_width_is_sized_at_the_finger_it_gives(tmp_path):
    # At the widest finger of 4 um the width rounds to two 3.5 um fingers, at 3.5 um to two
    # 3 um fingers, and at 3 um it stays there.
    table = synthetic(tmp_path)
    vgs = vgs_for_gm_id(table, 10.0, LENGTH, 4.0, vds=1.0)
    current = 6.55 * per_um(table, vgs, 4.0)
    assert fingers(current / per_um(table, vgs, 4.0), 4.0) == (7.0, 2)

    width, count, found = width_for(table, current, 10.0, LENGTH, 4.0, vds=1.0)
    assert (width, count) == (6.0, 2)
    assert fingers(current / per_um(table, found, width / count), 4.0) == (width, count)
    assert found == pytest.approx(vgs, abs=1e-9)


@pytest.mark.parametrize("finger_um", [4.0, 3.5])
def test_width_flipping_between_two_fingers_takes_the_wider(tmp_path, finger_um):
    # A table where wider fingers carry more per um: at 3 um the width rounds to 3.5 um and at
    # 3.5 um back to 3 um. From a 4 um start the 3.5 um finger comes first, from 3.5 um the 3 um.
    table = synthetic(tmp_path, narrow=-3.0)
    vgs = vgs_for_gm_id(table, 10.0, LENGTH, 4.0, vds=1.0)
    current = 2.7 * per_um(table, vgs, 4.0)
    assert fingers(current / per_um(table, vgs, 3.0), 4.0) == (3.5, 1)
    assert fingers(current / per_um(table, vgs, 3.5), 4.0) == (3.0, 1)
    assert width_for(table, current, 10.0, LENGTH, finger_um, vds=1.0)[:2] == (3.5, 1)


def test_diode_width(single):
    vgs = on_descent(*SINGLE, 1, 8.0)
    current = single.lookup("ids", LENGTH, vgs, vgs, width=3.0)
    width, count, found = width_for(single, current, 8.0, LENGTH, 4.0)
    assert (width, count) == (3.0, 1)
    assert found == pytest.approx(vgs, abs=1e-9)


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), None])
def test_garbled_current_fails(single, current):
    with pytest.raises(SpecError, match="current must be a positive number"):
        width_for(single, current, 10.0, LENGTH, 4.0, vds=1.0)


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("gm_id", [0.0, float("nan")])
def test_width_for_garbled_gm_id_fails(single, gm_id):
    with pytest.raises(SpecError, match="gm/ID must be a positive number"):
        width_for(single, 1e-5, gm_id, LENGTH, 4.0, vds=1.0)


@pytest.mark.parametrize("finger_um", [1.5, 4.2, float("nan")])
def test_width_for_garbled_widest_finger_fails(single, finger_um):
    with pytest.raises(SpecError, match="finger"):
        width_for(single, 1e-5, 10.0, LENGTH, finger_um, vds=1.0)


def test_sizing_helpers_do_not_round_with_bankers_rule():
    # 3.25 and 3.75 um both lie halfway between grid points and both round up
    assert [fingers(width, 4.0)[0] for width in (3.25, 3.75)] == [3.5, 4.0]
    assert math.isclose(fingers(2.75, 4.0)[0], 3.0)


# Mirror copies

def diode_current(table, vgs=0.8, width=4.0):
    return table.lookup("ids", LENGTH, vgs, vgs, width=width)


def test_diode_vgs_has_vds_equal_to_vgs(tmp_path):
    table = synthetic(tmp_path, slope=0.25)
    vgs = diode_vgs(table, diode_current(table), 4.0, LENGTH, 1)
    assert vgs == pytest.approx(0.8, abs=1e-6)


def test_diode_current_past_the_table_fails(single):
    with pytest.raises(SpecError, match="is outside the table"):
        diode_vgs(single, 1.0, 4.0, LENGTH, 1)


def test_copy_at_a_higher_vds_is_drawn_narrower(tmp_path):
    # From the diode's 0.8 V to the copy's 2 V the current per um grows by 1.5 / 1.2, so twice
    # the diode's current takes 6.4 um at the 4 um finger, two fingers of 3 um once rounded
    table = synthetic(tmp_path, slope=0.25)
    current = 2 * diode_current(table)
    assert copy_width(table, current, 0.8, LENGTH, 4.0, vds=2.0) == (6.0, 2)
    assert copy_width(table, current, 0.8, LENGTH, 4.0, vds=0.8) == (8.0, 2)


def test_copy_without_channel_length_modulation_keeps_the_ratio(single):
    current = 2 * diode_current(single)
    assert copy_width(single, current, 0.8, LENGTH, 4.0, vds=2.0) == (8.0, 2)


@pytest.mark.parametrize("finger_um", [4.0, 3.5])
def test_copy_flipping_between_two_fingers_takes_the_closer_current(tmp_path, finger_um):
    # The table of the gm/ID flip above: the copy flips between 3 and 3.5 um in either order,
    # and 3 um carries the nearer current
    table = synthetic(tmp_path, narrow=-3.0)
    vgs = vgs_for_gm_id(table, 10.0, LENGTH, 4.0, vds=1.0)
    current = 2.7 * per_um(table, vgs, 4.0)
    errors = {width: abs(table.lookup("ids", LENGTH, vgs, 1.0, width=width) / current - 1)
              for width in (3.0, 3.5)}
    assert errors[3.0] < errors[3.5]
    assert copy_width(table, current, vgs, LENGTH, finger_um, vds=1.0) == (3.0, 1)


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
@pytest.mark.parametrize("name", ["current", "VGS", "VDS"])
def test_garbled_copy_input_fails(single, name, value):
    arguments = {"current": 1e-5, "vgs": 0.8, "vds": 2.0}
    arguments[{"current": "current", "VGS": "vgs", "VDS": "vds"}[name]] = value
    with pytest.raises(SpecError, match=f"{name} must be a positive number"):
        copy_width(single, arguments["current"], arguments["vgs"], LENGTH, 4.0,
                   vds=arguments["vds"])


@pytest.mark.parametrize("vgs, vds", [(2.01, 1.0), (0.8, 2.01)])
def test_copy_past_the_table_fails(single, vgs, vds):
    with pytest.raises(SpecError, match="is outside the table"):
        copy_width(single, 1e-5, vgs, LENGTH, 4.0, vds=vds)


class Flipping:
    """A table whose diode VGS swings between two values with the drain voltage."""

    def vgs_for_current(self, current, width, length, vds, fingers=1):
        return 1.5 if vds < 1.2 else 0.9


def test_diode_vgs_that_does_not_settle_fails():
    with pytest.raises(SpecError, match="does not settle in 20 steps"):
        diode_vgs(Flipping(), 1e-5, 4.0, LENGTH, 1)
