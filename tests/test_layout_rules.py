import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "layout_rules.py"
CONFIG = ROOT / "rules" / "cfd.toml"
LAYOUT = ROOT / "tests" / "cases" / "pair_ring_gds.py"
RULES = tomllib.loads(CONFIG.read_text())
CELLS = tuple(RULES["cell"])
TOLERANCE = RULES["centroid_tolerance_um"]

PAIR_RING = f"""centroid_tolerance_um = {TOLERANCE}

[cell.pair_ring]
guard_ring = true
pairs = [["inp", "inn"]]
"""


def run(python, *args):
    return subprocess.run([python, *map(str, args)], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "pair_ring.toml"
    path.write_text(PAIR_RING)
    return path


@pytest.fixture
def layout(python, tmp_path):
    def make(*args, name="pair_ring.gds"):
        path = tmp_path / name
        made = run(python, LAYOUT, path, *args)
        assert made.returncode == 0, made.stderr
        return path
    return make


def failures(result):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL")]


def test_good_layout_passes(python, config, layout):
    result = run(python, SCRIPT, config, layout())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "guard ring closed around 7 gates" in result.stdout
    assert "centroids 0.000 um apart in x and 0.000 um in y" in result.stdout
    assert "dummies at both ends of its row of 6 gates" in result.stdout


def test_cell_is_checked_inside_another(python, tmp_path, layout):
    config = tmp_path / "parent.toml"
    config.write_text(PAIR_RING + "\n[cell.pair_top]\nguard_ring = false\npairs = []\n")
    result = run(python, SCRIPT, config, layout("--parent", "pair_top"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pair_ring: guard ring closed around 7 gates" in result.stdout
    assert "pair_top: no checks" in result.stdout


def test_built_cells_pass(python):
    built = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
    missing = [str(path) for path in built if not path.is_file()]
    assert not missing, f"no GDS, run make gds first: {missing}"
    result = run(python, SCRIPT, CONFIG, *built)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cfd_comparator: guard ring closed" in result.stdout
    assert "cfd_comparator: pair inp/inn: centroids" in result.stdout
    assert "cfd_comparator: pair inp/inn: dummies at both ends" in result.stdout
    assert "cfd_diffamp.gds: cfd_diffamp: pair inp/inn: centroids" in result.stdout
    assert "cfd_zcd.gds: cfd_comparator: guard ring closed" in result.stdout
    assert "cfd_zcd.gds: cfd_diffamp: pair inp/inn: dummies at both ends" in result.stdout


@pytest.mark.parametrize("side, outside", [("left", 6), ("right", 6), ("bottom", 6), ("top", 1)])
def test_ring_gap_fails(python, config, layout, side, outside):
    result = run(python, SCRIPT, config, layout("--gap", side))
    assert result.returncode == 1
    assert len(failures(result)) == 1
    assert f"guard ring open: {outside} of 7 gates outside" in failures(result)[0]


def test_tap_strip_gap_passes(python, config, layout):
    result = run(python, SCRIPT, config, layout("--gap", "strip"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "guard ring closed around 7 gates" in result.stdout


# One of two equal units moved by d moves its side's centroid by d / 2.
@pytest.mark.parametrize("swap", [False, True], ids=["inp_moved", "inn_moved"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_just_past_tolerance_fails(python, config, layout, swap, axis):
    offset = 2 * TOLERANCE + 0.002
    move = [f"{offset:.3f}", "0"] if axis == "x" else ["0", f"{offset:.3f}"]
    result = run(python, SCRIPT, config, layout("--move", *move, *(["--swap"] if swap else [])))
    assert result.returncode == 1
    apart = "0.051 um apart in x and 0.000 um in y" if axis == "x" else "0.000 um apart in x and 0.051 um in y"
    assert failures(result) == [f"FAIL {config.parent / 'pair_ring.gds'}: pair_ring: pair inp/inn: "
                                f"centroids {apart}, over the {TOLERANCE} um tolerance"]


@pytest.mark.parametrize("swap", [False, True], ids=["inp_moved", "inn_moved"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_just_inside_tolerance_passes(python, config, layout, swap, axis):
    offset = 2 * TOLERANCE - 0.002
    move = [f"{offset:.3f}", "0"] if axis == "x" else ["0", f"{offset:.3f}"]
    result = run(python, SCRIPT, config, layout("--move", *move, *(["--swap"] if swap else [])))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0.049 um" in result.stdout


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_end_dummy_fails(python, config, layout, end):
    result = run(python, SCRIPT, config, layout("--no-dummy", end))
    assert result.returncode == 1
    assert len(failures(result)) == 1
    assert f"no dummy at the {end} end of its row of 5 gates" in failures(result)[0]


@pytest.mark.parametrize("net", ["inp", "inn"])
def test_net_without_label_fails(python, config, layout, net):
    result = run(python, SCRIPT, config, layout("--no-label", net))
    assert result.returncode == 1
    assert f"pair inp/inn: no label {net}" in failures(result)[0]


def test_net_without_gates_fails(python, config, layout):
    result = run(python, SCRIPT, config, layout("--unwired", "inn"))
    assert result.returncode == 1
    assert "pair inp/inn: inn reaches no gate" in failures(result)[0]


def test_shorted_labels_fail(python, config, layout):
    result = run(python, SCRIPT, config, layout("--short"))
    assert result.returncode == 1
    assert "inn is shorted to another label (inn,inp)" in result.stdout


def test_missing_gds_fails(python, config, tmp_path):
    result = run(python, SCRIPT, config, tmp_path / "nothing.gds")
    assert result.returncode == 1
    assert "nothing.gds: no GDS" in result.stdout


def test_garbled_gds_fails(python, config, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("no stream data\n")
    result = run(python, SCRIPT, config, gds)
    assert result.returncode == 1
    assert "garbled.gds: unreadable" in result.stdout


def test_top_cell_not_listed_fails(python, config, layout):
    result = run(python, SCRIPT, config, layout("--cell", "stray"))
    assert result.returncode == 1
    assert "top cell stray is not listed" in result.stdout
    assert "pair_ring is listed" in result.stdout


def test_listed_cell_in_no_gds_fails(python, tmp_path, layout):
    config = tmp_path / "more.toml"
    config.write_text(PAIR_RING + "\n[cell.pair_other]\nguard_ring = false\npairs = []\n")
    result = run(python, SCRIPT, config, layout())
    assert result.returncode == 1
    assert failures(result) == [f"FAIL pair_other is listed in {config} but in no GDS given"]


@pytest.mark.parametrize("text, message", [
    (PAIR_RING.replace("centroid_tolerance_um", "# centroid_tolerance_um"), "centroid_tolerance_um"),
    (PAIR_RING.replace("guard_ring = true\n", ""), "no key guard_ring"),
    (PAIR_RING.replace("guard_ring", "guardring"), "no key guard_ring"),
    (PAIR_RING.replace('["inp", "inn"]', '["inp"]'), "pairs must be"),
    (PAIR_RING.replace("]]", "]"), "not TOML"),
])
def test_bad_config_fails(python, tmp_path, layout, text, message):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    result = run(python, SCRIPT, config, layout())
    assert result.returncode == 2
    assert message in result.stderr


def test_missing_config_fails(python, tmp_path, layout):
    result = run(python, SCRIPT, tmp_path / "none.toml", layout())
    assert result.returncode == 2
    assert "unreadable" in result.stderr
