from pathlib import Path

import numpy as np
import pytest

from epitas import gmid
from epitas.spec import SpecError, corners, load_limits
from epitas.spice import corner_libs, run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cfd.limits.toml"

# The production finger widths, a few lengths and biases around the points that ngspice op checks
SMALL = gmid.Grid(widths=gmid.GRID.widths, lengths=(0.5, 1.0, 1.5), vgs_start=0.6,
                  vgs_stop=1.6, vgs_step=0.05, vds=(1.0, 1.4), vsb=(0.0, 0.2))

# The production VDS points, for gds between them
GDS = gmid.Grid(widths=(2.5, 4.0), lengths=(1.0, 10.0), vgs_start=0.55, vgs_stop=1.45,
                vgs_step=0.05, vds=tuple(v for v in gmid.GRID.vds if v >= 0.1), vsb=(0.0, 0.2))

# A lookup at a 4 or 5 um finger must come within 1 % of ngspice. A table swept at a 10 um
# finger misses these points by 1.9 to 2.8 % (PMOS) and 5.7 to 8.7 % (NMOS) in ids.
FINGER_TOLERANCE = 0.01
GDS_TOLERANCE = 0.15


def typical():
    return [corner for corner in corners(load_limits(LIMITS)) if corner["name"] == "tt"]


@pytest.fixture(scope="module")
def build_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    gmid.build(typical(), folder, jobs=4, grid=SMALL)
    return folder


@pytest.fixture(scope="module")
def tables(build_dir):
    return {device: gmid.Table.load(build_dir, device, "tt") for device in gmid.DEVICES}


@pytest.fixture(scope="module")
def gds_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    gmid.build(typical(), folder, jobs=4, grid=GDS)
    return gmid.Table.load(folder, "pmos", "tt")


def operating_point(folder, device, length, vgs, vds, vsb, shapes):
    """ids, gm, gds and vdss from ngspice op for devices of (width, fingers) on one bias.

    The source is lifted off ground so that VSB is applied as in a circuit.
    """
    mos = gmid.DEVICES[device]
    if device == "nmos":
        source = 0.3
        gate, drain, bulk = source + vgs, source + vds, source - vsb
    else:
        source = 3.3
        gate, drain, bulk = source - vgs, source - vds, source + vsb
    quantities = ("ids", "gm", "gds", "vdss")
    lines = [
        "direct op",
        corner_libs("tt"),
        ".temp 27",
        f"vs s 0 {source}",
        f"vg g 0 {gate}",
        f"vd d 0 {drain}",
        f"vb b 0 {bulk}",
        *[f"xm{index} d g s b {mos.model} w={width}u l={length}u ng={fingers}"
          for index, (width, fingers) in enumerate(shapes)],
        ".control",
        "pre_set num_threads=1",
        "op",
        *[f"let {quantity}{index} = {mos.probe(f'xm{index}', quantity)}"
          for index in range(len(shapes)) for quantity in quantities],
        "print " + " ".join(f"{quantity}{index}" for index in range(len(shapes))
                            for quantity in quantities),
        ".endc",
        ".end",
        "",
    ]
    names = [f"{quantity}{index}" for index in range(len(shapes)) for quantity in quantities]
    figures = run("\n".join(lines), folder, figures=names).figures
    return [{quantity: abs(figures[f"{quantity}{index}"]) for quantity in quantities}
            for index in range(len(shapes))]


# Interpolation

@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
def test_grid_point_equals_stored_value(tables, device):
    table = tables[device]
    for index in [(0, 0, 0, 0, 0), (1, 1, 7, 0, 1), (-1, -1, -1, -1, -1), (2, 0, 13, 1, 0)]:
        finger, *point = [table.axes[name][i] for name, i in zip(gmid.AXES, index)]
        for quantity in gmid.QUANTITIES:
            stored = table.values[quantity][index]
            factor = 3 * finger if quantity in gmid.PER_WIDTH else 1.0
            value = table.lookup(quantity, *point, width=3 * finger, fingers=3)
            assert value == pytest.approx(factor * stored, rel=1e-12, abs=0)


@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
@pytest.mark.parametrize("finger, fingers", [(4.0, 2), (5.0, 1)])
@pytest.mark.parametrize("vgs, vds, vsb", [(1.13, 1.23, 0.07), (1.33, 1.17, 0.13)])
def test_finger_lookup_matches_operating_point(tables, tmp_path, device, finger, fingers,
                                               vgs, vds, vsb):
    length, width = 0.5, finger * fingers
    direct, wide = operating_point(tmp_path, device, length, vgs, vds, vsb,
                                   [(width, fingers), (10.0, 1)])
    for quantity in ("ids", "gm"):
        value = tables[device].lookup(quantity, length, vgs, vds, vsb, width=width,
                                      fingers=fingers)
        assert value == pytest.approx(direct[quantity], rel=FINGER_TOLERANCE)

    # A 10 um finger scaled to this width lies outside the tolerance
    scaled = wide["ids"] * width / 10.0
    assert abs(scaled / direct["ids"] - 1) > FINGER_TOLERANCE


@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
@pytest.mark.parametrize("finger, fingers", [(4.0, 3), (5.0, 1)])
def test_off_grid_length_lookup_matches_operating_point(tables, tmp_path, device, finger,
                                                        fingers):
    length, vgs, vds, vsb = 1.2, 1.13, 1.27, 0.07
    width = finger * fingers
    [direct] = operating_point(tmp_path, device, length, vgs, vds, vsb, [(width, fingers)])
    for quantity in ("ids", "gm"):
        value = tables[device].lookup(quantity, length, vgs, vds, vsb, width=width,
                                      fingers=fingers)
        assert value == pytest.approx(direct[quantity], rel=FINGER_TOLERANCE)


def in_gds_region(direct, finger, vds):
    return direct["ids"] / finger >= 1e-9 and vds >= direct["vdss"] + 0.1


@pytest.mark.parametrize("length, vgs, vds", [
    (10.0, 1.4, 0.6),       # just past the knee of a long device
    (10.0, 0.6, 2.61),      # subthreshold at 1.5 nA per um
    (1.0, 0.7, 0.23),       # moderate inversion just past vdss + 0.1 V
])
def test_pmos_gds_between_vds_points_within_region(gds_table, tmp_path, length, vgs, vds):
    [direct] = operating_point(tmp_path, "pmos", length, vgs, vds, 0.0, [(4.0, 1)])
    assert in_gds_region(direct, 4.0, vds)
    value = gds_table.lookup("gds", length, vgs, vds, 0.0, width=4.0)
    assert value == pytest.approx(direct["gds"], rel=GDS_TOLERANCE)


def test_pmos_gds_just_outside_region_misses(gds_table, tmp_path):
    # Subthreshold 30 mV above vdss: the region that the Table leaves out is needed
    length, vgs, vds = 10.0, 0.6, 0.13
    [direct] = operating_point(tmp_path, "pmos", length, vgs, vds, 0.0, [(4.0, 1)])
    assert not in_gds_region(direct, 4.0, vds)
    value = gds_table.lookup("gds", length, vgs, vds, 0.0, width=4.0)
    assert abs(value / direct["gds"] - 1) > GDS_TOLERANCE


def test_interpolation_is_exact_for_linear_data(tmp_path):
    axes = {"width": np.array([2.0, 4.0, 8.0]), "length": np.array([0.5, 1.0, 4.0]),
            "vgs": np.linspace(0.0, 2.0, 5), "vds": np.array([0.1, 1.0, 3.0]),
            "vsb": np.array([0.0, 0.8])}
    width, length, vgs, vds, vsb = np.meshgrid(*(axes[name] for name in gmid.AXES),
                                               indexing="ij")

    def linear(width, length, vgs, vds, vsb):
        return 0.3 + 0.4 / width - 0.05 * np.log(length) + 0.2 * vgs - 0.01 * vds + 0.1 * vsb

    values = {quantity: linear(width, length, vgs, vds, vsb) for quantity in gmid.QUANTITIES}
    values["ids"] = np.exp(10 * values["ids"])
    path = gmid.save_table(tmp_path / "gmid" / "nmos_tt.npz", axes, values, {})
    table = gmid.Table.read(path)

    point = (0.8, 1.13, 2.2, 0.35)
    expected = linear(3.0, *point)
    assert table.lookup("vth", *point, width=6.0, fingers=2) == pytest.approx(expected, rel=1e-12)
    assert table.lookup("ids", *point, width=6.0, fingers=2) == pytest.approx(
        6 * np.exp(10 * expected), rel=1e-12)


def test_lookup_takes_arrays(tables):
    table = tables["nmos"]
    vgs = np.array([0.8, 1.0, 1.2])
    values = table.lookup("gm", 1.2, vgs, 1.2, 0.1, width=5.0)
    assert values.shape == (3,)
    assert values[1] == pytest.approx(table.lookup("gm", 1.2, 1.0, 1.2, 0.1, width=5.0))
    assert np.all(np.diff(values) > 0)


def test_narrow_finger_carries_more_current_per_um(tables):
    table = tables["nmos"]
    narrow = table.lookup("ids", 0.5, 1.1, 1.2, 0.1, width=8.0, fingers=4)
    wide = table.lookup("ids", 0.5, 1.1, 1.2, 0.1, width=8.0, fingers=1)
    assert narrow > 1.05 * wide


# Current to VGS

@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
def test_vgs_for_current_round_trip(tables, device):
    table = tables[device]
    for vgs in (0.71, 1.137, 1.58):
        ids = table.lookup("ids", 1.3, vgs, 1.1, 0.05, width=9.0, fingers=3)
        assert table.vgs_for_current(ids, 9.0, 1.3, 1.1, 0.05, fingers=3) == pytest.approx(
            vgs, abs=1e-9)


def test_vgs_for_current_uses_the_finger_width(tables):
    table = tables["nmos"]
    ids = table.lookup("ids", 0.5, 1.1, 1.2, 0.1, width=8.0, fingers=4)
    narrow = table.vgs_for_current(ids, 8.0, 0.5, 1.2, 0.1, fingers=4)
    wide = table.vgs_for_current(ids, 8.0, 0.5, 1.2, 0.1, fingers=1)
    assert narrow == pytest.approx(1.1, abs=1e-9)
    assert wide > narrow + 0.01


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


@pytest.mark.parametrize("width, fingers", [(3.98, 2), (8.01, 1)])
def test_vgs_for_current_finger_outside_table_fails(tables, width, fingers):
    with pytest.raises(gmid.TableError, match="finger width = .* outside"):
        tables["nmos"].vgs_for_current(1e-5, width, 1.0, 1.0, fingers=fingers)


# Errors

@pytest.mark.parametrize("axis", gmid.AXES)
@pytest.mark.parametrize("side", ["below", "above"])
def test_lookup_just_outside_grid_fails(tables, axis, side):
    table = tables["pmos"]
    point = {"width": 4.0, "length": 1.2, "vgs": 1.0, "vds": 1.2, "vsb": 0.1}
    values = table.axes[axis]
    point[axis] = values[0] - 1e-3 if side == "below" else values[-1] + 1e-3
    label = "finger width" if axis == "width" else axis
    with pytest.raises(gmid.TableError, match=f"pmos_tt.npz: {label} = .* outside"):
        table.lookup("gm", point["length"], point["vgs"], point["vds"], point["vsb"],
                     width=point["width"])


def test_lookup_at_grid_edges_passes(tables):
    table = tables["pmos"]
    assert table.lookup("ids", 0.5, 0.6, 1.0, 0.0, width=2.0) > 0
    assert table.lookup("ids", 1.5, 1.6, 1.4, 0.2, width=8.0) > 0


@pytest.mark.parametrize("width, fingers, passes", [
    (3.98, 2, False), (4.0, 2, True), (8.0, 1, True), (16.02, 2, False),
])
def test_finger_width_at_and_just_outside_range(tables, width, fingers, passes):
    table = tables["nmos"]
    assert table.finger_range == (2.0, 8.0)
    if passes:
        assert table.lookup("ids", 1.0, 1.0, 1.2, 0.1, width=width, fingers=fingers) > 0
    else:
        with pytest.raises(gmid.TableError, match="nmos_tt.npz: finger width = .* outside"):
            table.lookup("ids", 1.0, 1.0, 1.2, 0.1, width=width, fingers=fingers)


def test_lookup_without_width_fails(tables):
    # width=1 with one finger is a 1 um finger, narrower than any swept
    with pytest.raises(gmid.TableError, match="finger width = 1 is outside"):
        tables["nmos"].lookup("ids", 1.0, 1.0, 1.2)


@pytest.mark.parametrize("width, fingers, message", [
    (0.0, 1, "width must be positive"),
    (-4.0, 1, "width must be positive"),
    (float("nan"), 1, "width must be positive"),
    (8.0, 0, "fingers must be a whole number"),
    (8.0, 1.5, "fingers must be a whole number"),
    (8.0, float("nan"), "fingers must be a whole number"),
])
def test_garbled_width_or_fingers_fails(tables, width, fingers, message):
    with pytest.raises(gmid.TableError, match=message):
        tables["nmos"].lookup("ids", 1.0, 1.0, 1.2, width=width, fingers=fingers)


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


def test_table_without_a_width_axis_fails(tables, tmp_path):
    table = tables["nmos"]
    axes = {name: axis for name, axis in table.axes.items() if name != "width"}
    path = gmid.save_table(tmp_path / "gmid" / "nmos_tt.npz", axes, table.values, {})
    with pytest.raises(gmid.TableError, match="nmos_tt.npz: gm/ID table lacks width"):
        gmid.Table.read(path)


@pytest.mark.parametrize("widths, message", [
    ([8.0, 4.0, 2.5, 2.0], "axis width is not an increasing list"),
    ([2.0, 2.5, 2.5, 8.0], "axis width is not an increasing list"),
    ([4.0], "axis width is not an increasing list"),
    ([0.0, 2.5, 4.0, 8.0], "axis width must be positive"),
    ([-2.0, 2.5, 4.0, 8.0], "axis width must be positive"),
    ([2.0, 2.5, 4.0, float("nan")], "axis width is not an increasing list"),
    ([2.0, 2.5, 4.0], "ids has shape"),
])
def test_garbled_width_axis_fails(tables, tmp_path, widths, message):
    table = tables["nmos"]
    axes = dict(table.axes, width=np.array(widths))
    path = gmid.save_table(tmp_path / "gmid" / "nmos_tt.npz", axes, table.values, {})
    with pytest.raises(gmid.TableError, match=f"nmos_tt.npz: {message}"):
        gmid.Table.read(path)


def test_unknown_quantity_fails(tables):
    with pytest.raises(gmid.TableError, match="nmos_tt.npz: unknown quantity 'gain'"):
        tables["nmos"].lookup("gain", 1.2, 1.0, 1.2, width=4.0)


def corner_table(tables, folder, info):
    table = tables["nmos"]
    gmid.save_table(folder / "gmid" / "nmos_tt.npz", table.axes, table.values, info)


@pytest.mark.parametrize("process, temp, good", [
    ("tt", 27, True), ("ss", 27, False), ("tt", 28, False), ("tt", 26, False),
])
def test_table_must_be_built_for_the_corner(tables, tmp_path, process, temp, good):
    corner_table(tables, tmp_path, {"model": "sg13_hv_nmos", "corner": "tt", "process": "tt",
                                    "temp": "27"})
    corner = {"name": "tt", "process": process, "temp": float(temp)}
    if good:
        assert gmid.Table.load(tmp_path, "nmos", corner).info["process"] == "tt"
    else:
        with pytest.raises(gmid.TableError, match="nmos_tt.npz: built for process tt at 27 C"):
            gmid.Table.load(tmp_path, "nmos", corner)


def test_table_without_its_corner_fails_for_a_corner(tables, tmp_path):
    corner_table(tables, tmp_path, {})
    assert gmid.Table.load(tmp_path, "nmos", "tt")
    with pytest.raises(gmid.TableError, match="does not record its process and temperature"):
        gmid.Table.load(tmp_path, "nmos", {"name": "tt", "process": "tt", "temp": 27.0})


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

TINY = gmid.Grid(widths=(2.0, 4.0), lengths=(1.0, 2.0), vgs_start=0.0, vgs_stop=0.1,
                 vgs_step=0.05, vds=(1.0, 1.4), vsb=(0.0,))


def raw_name(name):
    """A vector as ngspice lists it in a raw file."""
    if name == "v-sweep":
        return "v(v-sweep)"
    if name.endswith("[ids]"):
        return f"i({name})"
    if name.endswith(("[vth]", "[vdss]", "[sid]", "[sfl]")):
        return f"v({name})"
    return name


def raw_plot(names, values, flags="real", points=None):
    rows, count = values.shape
    header = [
        "Title: gm/ID sweep",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: DC transfer characteristic",
        f"Flags: {flags}",
        f"No. Variables: {count}",
        f"No. Points: {rows if points is None else points}",
        "Variables:",
        *[f"\t{index}\t{raw_name(name)}\tvoltage" for index, name in enumerate(names)],
        "Binary:",
        "",
    ]
    return "\n".join(header).encode() + values.astype("<f8").tobytes()


def good_plots(grid):
    names = list(gmid.SCALE_COLUMNS) + gmid.sweep_vectors("nmos", grid)
    plots = []
    for vsb in grid.vsb:
        for vds in grid.vds:
            values = np.full((len(grid.vgs), len(names)), 1e-6)
            values[:, 0] = values[:, 1] = grid.vgs
            values[:, 2] = vds
            values[:, 3] = -vsb
            plots.append((names, values))
    return plots


def write_raw(path, plots, **options):
    path.write_bytes(b"".join(raw_plot(names, values, **options) for names, values in plots))


def test_read_sweep_takes_a_good_file(tmp_path):
    path = tmp_path / "sweep.raw"
    write_raw(path, good_plots(TINY))
    values = gmid.read_sweep(path, "nmos", TINY)
    assert values["ids"].shape == (2, 3, 2, 1)
    assert values["ids"][0, 0, 0, 0] == pytest.approx(1e-6 / 2.0)
    assert values["ids"][1, 0, 0, 0] == pytest.approx(1e-6 / 4.0)
    assert values["vth"][1, 0, 0, 0] == pytest.approx(1e-6)


def renamed(plots):
    names, values = plots[1]
    return [plots[0], (names[:5] + ["@n.xw0.nsg13_hv_nmos[gds]"] + names[6:], values)]


def drain_moved(plots):
    names, values = plots[1]
    values = values.copy()
    values[:, 2] = 1.2
    return [plots[0], (names, values)]


def with_nan(plots):
    names, values = plots[1]
    values = values.copy()
    values[1, 7] = np.nan
    return [plots[0], (names, values)]


@pytest.mark.parametrize("damage, message", [
    (lambda plots: plots[:1], "1 plots, expected 2"),
    (renamed, "plot 2 saves @n.xw0.nsg13_hv_nmos\\[gds\\] where .*\\[gm\\] belongs"),
    (lambda plots: [(names[:-1], values[:, :-1]) for names, values in plots],
     "plot 1 saves 27 vectors, expected 28"),
    (lambda plots: [(names, values[:2]) for names, values in plots], "plot 1 has 2 points"),
    (drain_moved, "v\\(d\\) does not follow"),
    (with_nan, "not finite"),
])
def test_read_sweep_rejects_damaged_plots(tmp_path, damage, message):
    path = tmp_path / "sweep.raw"
    write_raw(path, damage(good_plots(TINY)))
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_sweep(path, "nmos", TINY)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-8], "plot 2: the file ends 8 bytes short"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex", 1), "plot 1: header gives flags"),
    (lambda data: data.replace(b"No. Points: 3", b"No. Points: x", 1),
     "plot 1: no variable or point count"),
    (lambda data: data.replace(b"Plotname: DC", b"Plotname DC", 1), "plot 1: unparsed header line"),
    (lambda data: data.replace(b"\t5\t", b"\t9\t", 1), "plot 1: unparsed variable line"),
    (lambda data: b"v-sweep v(g) v(d) v(b)\n0 0 1 0\n", "plot 1: no binary data"),
])
def test_read_sweep_rejects_damaged_file(tmp_path, damage, message):
    path = tmp_path / "sweep.raw"
    write_raw(path, good_plots(TINY))
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_sweep(path, "nmos", TINY)


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no sweep output"):
        gmid.read_sweep(tmp_path / "sweep.raw", "nmos", TINY)
