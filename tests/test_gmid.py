from pathlib import Path

import numpy as np
import pytest

from epitas import gmid
from epitas.spec import SpecError, corners, load_limits
from epitas.spice import corner_libs, run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cfd.limits.toml"

# A few lengths and biases around the point that the ngspice op checks
SMALL = gmid.Grid(lengths=(1.0, 1.5), vgs_start=0.6, vgs_stop=1.6, vgs_step=0.05,
                  vds=(1.0, 1.4), vsb=(0.0, 0.2))


@pytest.fixture(scope="module")
def build_dir(tmp_path_factory):
    typical = [corner for corner in corners(load_limits(LIMITS)) if corner["name"] == "tt"]
    folder = tmp_path_factory.mktemp("build")
    gmid.build(typical, folder, jobs=4, grid=SMALL)
    return folder


@pytest.fixture(scope="module")
def tables(build_dir):
    return {device: gmid.Table.load(build_dir, device, "tt") for device in gmid.DEVICES}


def operating_point(folder, device, length, vgs, vds, vsb, width):
    """ids and gm from ngspice op with the source lifted off ground."""
    mos = gmid.DEVICES[device]
    if device == "nmos":
        source = 0.3
        gate, drain, bulk = source + vgs, source + vds, source - vsb
    else:
        source = 3.3
        gate, drain, bulk = source - vgs, source - vds, source + vsb
    deck = "\n".join([
        "direct op",
        corner_libs("tt"),
        ".temp 27",
        f"vs s 0 {source}",
        f"vg g 0 {gate}",
        f"vd d 0 {drain}",
        f"vb b 0 {bulk}",
        f"xm1 d g s b {mos.model} w={width}u l={length}u ng=1",
        ".control",
        "pre_set num_threads=1",
        "op",
        f"let ids = {mos.probe('xm1', 'ids')}",
        f"let gm = {mos.probe('xm1', 'gm')}",
        "print ids gm",
        ".endc",
        ".end",
        "",
    ])
    return run(deck, folder).figures


# Interpolation

@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
def test_grid_point_equals_stored_value(tables, device):
    table = tables[device]
    for index in [(0, 0, 0, 0), (1, 7, 0, 1), (1, -1, -1, -1), (0, 13, 1, 0)]:
        point = [table.axes[name][i] for name, i in zip(gmid.AXES, index)]
        for quantity in gmid.QUANTITIES:
            stored = table.values[quantity][index]
            assert table.lookup(quantity, *point) == pytest.approx(stored, rel=1e-12, abs=0)
            scaled = table.lookup(quantity, *point, width=3.0)
            factor = 3.0 if quantity in gmid.PER_WIDTH else 1.0
            assert scaled == pytest.approx(factor * stored, rel=1e-12, abs=0)


@pytest.mark.parametrize("device, vgs", [("nmos", 1.23), ("pmos", 1.33)])
def test_off_grid_lookup_matches_operating_point(tables, tmp_path, device, vgs):
    length, vds, vsb = 1.2, 1.17, 0.13
    direct = operating_point(tmp_path, device, length, vgs, vds, vsb, gmid.WIDTH)
    for quantity in ("ids", "gm"):
        value = tables[device].lookup(quantity, length, vgs, vds, vsb, width=gmid.WIDTH)
        assert value == pytest.approx(direct[quantity], rel=0.03)


def test_interpolation_is_exact_for_linear_data(tmp_path):
    axes = {"length": np.array([0.5, 1.0, 4.0]), "vgs": np.linspace(0.0, 2.0, 5),
            "vds": np.array([0.1, 1.0, 3.0]), "vsb": np.array([0.0, 0.8])}
    length, vgs, vds, vsb = np.meshgrid(*(axes[name] for name in gmid.AXES), indexing="ij")
    linear = 0.3 - 0.05 * np.log(length) + 0.2 * vgs - 0.01 * vds + 0.1 * vsb
    values = {quantity: linear for quantity in gmid.QUANTITIES}
    values["ids"] = np.exp(10 * linear)
    path = gmid.save_table(tmp_path / "gmid" / "nmos_tt.npz", axes, values, {})
    table = gmid.Table.read(path)

    point = (0.8, 1.13, 2.2, 0.35)
    expected = 0.3 - 0.05 * np.log(0.8) + 0.2 * 1.13 - 0.01 * 2.2 + 0.1 * 0.35
    assert table.lookup("vth", *point) == pytest.approx(expected, rel=1e-12)
    assert table.lookup("ids", *point, width=2.0) == pytest.approx(2 * np.exp(10 * expected),
                                                                   rel=1e-12)


def test_lookup_takes_arrays(tables):
    table = tables["nmos"]
    vgs = np.array([0.8, 1.0, 1.2])
    values = table.lookup("gm", 1.2, vgs, 1.2, 0.1, width=5.0)
    assert values.shape == (3,)
    assert values[1] == pytest.approx(table.lookup("gm", 1.2, 1.0, 1.2, 0.1, width=5.0))
    assert np.all(np.diff(values) > 0)


# Current to VGS

@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
def test_vgs_for_current_round_trip(tables, device):
    table = tables[device]
    for vgs in (0.71, 1.137, 1.58):
        ids = table.lookup("ids", 1.3, vgs, 1.1, 0.05, width=4.0)
        assert table.vgs_for_current(ids, 4.0, 1.3, 1.1, 0.05) == pytest.approx(vgs, abs=1e-9)


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_vgs_for_current_outside_table_fails(tables, factor):
    table = tables["nmos"]
    lowest = table.lookup("ids", 1.0, SMALL.vgs_start, 1.0, 0.0, width=2.0)
    highest = table.lookup("ids", 1.0, SMALL.vgs_stop, 1.0, 0.0, width=2.0)
    current = lowest * factor if factor < 1 else highest * factor
    with pytest.raises(gmid.TableError, match="nmos_tt.npz.*outside"):
        table.vgs_for_current(current, 2.0, 1.0, 1.0, 0.0)


def test_vgs_for_current_rejects_zero_current(tables):
    with pytest.raises(gmid.TableError, match="positive"):
        tables["nmos"].vgs_for_current(0.0, 2.0, 1.0, 1.0)


# Errors

@pytest.mark.parametrize("axis", gmid.AXES)
@pytest.mark.parametrize("side", ["below", "above"])
def test_lookup_just_outside_grid_fails(tables, axis, side):
    table = tables["pmos"]
    point = {"length": 1.2, "vgs": 1.0, "vds": 1.2, "vsb": 0.1}
    values = table.axes[axis]
    point[axis] = values[0] - 1e-3 if side == "below" else values[-1] + 1e-3
    with pytest.raises(gmid.TableError, match=f"pmos_tt.npz: {axis} = .* outside"):
        table.lookup("gm", point["length"], point["vgs"], point["vds"], point["vsb"])


def test_lookup_at_grid_edges_passes(tables):
    table = tables["pmos"]
    assert table.lookup("ids", 1.0, 0.6, 1.0, 0.0) > 0
    assert table.lookup("ids", 1.5, 1.6, 1.4, 0.2) > 0


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="nmos_ss_hot.npz: no gm/ID table"):
        gmid.Table.load(tmp_path, "nmos", "ss_hot")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "gmid" / "pmos_tt.npz"
    path.parent.mkdir()
    path.write_bytes(b"not a table")
    with pytest.raises(gmid.TableError, match="pmos_tt.npz: unreadable"):
        gmid.Table.load(tmp_path, "pmos", "tt")


def test_table_without_a_quantity_fails(tables, tmp_path):
    table = tables["nmos"]
    values = {name: array for name, array in table.values.items() if name != "sid"}
    path = gmid.save_table(tmp_path / "gmid" / "nmos_tt.npz", table.axes, values, {})
    with pytest.raises(gmid.TableError, match="nmos_tt.npz: gm/ID table lacks sid"):
        gmid.Table.read(path)


def test_unknown_quantity_fails(tables):
    with pytest.raises(gmid.TableError, match="nmos_tt.npz: unknown quantity 'gain'"):
        tables["nmos"].lookup("gain", 1.2, 1.0, 1.2)


def test_unknown_device_fails(build_dir):
    with pytest.raises(gmid.TableError, match="unknown device 'npn'"):
        gmid.Table.load(build_dir, "npn", "tt")


def test_table_errors_are_spec_errors():
    assert issubclass(gmid.TableError, SpecError)
    assert issubclass(gmid.TableError, ValueError)


def test_unknown_corner_fails():
    with pytest.raises(SpecError, match="unknown corner hot"):
        gmid.select_corners(["tt", "hot"], LIMITS)
    assert [corner["name"] for corner in gmid.select_corners(["ff_cold"], LIMITS)] == ["ff_cold"]


# Sweep output

def write_sweep(path, rows):
    header = " ".join(gmid.SCALE_COLUMNS) + " " + " ".join(gmid.QUANTITIES)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def good_rows(grid):
    rows = []
    for vsb in grid.vsb:
        for vds in grid.vds:
            for vgs in grid.vgs:
                numbers = [vgs, vgs, vds, -vsb] + [1e-6] * len(gmid.QUANTITIES)
                rows.append(" ".join(f"{value:.6e}" for value in numbers))
    return rows


TINY = gmid.Grid(lengths=(1.0, 2.0), vgs_start=0.0, vgs_stop=0.1, vgs_step=0.05,
                 vds=(1.0,), vsb=(0.0,))


def test_read_sweep_takes_a_good_file(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, good_rows(TINY))
    values = gmid.read_sweep(path, "nmos", TINY)
    assert values["ids"].shape == (3, 1, 1)
    assert values["ids"][0, 0, 0] == pytest.approx(1e-6 / gmid.WIDTH)
    assert values["vth"][0, 0, 0] == pytest.approx(1e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows[:-1], "2 rows, expected 3"),
    (lambda rows: rows[:1] + ["v-sweep v(g) v(x) v(b)"] + rows[1:], "unexpected header"),
    (lambda rows: rows[:1] + ["0.05 0.05 1.0 garbled"] + rows[2:], "unparsed line"),
    (lambda rows: [rows[0].replace("1.000000e+00", "1.200000e+00", 1)] + rows[1:],
     "v\\(d\\) does not follow"),
    (lambda rows: rows[:-1] + [rows[-1].replace("1.000000e-06", "nan", 1)], "not finite"),
])
def test_read_sweep_rejects_damaged_file(tmp_path, damage, message):
    path = tmp_path / "sweep.txt"
    write_sweep(path, damage(good_rows(TINY)))
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_sweep(path, "nmos", TINY)


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no sweep output"):
        gmid.read_sweep(tmp_path / "sweep.txt", "nmos", TINY)
