import struct
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "picture.py"
MAKER = ROOT / "tests" / "cases" / "rectangles_gds.py"


def run(python, *args):
    return subprocess.run([python, *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_picture_of_a_few_rectangles(python, tmp_path):
    gds, png = tmp_path / "rectangles.gds", tmp_path / "doc" / "rectangles.png"
    made = run(python, MAKER, gds)
    assert made.returncode == 0, made.stderr
    drawn = run(python, SCRIPT, gds, png)
    assert drawn.returncode == 0, drawn.stderr
    width, height = png_size(png)
    assert width == 800 and 0 < height < 800
    assert png.stat().st_size < 300_000
    assert "rectangles, 800 x" in drawn.stdout


def test_missing_gds_fails(python, tmp_path):
    png = tmp_path / "nothing.png"
    drawn = run(python, SCRIPT, tmp_path / "nothing.gds", png)
    assert drawn.returncode != 0
    assert "no GDS" in drawn.stderr
    assert not png.exists()


def test_garbled_gds_fails(python, tmp_path):
    gds, png = tmp_path / "garbled.gds", tmp_path / "garbled.png"
    gds.write_text("no stream data\n")
    drawn = run(python, SCRIPT, gds, png)
    assert drawn.returncode != 0
    assert "unreadable" in drawn.stderr
    assert not png.exists()
