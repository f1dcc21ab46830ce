import copy
import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from epitas.layout import checks, devices, drawing, planner, tcl
from epitas.layout.checks import LayoutError

from test_layout import comparator, follower, magic, stage

ROOT = Path(__file__).resolve().parents[1]
FILTER = ROOT / "tests" / "cases" / "filter_cmim.json"


def filter_cell():
    return copy.deepcopy(checks.load_cells(FILTER)["cfd_filter"])


def entry(cell, name):
    return next(item for item in cell["devices"] if item["name"] == name)


def with_caps(count, side=25.8):
    cell = filter_cell()
    template = entry(cell, "cf1")
    cell["devices"] = [item for item in cell["devices"] if item["model"] != "cap_cmim"]
    cell["devices"] += [{**template, "name": f"cf{index}", "w": side, "l": side}
                        for index in range(1, count + 1)]
    return cell


def caps_of(plan):
    return [device for device in plan.devices if device.capacitor]


def lead_tracks(plan, device):
    """The track each lead of a unit lands on, by plate."""
    found = {}
    for lead in plan.leads:
        half = device.core_width // 2
        if lead.to != device.y or not device.x - half < lead.x < device.x + half:
            continue
        net = device.nets["p" if lead.plate == "top" else "n"]
        found[lead.plate] = next(
            track for track in plan.tracks if track.net == net and track.y == lead.y
            and track.left <= lead.x - lead.width // 2 and lead.x + lead.width // 2 <= track.right)
    return found


# Placement

def test_filter_places_its_caps_above_the_units_inside_the_ring():
    plan = planner.plan("cfd_filter", filter_cell())
    units = [device for device in plan.devices if device.resistor]
    caps = caps_of(plan)
    assert [device.name for device in caps] == ["cf1", "cf2"]
    assert min(device.instance_box()[1] for device in caps) > \
        max(device.instance_box()[3] for device in units)
    inside = drawing.RING + drawing.DEVICE_TO_RING
    for device in plan.devices:
        left, bottom, right, top = device.instance_box()
        assert plan.box[0] + inside <= left and right <= plan.box[2] - inside
        assert plan.box[1] + drawing.RING < bottom and top < plan.box[3] - drawing.RING
    first, second = (device.instance_box() for device in caps)
    assert second[0] - first[2] == drawing.CAP_GAP
    assert (first[2] - first[0], first[3] - first[1]) == (27000, 27000)


def test_filter_plates_land_on_flt_and_vref():
    plan = planner.plan("cfd_filter", filter_cell())
    for device in caps_of(plan):
        tracks = lead_tracks(plan, device)
        assert tracks["top"].net == "flt" and tracks["bottom"].net == "vref"
    plates = sorted((lead.plate, lead.x) for lead in plan.leads)
    assert [plate for plate, _ in plates] == ["bottom", "bottom", "top", "top"]


def test_filter_node_meets_the_top_plates_in_one_channel_between_the_rows():
    plan = planner.plan("cfd_filter", filter_cell())
    resistor = next(device for device in plan.devices if device.name == "rf")
    assert resistor.turned
    assert not any(device.turned for device in plan.devices if device.name in ("rd1", "rd2"))
    assert all(device.turned for device in caps_of(plan))
    [track] = [track for track in plan.tracks if track.net == "flt"]
    assert track.channel == 1
    assert "flt" not in {net for net, _, _, _ in plan.risers}
    stub = next(stub for stub in plan.wide_stubs
                if stub[0] == resistor.x and stub[1] == resistor.head(True))
    assert stub[2] == track.y + track.width // 2
    # the top-plate leads leave from the plates' sides nearest the resistor
    xs = sorted(lead.x for lead in plan.leads if lead.plate == "top")
    assert xs[0] < resistor.x < xs[1]
    assert track.right - track.left < 2 * drawing.WIDE_LEAD + 3000


def test_caps_under_the_units_send_their_top_plates_up():
    cell = filter_cell()
    cell["rows"] = ["caps", "units"]
    plan = planner.plan("cfd_filter", cell)
    assert not any(device.turned for device in plan.devices)
    [track] = [track for track in plan.tracks if track.net == "flt"]
    assert track.channel == 1
    for device in caps_of(plan):
        assert lead_tracks(plan, device)["top"] is track


@pytest.mark.parametrize("count, side", [(1, 25.8), (2, 25.8), (4, 18.2)])
def test_one_two_or_four_units_are_wired(count, side):
    plan = planner.plan("cfd_filter", with_caps(count, side))
    caps = caps_of(plan)
    assert len(caps) == count and len(plan.leads) == 2 * count
    for device in caps:
        tracks = lead_tracks(plan, device)
        assert (tracks["top"].net, tracks["bottom"].net) == ("flt", "vref")
    for lead in plan.leads:
        device = min(caps, key=lambda unit: abs(unit.x - lead.x))
        assert abs(lead.x - plan.axis) <= abs(device.x - plan.axis)


def test_smallest_and_largest_units_pass():
    assert planner.plan("cfd_filter", with_caps(2, 2.0)).leads
    assert planner.plan("cfd_filter", with_caps(2, 30.0)).leads


def test_risers_clear_the_plate_leads():
    cell = filter_cell()
    cell["devices"].insert(3, {**entry(cell, "rf"), "name": "rx", "p": "vref", "n": "x"})
    plan = planner.plan("cfd_filter", cell)
    [riser] = [item for item in plan.risers if item[0] == "vref"]
    for lead in plan.leads:
        if riser[2] <= lead.y <= riser[3]:
            clear = lead.width // 2 + drawing.RISER // 2 + drawing.RISER
            assert abs(riser[1] - lead.x) >= clear


# Wide leads and tracks

def test_filter_leads_carry_arrays_of_cuts():
    plan = planner.plan("cfd_filter", filter_cell())
    for lead in plan.leads:
        assert (lead.width, lead.height) == (drawing.WIDE_LEAD, drawing.WIDE_TRACK)
        assert lead.cuts == (7, 3)
        assert lead.top_cuts == ((3, 2) if lead.plate == "top" else (0, 0))
    resistor = next(device for device in plan.devices if device.name == "rf")
    arrays = sorted(plan.via_arrays)
    assert [(cut, x, columns, rows) for cut, x, _, columns, rows in arrays] == \
        [("via2", resistor.x, 4, 3)] * 2
    assert sorted(y for _, _, y, _, _ in arrays) == \
        sorted(track.y for track in plan.tracks if track.net in ("in", "flt"))
    assert sorted(plan.head_rows) == [
        (resistor.x, resistor.head(False), resistor.head(False) - drawing.CUT_PITCH, 5),
        (resistor.x, resistor.head(True), resistor.head(True) + drawing.CUT_PITCH, 5)]
    assert all(width == 1800 for _, _, _, width in plan.wide_stubs)


def test_filter_nets_run_on_wide_tracks():
    plan = planner.plan("cfd_filter", filter_cell())
    widths = {(track.net, track.channel): track.width for track in plan.tracks}
    assert widths == {("vss", 0): drawing.TRACK, ("in", 0): drawing.WIDE_TRACK,
                      ("vss", 1): drawing.TRACK, ("flt", 1): drawing.WIDE_TRACK,
                      ("vref", 2): drawing.WIDE_TRACK}
    tracks = {(track.net, track.channel): track for track in plan.tracks}
    for net, channel in (("in", 0), ("flt", 1)):
        track, below = tracks[(net, channel)], tracks[("vss", channel)]
        assert (track.y - track.width // 2) - (below.y + below.width // 2) == \
            drawing.PITCH - drawing.TRACK


def test_small_units_get_narrow_top_leads():
    plan = planner.plan("cfd_filter", with_caps(2, 2.0))
    for lead in plan.leads:
        if lead.plate == "top":
            assert (lead.width, lead.top_cuts, lead.cuts) == (drawing.LEAD, (1, 2), (4, 3))
        else:
            assert (lead.width, lead.cuts) == (drawing.WIDE_LEAD, (7, 3))


@pytest.mark.parametrize("width, height, cuts", [
    (2750, 1110, (7, 3)),
    (2740, 1100, (6, 2)),
    (2750, 5000, (7, 3)),
    (290, 290, (1, 1)),
])
def test_cut_array_fills_its_pad(width, height, cuts):
    assert devices.cut_array(width, height) == cuts


@pytest.mark.parametrize("width, height, cuts", [
    (2940, 1460, (3, 2)),
    (2930, 1450, (2, 1)),
    (1260, 620, (1, 1)),
])
def test_top_cut_array_fills_its_lead(width, height, cuts):
    assert devices.top_cut_array(width, height) == cuts


@pytest.mark.parametrize("array, width, height", [
    (devices.cut_array, 280, 1500),
    (devices.cut_array, 1500, 280),
    (devices.top_cut_array, 1250, 1500),
    (devices.top_cut_array, 2940, 610),
])
def test_pad_too_small_for_one_cut_fails(array, width, height):
    with pytest.raises(LayoutError, match="fits in"):
        array(width, height, "lead")


# Errors

@pytest.mark.parametrize("change, message", [
    (lambda item: item.update(w=30.01), "w = 30.01 um is over 30 um"),
    (lambda item: item.update(l=30.01), "l = 30.01 um is over 30 um"),
    (lambda item: item.update(w=1.99), "w = 1.99 um is under 2 um"),
    (lambda item: item.update(l=1.99), "l = 1.99 um is under 2 um"),
    (lambda item: item.update(l=25.805), "l = 25.805 um is off the 10 nm grid"),
    (lambda item: item.update(w="wide"), "w must be a number"),
    (lambda item: item.update(l=float("nan")), "l must be a number"),
    (lambda item: item.pop("p"), "missing 'p'"),
    (lambda item: item.pop("n"), "missing 'n'"),
    (lambda item: item.pop("w"), "missing 'w'"),
    (lambda item: item.pop("l"), "missing 'l'"),
    (lambda item: item.pop("row"), "missing 'row'"),
    (lambda item: item.update(b="vss"), "a cap_cmim unit has p and n, not b"),
    (lambda item: item.update(g="flt"), "a cap_cmim unit has p and n, not g"),
    (lambda item: item.update(row="attic"), "not in rows"),
])
def test_broken_capacitor_fails(change, message):
    cell = filter_cell()
    change(entry(cell, "cf2"))
    with pytest.raises(LayoutError, match=message):
        planner.plan("cfd_filter", cell)


@pytest.mark.parametrize("first", ["unit", "cap"])
def test_row_of_units_and_caps_fails_in_either_order(first):
    cell = filter_cell()
    cap = entry(cell, "cf1")
    cell["devices"].remove(cap)
    cap["row"] = "units"
    if first == "cap":
        cell["devices"].insert(0, cap)
        message = "row 'units' mixes cap_cmim units and rppd units"
    else:
        cell["devices"].append(cap)
        message = "row 'units' mixes rppd units and cap_cmim units"
    with pytest.raises(LayoutError, match=message):
        planner.plan("cfd_filter", cell)


def pmos_filter(rows):
    cell = filter_cell()
    cell["devices"] += [
        {"name": "mn", "model": "sg13_hv_nmos", "d": "flt", "g": "in", "s": "vss", "b": "vss",
         "w": 2, "l": 0.5, "ng": 1, "row": "nmos", "group": "mn"},
        {"name": "mp", "model": "sg13_hv_pmos", "d": "flt", "g": "in", "s": "vdd", "b": "vdd",
         "w": 2, "l": 0.5, "ng": 1, "row": "pmos", "group": "mp"}]
    cell["rows"] = rows
    return cell


def test_caps_under_an_nmos_row_plan():
    assert planner.plan("cfd_filter", pmos_filter(["units", "caps", "nmos", "pmos"])).wells


@pytest.mark.parametrize("rows, message", [
    (["units", "nmos", "pmos", "caps"], "rows of cap_cmim units must lie below the PMOS rows"),
    (["units", "nmos", "caps", "pmos"], "'caps' under the PMOS must hold NMOS"),
])
def test_caps_in_or_next_to_the_well_fail(rows, message):
    with pytest.raises(LayoutError, match=message):
        planner.plan("cfd_filter", pmos_filter(rows))


# Cells without caps

# Digests of each script as drawn before cap_cmim rows were added, taken again when the library
# moved inside the script's catch (the GDS stayed the same). A change here is a change of that
# cell's layout, which must be deliberate.
UNCHANGED = {
    "cfd_comparator":
        (comparator, "a5d57a955ff94521f48f5c10f377669599732e4d40a6dfdfe075effaf77abb07"),
    "rppd_stage": (stage, "94b1aa57ffdc4005ee563fb93e841a16e4e7436814be390745ba884281d98522"),
    "pmos_follower":
        (follower, "3fb28f62402bd85189499a3607700714f86762b344f7be8f6d2d948aff13badc"),
}


@pytest.mark.parametrize("name", list(UNCHANGED))
def test_cells_without_caps_draw_as_before(name, monkeypatch):
    monkeypatch.chdir(ROOT)
    make, digest = UNCHANGED[name]
    cell = make()
    assert not planner.plan(name, cell).leads
    text = tcl.render(name, cell, ROOT / "build" / "gds" / f"{name}.gds")
    assert hashlib.sha256(text.encode()).hexdigest() == digest


# Magic

@pytest.mark.magic
def test_magic_draws_the_filter(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set: it names the Python that has the klayout module"
    gds = tmp_path / "cfd_filter.gds"
    script = tmp_path / "cfd_filter.tcl"
    script.write_text(tcl.render("cfd_filter", filter_cell(), gds))
    result = magic(script)
    assert result.returncode == 0, result.stderr[-2000:]
    assert b"cap_cmim" in gds.read_bytes()
    added = subprocess.run([python, str(ROOT / "layout" / "extblock.py"), str(gds)],
                           capture_output=True, text=True)
    assert added.returncode == 0, added.stderr
    assert "EXTBlock added in 1 rppd cells" in added.stdout

    # every cut of the plan's arrays lands in the GDS as one cut
    counted = subprocess.run([python, "-c", COUNT_CUTS, str(gds)], capture_output=True, text=True)
    assert counted.returncode == 0, counted.stderr
    cuts = dict(line.split() for line in counted.stdout.split("\n") if line)
    plan = planner.plan("cfd_filter", filter_cell())
    leads = sum(lead.cuts[0] * lead.cuts[1] for lead in plan.leads)
    assert int(cuts["via4"]) == int(cuts["via3"]) == leads
    assert int(cuts["topvia1"]) == sum(lead.top_cuts[0] * lead.top_cuts[1] for lead in plan.leads)
    heads = sum(columns * rows for _, _, _, columns, rows in plan.via_arrays)
    assert int(cuts["via2"]) == heads + len(plan.track_vias) + len(plan.stacks)


COUNT_CUTS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for name, number in (("via2", 29), ("via3", 49), ("via4", 66), ("topvia1", 125)):
    index = layout.find_layer(number, 0)
    region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    print(name, region.merged().count())
"""


@pytest.mark.magic
@pytest.mark.parametrize("width", [27.0 - 0.01, 27.0 + 0.01])
def test_magic_refuses_a_capacitor_of_another_size(tmp_path, width):
    assert shutil.which("magic"), "Magic is not on PATH"
    script = tmp_path / "unit.tcl"
    script.write_text(f"source {tcl.LIBRARY}\n"
                      "epitas::start unit\n"
                      f"epitas::capacitor c1 0 0 {width:.3f} 27.000 25.8 25.8\n"
                      "quit -noprompt\n")
    result = magic(script)
    assert result.returncode != 0
    assert "device c1: drawn box" in result.stderr


@pytest.mark.magic
@pytest.mark.parametrize("call, message", [
    ("plate_lead top 0 0 10 2.94 1.5 4 2 7 3", "4 by 2 TopVia1 do not fit in 2.94 by 1.5 um"),
    ("plate_lead top 0 0 10 2.94 1.5 3 3 7 3", "3 by 3 TopVia1 do not fit in 2.94 by 1.5 um"),
    ("plate_lead bottom 0 0 10 2.94 1.5 0 0 8 3", "8 by 3 cuts do not fit in 2.94 by 1.5 um"),
    ("plate_lead bottom 0 0 10 2.94 1.5 1 1 7 3", "a Metal5 tab takes no TopVia1"),
    ("via_array via3 0 0 4 4", "needs 0.29 um between cuts"),
    ("via_array via3 0 0 two 3", "via3 array of two by 3 cuts"),
])
def test_magic_refuses_a_lead_or_array_that_does_not_fit(tmp_path, call, message):
    script = tmp_path / "lead.tcl"
    script.write_text(f"source {tcl.LIBRARY}\n"
                      "epitas::start lead\n"
                      f"epitas::{call}\n"
                      "quit -noprompt\n")
    result = magic(script)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.magic
def test_magic_refuses_a_lead_to_no_plate(tmp_path):
    script = tmp_path / "lead.tcl"
    script.write_text(f"source {tcl.LIBRARY}\n"
                      "epitas::start lead\n"
                      "epitas::plate_lead middle 0 0 10 2.94 1.5 3 2 7 3\n"
                      "quit -noprompt\n")
    result = magic(script)
    assert result.returncode != 0
    assert "plate middle is not top or bottom" in result.stderr
