import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extblock.py"
UNITS = ROOT / "tests" / "cases" / "rppd_gds.py"
RECTANGLES = ROOT / "tests" / "cases" / "rectangles_gds.py"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


def run(python, *args):
    return subprocess.run([python, *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def made(python, path, *args):
    result = run(python, *args, path)
    assert result.returncode == 0, result.stderr
    return path


# merged EXTBlock of one cell, a line of 'x,y' hull points in nm for each polygon
READ_BLOCK = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
index = layout.find_layer(111, 0)
region = db.Region() if index is None else db.Region(cell.shapes(index))
scale = layout.dbu * 1000
for polygon in region.merged().each():
    print(" ".join(f"{round(point.x * scale)},{round(point.y * scale)}"
                   for point in polygon.each_point_hull()))
"""


def extblock(python, gds, cell):
    result = run(python, "-c", READ_BLOCK, gds, cell)
    assert result.returncode == 0, result.stderr
    return sorted(result.stdout.splitlines())


def test_unit_gets_the_kit_cells_extblock(python, tmp_path):
    assert KIT_CELLS.is_file(), f"no kit cells at {KIT_CELLS}"
    gds = made(python, tmp_path / "units.gds", UNITS)
    added = run(python, SCRIPT, gds)
    assert added.returncode == 0, added.stderr
    assert "EXTBlock added in 2 rppd cells" in added.stdout
    # the kit's rppd cell is a unit of 0.5 by 0.5 um with its body at the origin, as rppd_short is
    kit = extblock(python, KIT_CELLS, "rppd")
    assert len(kit) == 1
    assert extblock(python, gds, "rppd_short") == kit


def test_long_unit_extblock_by_hand(python, tmp_path):
    gds = made(python, tmp_path / "units.gds", UNITS)
    assert run(python, SCRIPT, gds).returncode == 0
    outline = "-180,-610 -180,0 -200,0 -200,5400 -180,5400 -180,6010 1180,6010 1180,5400 " \
              "1200,5400 1200,0 1180,0 1180,-610"
    assert extblock(python, gds, "rppd_long") == [outline]
    assert extblock(python, gds, "units") == []


def test_second_run_leaves_the_gds_alone(python, tmp_path):
    gds = made(python, tmp_path / "units.gds", UNITS)
    assert run(python, SCRIPT, gds).returncode == 0
    before = gds.read_bytes()
    again = run(python, SCRIPT, gds)
    assert again.returncode == 0, again.stderr
    assert "already" in again.stdout
    assert gds.read_bytes() == before


def test_gds_without_rppd_is_unchanged(python, tmp_path):
    gds = made(python, tmp_path / "rectangles.gds", RECTANGLES)
    before = gds.read_bytes()
    result = run(python, SCRIPT, gds)
    assert result.returncode == 0, result.stderr
    assert "no rppd, unchanged" in result.stdout
    assert gds.read_bytes() == before


def test_missing_gds_fails(python, tmp_path):
    result = run(python, SCRIPT, tmp_path / "nothing.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


def test_garbled_gds_fails(python, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("no stream data\n")
    result = run(python, SCRIPT, gds)
    assert result.returncode != 0
    assert "unreadable" in result.stderr
    assert gds.read_text() == "no stream data\n"


@pytest.mark.parametrize("variant, message", [
    ("rhigh", "is not an rppd"),
    ("headless", "no poly head at each end"),
])
def test_other_poly_resistor_fails_and_is_not_written(python, tmp_path, variant, message):
    gds = made(python, tmp_path / f"{variant}.gds", UNITS, "--variant", variant)
    before = gds.read_bytes()
    result = run(python, SCRIPT, gds)
    assert result.returncode != 0
    assert message in result.stderr
    assert gds.read_bytes() == before


def test_one_bad_file_of_several_fails(python, tmp_path):
    good = made(python, tmp_path / "units.gds", UNITS)
    result = run(python, SCRIPT, good, tmp_path / "nothing.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr
