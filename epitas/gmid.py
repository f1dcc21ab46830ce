"""gm/ID tables of the hv devices, built with batch ngspice and read by interpolation."""

import itertools
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import MOS as DEVICES
from .spec import SpecError, corners as limit_corners, load_limits
from .spice import SpiceError, corner_libs, run_many

# PSP reports these as magnitudes for both polarities. sfl is the flicker noise density at 1 Hz.
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdss", "sid", "sfl")
PER_WIDTH = frozenset(QUANTITIES) - {"vth", "vdss"}

# Current, gds and noise span decades and cgg goes as L, so these are interpolated as logarithms
# where they are positive over the whole table. gm and gmb go as their ratio to ids, because the
# PMOS gives a few negative gm values deep in subthreshold at high VSD.
LOGARITHMIC = frozenset({"ids", "gds", "cgg", "sid", "sfl"})
OVER_CURRENT = frozenset({"gm", "gmb"})
AXES = ("length", "vgs", "vds", "vsb")

# Swept device, W in um
WIDTH = 10.0
FINGERS = 1

DATA_FILE = "sweep.txt"
SCALE_COLUMNS = ("v-sweep", "v(g)", "v(d)", "v(b)")


class TableError(SpecError):
    pass


@dataclass(frozen=True)
class Grid:
    """Sweep points: L in um, voltages as magnitudes (VSG, VSD and VBS for PMOS).

    VDS is dense below 0.3 V, where a subthreshold device leaves triode, and VSB steps by 0.2 V
    because the PMOS body effect is strong. Steps of 0.4 V leave a PMOS lookup midway up to 14 %
    off in ids.
    """

    lengths: tuple = (0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0)
    vgs_start: float = 0.0
    vgs_stop: float = 3.3
    vgs_step: float = 0.05
    vds: tuple = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0, 1.2, 1.45, 1.65,
                  2.0, 2.4, 2.8, 3.3)
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8)

    @property
    def vgs(self):
        count = int(round((self.vgs_stop - self.vgs_start) / self.vgs_step)) + 1
        return np.round(self.vgs_start + self.vgs_step * np.arange(count), 9)


GRID = Grid()


def number(value):
    # Adding 0.0 turns -0.0 into 0.0
    return f"{value + 0.0:.9g}"


def sweep_deck(device, corner, length, grid):
    """One ngspice deck that sweeps VGS at every VDS and VSB of the grid for one L.

    ngspice starts a second OpenMP thread whatever OMP_NUM_THREADS says, and that thread spins.
    pre_set num_threads=1 takes effect before the circuit is read and halves the CPU time.
    """
    mos = DEVICES[device]
    model, sign = mos.model, mos.sign
    vectors = ["v(g)", "v(d)", "v(b)"] + [mos.probe("xm1", name) for name in QUANTITIES]
    drains = " ".join(number(sign * value) for value in grid.vds)
    bulks = " ".join(number(-sign * value) for value in grid.vsb)
    vgs = grid.vgs
    sweep = " ".join(number(sign * value) for value in (vgs[0], vgs[-1], grid.vgs_step))
    lines = [
        f"gm/ID sweep of {model} L = {length} um at {corner['name']}",
        corner_libs(corner["process"], corner["res"], corner["cap"]),
        f".temp {number(corner['temp'])}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b {model} w={number(WIDTH)}u l={number(length)}u ng={FINGERS}",
        ".control",
        "pre_set num_threads=1",
        "save " + " ".join(vectors),
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"foreach bulk {bulks}",
        "  alter vb dc = $bulk",
        f"  foreach drain {drains}",
        "    alter vd dc = $drain",
        f"    dc vg {sweep}",
        f"    wrdata {DATA_FILE} " + " ".join(vectors),
        "    set appendwrite",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweep(path, device, grid):
    """Arrays indexed (vgs, vds, vsb) from one sweep file, per um of W where they scale."""
    sign = DEVICES[device].sign
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: no sweep output ({error.strerror})") from None

    # Rows of numbers, with a header line before each VGS sweep
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v-sweep":
            if fields[:4] != list(SCALE_COLUMNS) or len(fields) != 4 + len(QUANTITIES):
                raise TableError(f"{path}:{line_number}: unexpected header {' '.join(fields[:6])}")
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{line_number}: unparsed line {line.strip()[:60]}") from None

    vgs, vds, vsb = grid.vgs, np.array(grid.vds), np.array(grid.vsb)
    shape = (len(vsb), len(vds), len(vgs), 4 + len(QUANTITIES))
    if len(rows) != shape[0] * shape[1] * shape[2] or any(len(row) != shape[3] for row in rows):
        raise TableError(f"{path}: {len(rows)} rows, expected {shape[0] * shape[1] * shape[2]} "
                         f"of {shape[3]} columns")
    data = np.array(rows).reshape(shape)

    # The applied voltages must be the grid, in this order
    applied = {
        "v(g)": sign * vgs[None, None, :],
        "v(d)": sign * vds[None, :, None],
        "v(b)": -sign * vsb[:, None, None],
    }
    for column, name in enumerate(SCALE_COLUMNS[1:], 1):
        if not np.allclose(data[..., column], applied[name], rtol=0, atol=1e-6):
            raise TableError(f"{path}: {name} does not follow the grid")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")

    result = {}
    for column, name in enumerate(QUANTITIES, 4):
        values = data[..., column].transpose(2, 1, 0)
        result[name] = values / WIDTH if name in PER_WIDTH else values
    return result


def table_path(build_dir, device, corner_name):
    return Path(build_dir) / "gmid" / f"{device}_{corner_name}.npz"


def save_table(path, axes, values, info):
    """Write one table: the axes, a 4-D array per quantity and a few strings about the sweep."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.npz")
    arrays = {name: np.asarray(axes[name], float) for name in AXES}
    arrays.update({name: np.asarray(array, float) for name, array in values.items()})
    arrays.update({f"info_{key}": np.array(str(value)) for key, value in info.items()})
    np.savez(partial, **arrays)
    partial.replace(path)
    return path


def build(corners, build_dir, jobs=None, grid=GRID):
    """Sweep both devices at every corner and write build_dir/gmid/<device>_<corner>.npz."""
    build_dir = Path(build_dir)
    runs = build_dir / "gmid" / "runs"
    decks = []
    keys = []
    for device in DEVICES:
        for corner in corners:
            for length in grid.lengths:
                folder = runs / f"{device}_{corner['name']}_l{number(length)}"
                (folder / DATA_FILE).unlink(missing_ok=True)
                decks.append((sweep_deck(device, corner, length, grid), folder))
                keys.append((device, corner["name"], length))

    try:
        results = run_many(decks, workers=jobs)
    except SpiceError as error:
        raise TableError(str(error)) from None

    # Gather the lengths of each device and corner into one table. The text output is large, so
    # it goes once read, and a sweep that fails to parse keeps its file.
    sweeps = {}
    for (device, name, length), result in zip(keys, results):
        sweeps[(device, name, length)] = read_sweep(result.folder / DATA_FILE, device, grid)
        (result.folder / DATA_FILE).unlink()
    axes = {
        "length": np.array(grid.lengths, float),
        "vgs": grid.vgs,
        "vds": np.array(grid.vds, float),
        "vsb": np.array(grid.vsb, float),
    }
    paths = []
    for device in DEVICES:
        for corner in corners:
            values = {
                quantity: np.stack([sweeps[(device, corner["name"], length)][quantity]
                                    for length in grid.lengths])
                for quantity in QUANTITIES
            }
            info = {
                "model": DEVICES[device].model,
                "corner": corner["name"],
                "process": corner["process"],
                "temp": number(corner["temp"]),
                "width_um": number(WIDTH),
                "fingers": FINGERS,
            }
            path = table_path(build_dir, device, corner["name"])
            paths.append(save_table(path, axes, values, info))
    return paths


class Table:
    """One device at one corner. Lengths and widths in um, voltages as magnitudes.

    For PMOS, vgs, vds and vsb mean VSG, VSD and VBS. Interpolation is multilinear in log(L), VGS,
    VDS and VSB, which follows the 1/L scaling of current between grid lengths.

    Values scale with W from a 10 um finger. Keep fingers at 5 um or wider: narrower ones carry
    more current per um (6 % at 2 um and 16 % at 1 um, NMOS at L = 1 um).
    """

    def __init__(self, path, axes, values, info):
        self.path = Path(path)
        self.axes = axes
        self.values = values
        self.info = info
        self._coordinates = {name: np.log(axis) if name == "length" else axis
                             for name, axis in axes.items()}
        self._prepared = {}

    @classmethod
    def load(cls, build_dir, device, corner):
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
        return cls.read(table_path(build_dir, device, corner))

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no gm/ID table, run 'epitas gmid' first")
        try:
            with np.load(path, allow_pickle=False) as data:
                names = set(data.files)
                missing = [name for name in AXES + QUANTITIES if name not in names]
                if missing:
                    raise TableError(f"{path}: gm/ID table lacks {', '.join(missing)}")
                axes = {name: np.array(data[name], float) for name in AXES}
                values = {name: np.array(data[name], float) for name in QUANTITIES}
                info = {name[5:]: str(data[name]) for name in names if name.startswith("info_")}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: unreadable gm/ID table ({error})") from None

        # Axes strictly increasing, arrays on the axes, every value finite
        shape = tuple(len(axes[name]) for name in AXES)
        for name in AXES:
            axis = axes[name]
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: axis {name} is not an increasing list of two or more")
        if axes["length"][0] <= 0:
            raise TableError(f"{path}: lengths must be positive")
        for name, array in values.items():
            if array.shape != shape:
                raise TableError(f"{path}: {name} has shape {array.shape}, axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {name} holds a value that is not finite")
        return cls(path, axes, values, info)

    @property
    def quantities(self):
        return tuple(self.values)

    def _quantity(self, quantity):
        """The array to interpolate for a quantity and how to turn the result back."""
        if quantity not in self.values:
            raise TableError(f"{self.path}: unknown quantity {quantity!r}, "
                             f"expected one of {', '.join(self.values)}")
        if quantity not in self._prepared:
            array = self.values[quantity]
            if quantity in OVER_CURRENT:
                form = "over_current"
                array = array / self.values["ids"]
            elif quantity in LOGARITHMIC and np.all(array > 0):
                form = "logarithmic"
                array = np.log(array)
            else:
                form = "linear"
            self._prepared[quantity] = (array, form)
        return self._prepared[quantity]

    def _locate(self, name, value):
        axis = self.axes[name]
        value = np.asarray(value, float)
        low, high = axis[0], axis[-1]
        slack = 1e-9 * max(1.0, abs(high))
        outside = ~np.isfinite(value) | (value < low - slack) | (value > high + slack)
        if np.any(outside):
            bad = value[outside].flat[0] if value.ndim else float(value)
            raise TableError(f"{self.path}: {name} = {bad:g} is outside the table "
                             f"({low:g} to {high:g})")
        value = np.clip(value, low, high)
        grid = self._coordinates[name]
        coordinate = np.log(value) if name == "length" else value
        index = np.clip(np.searchsorted(grid, coordinate, side="right") - 1, 0, len(grid) - 2)
        fraction = (coordinate - grid[index]) / (grid[index + 1] - grid[index])
        return index, fraction

    def _interpolate(self, array, point):
        located = [self._locate(name, value) for name, value in zip(AXES, point)]
        indices = np.broadcast_arrays(*[index for index, _ in located])
        fractions = np.broadcast_arrays(*[fraction for _, fraction in located])
        result = np.zeros(indices[0].shape)
        for corner in itertools.product((0, 1), repeat=len(AXES)):
            weight = np.ones(indices[0].shape)
            for fraction, bit in zip(fractions, corner):
                weight = weight * (fraction if bit else 1.0 - fraction)
            nearest = tuple(index + bit for index, bit in zip(indices, corner))
            result = result + weight * array[nearest]
        return result

    def lookup(self, quantity, length, vgs, vds, vsb=0.0, width=1.0, fingers=1):
        """Value at a bias point, scaled to width (um) where it scales with W.

        Arguments may be numpy arrays that broadcast together. width=1 gives the value per um.
        fingers is the device's finger count, so width / fingers is its finger width.
        """
        array, form = self._quantity(quantity)
        if np.any(np.asarray(width) <= 0):
            raise TableError(f"{self.path}: width must be positive, got {width}")
        if np.any(np.asarray(fingers) < 1):
            raise TableError(f"{self.path}: fingers must be 1 or more, got {fingers}")
        point = (length, vgs, vds, vsb)
        value = self._interpolate(array, point)
        if form == "logarithmic":
            value = np.exp(value)
        elif form == "over_current":
            value = value * self.lookup("ids", *point)
        if quantity in PER_WIDTH:
            value = value * np.asarray(width, float)
        return float(value) if np.ndim(value) == 0 else value

    def vgs_for_current(self, ids, width, length, vds, vsb=0.0, fingers=1):
        """VGS (VSG for PMOS) that gives drain current ids (A) in a device of width um."""
        if not ids > 0 or not width > 0:
            raise TableError(f"{self.path}: current and width must be positive, "
                             f"got ids = {ids:g} A, width = {width:g} um")
        array, form = self._quantity("ids")
        logarithmic = form == "logarithmic"
        axis = self.axes["vgs"]

        # Along VGS the interpolant is linear between grid points, so the inverse is exact
        column = self._interpolate(array, (length, axis, vds, vsb))
        if not np.all(np.diff(column) > 0):
            raise TableError(f"{self.path}: ids is not increasing with vgs at L = {length:g} um, "
                             f"vds = {vds:g} V, vsb = {vsb:g} V")
        target = np.log(ids / width) if logarithmic else ids / width
        if target < column[0] or target > column[-1]:
            low, high = (np.exp(column[[0, -1]]) if logarithmic else column[[0, -1]]) * width
            raise TableError(f"{self.path}: ids = {ids:g} A is outside the table ({low:g} to "
                             f"{high:g} A at W = {width:g} um, L = {length:g} um, "
                             f"vds = {vds:g} V, vsb = {vsb:g} V)")
        return float(np.interp(target, column, axis))


def select_corners(names, limits_path="signoff/cfd.limits.toml"):
    """Corners of the locked limits, all of them or those named."""
    every = limit_corners(load_limits(limits_path))
    if not every:
        raise SpecError(f"{limits_path}: no corners")
    if not names:
        return every
    known = {corner["name"]: corner for corner in every}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpecError(f"{limits_path}: unknown corner {', '.join(unknown)}, "
                        f"expected one of {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(names)]


def main(args):
    chosen = select_corners(args.corner)
    start = time.perf_counter()
    paths = build(chosen, args.build, args.jobs)
    elapsed = time.perf_counter() - start
    for path in paths:
        print(path)
    print(f"gmid: {len(paths)} tables in {elapsed:.1f} s wall")
