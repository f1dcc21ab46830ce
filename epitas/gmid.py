"""gm/ID tables of the hv devices, built with batch ngspice and read by interpolation."""

import itertools
import os
import re
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import MOS as DEVICES
from .spec import SpecError, corners as limit_corners, load_limits
from .spice import SpiceError, corner_libs, run

# PSP reports these as magnitudes for both polarities. sfl is the flicker noise density at 1 Hz.
# cgg, cgs and cgd are intrinsic; cgdol is the gate-drain overlap, which PSP keeps apart and which
# sets a source follower's input capacitance.
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgdol", "vth", "vdss", "sid", "sfl")
PER_WIDTH = frozenset(QUANTITIES) - {"vth", "vdss"}

# Current, gds and noise span decades and cgg goes as L, so these are interpolated as logarithms
# where they are positive over the whole table. gm and gmb go as their ratio to ids, because the
# PMOS gives a few negative gm values deep in subthreshold at high VSD.
LOGARITHMIC = frozenset({"ids", "gds", "cgg", "sid", "sfl"})
OVER_CURRENT = frozenset({"gm", "gmb"})
AXES = ("width", "length", "vgs", "vds", "vsb")
POSITIVE_AXES = ("width", "length")

DATA_FILE = "sweep.raw"
SCALE_COLUMNS = ("v-sweep", "v(g)", "v(d)", "v(b)")
BINARY = b"Binary:\n"


class TableError(SpecError):
    pass


@dataclass(frozen=True)
class Grid:
    """Sweep points: finger width and L in um, voltages as magnitudes (VSG, VSD and VBS for PMOS).

    The finger widths span what the sizing can draw, from the 2 um minimum finger to the 8 um
    finger of the input pair units. The NMOS carries most current per um near W = 2.5 um at
    L = 0.5 um and falls off steeply on either side, so 2.5 um is a sweep point of its own.

    VDS is dense below 0.3 V, where a subthreshold device leaves triode, through the knee into
    saturation up to 1 V, and again near 3 V, where gds turns up. VSB steps by 0.2 V because
    the PMOS body effect is strong. Steps of 0.4 V leave a PMOS lookup midway up to 14 % off
    in ids.
    """

    widths: tuple = (2.0, 2.5, 4.0, 8.0)
    lengths: tuple = (0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0)
    vgs_start: float = 0.0
    vgs_stop: float = 3.3
    vgs_step: float = 0.05
    vds: tuple = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.575, 0.65, 0.725,
                  0.8, 0.9, 1.0, 1.2, 1.45, 1.65, 2.0, 2.4, 2.8, 3.05, 3.3)
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8)

    @property
    def vgs(self):
        count = int(round((self.vgs_stop - self.vgs_start) / self.vgs_step)) + 1
        return np.round(self.vgs_start + self.vgs_step * np.arange(count), 9)


GRID = Grid()


def number(value):
    # Adding 0.0 turns -0.0 into 0.0
    return f"{value + 0.0:.9g}"


def instance(index):
    return f"xw{index}"


def sweep_vectors(device, grid):
    """The saved vectors of one sweep after the scale: every quantity of each swept width."""
    mos = DEVICES[device]
    return [mos.probe(instance(index), name)
            for index in range(len(grid.widths)) for name in QUANTITIES]


def sweep_deck(device, corner, length, grid):
    """One ngspice deck that sweeps VGS at every VDS and VSB of the grid for one L.

    Each swept width is a one-finger device of its own on the same nodes, so one solve serves
    them all. Every VGS sweep is appended to one binary raw file, because text output takes a
    third longer to write and read. ngspice starts a second OpenMP thread whatever
    OMP_NUM_THREADS says, and that thread spins. pre_set num_threads=1 takes effect before the
    circuit is read and halves the CPU time.
    """
    mos = DEVICES[device]
    model, sign = mos.model, mos.sign
    vectors = ["v(g)", "v(d)", "v(b)"] + sweep_vectors(device, grid)
    drains = " ".join(number(sign * value) for value in grid.vds)
    bulks = " ".join(number(-sign * value) for value in grid.vsb)
    vgs = grid.vgs
    sweep = " ".join(number(sign * value) for value in (vgs[0], vgs[-1], grid.vgs_step))
    devices = [f"{instance(index)} d g 0 b {model} w={number(width)}u l={number(length)}u ng=1"
               for index, width in enumerate(grid.widths)]
    lines = [
        f"gm/ID sweep of {model} L = {length} um at {corner['name']}",
        corner_libs(corner["process"], corner["res"], corner["cap"]),
        f".temp {number(corner['temp'])}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        *devices,
        ".control",
        "pre_set num_threads=1",
        "save " + " ".join(vectors),
        "set filetype=binary",
        f"foreach bulk {bulks}",
        "  alter vb dc = $bulk",
        f"  foreach drain {drains}",
        "    alter vd dc = $drain",
        f"    dc vg {sweep}",
        f"    write {DATA_FILE} " + " ".join(vectors),
        "    set appendwrite",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def vector_name(name):
    """A raw file's variable name as it was saved: ngspice wraps the scale and some probes."""
    wrapped = re.fullmatch(r"[iv]\((@.*|v-sweep)\)", name)
    return wrapped.group(1) if wrapped else name


def read_plots(path):
    """(names, points x variables) of every plot in a binary ngspice raw file, in file order."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TableError(f"{path}: no sweep output ({error.strerror})") from None

    plots = []
    position = 0
    while position < len(data):
        where = f"{path}: plot {len(plots) + 1}"
        marker = data.find(BINARY, position)
        if marker < 0:
            raise TableError(f"{where}: no binary data after byte {position}")
        fields, names, listing = {}, [], False
        for line in data[position:marker].decode("ascii", errors="replace").splitlines():
            if listing:
                parts = line.split()
                if len(parts) < 3 or parts[0] != str(len(names)):
                    raise TableError(f"{where}: unparsed variable line {line.strip()[:60]}")
                names.append(vector_name(parts[1]))
                continue
            key, colon, value = line.partition(":")
            if not colon:
                raise TableError(f"{where}: unparsed header line {line.strip()[:60]}")
            listing = key == "Variables"
            fields[key] = value.strip()
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise TableError(f"{where}: no variable or point count in the header") from None
        if fields.get("Flags") != "real" or count != len(names) or points < 1:
            raise TableError(f"{where}: header gives flags {fields.get('Flags')}, {count} "
                             f"variables of which {len(names)} are listed, {points} points")
        start = marker + len(BINARY)
        end = start + 8 * count * points
        if end > len(data):
            raise TableError(f"{where}: the file ends {end - len(data)} bytes short")
        plots.append((names, np.frombuffer(data, "<f8", count * points, start)
                      .reshape(points, count)))
        position = end
    return plots


def read_sweep(path, device, grid):
    """Arrays indexed (width, vgs, vds, vsb) from one sweep file, per um of W where they scale."""
    sign = DEVICES[device].sign
    header = list(SCALE_COLUMNS) + sweep_vectors(device, grid)
    vgs, vds, vsb = grid.vgs, np.array(grid.vds), np.array(grid.vsb)

    # One plot of the VGS sweep for each VSB (outer) and VDS (inner)
    plots = read_plots(path)
    if len(plots) != len(vsb) * len(vds):
        raise TableError(f"{path}: {len(plots)} plots, expected {len(vsb) * len(vds)}")
    for index, (names, values) in enumerate(plots, 1):
        if len(names) != len(header):
            raise TableError(f"{path}: plot {index} saves {len(names)} vectors, "
                             f"expected {len(header)}")
        for name, wanted in zip(names, header):
            if name != wanted:
                raise TableError(f"{path}: plot {index} saves {name} where {wanted} belongs")
        if values.shape[0] != len(vgs):
            raise TableError(f"{path}: plot {index} has {values.shape[0]} points, "
                             f"expected {len(vgs)}")
    data = np.stack([values for _, values in plots]).reshape(len(vsb), len(vds), len(vgs),
                                                             len(header))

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
    widths = np.array(grid.widths, float)
    for offset, name in enumerate(QUANTITIES):
        columns = [len(SCALE_COLUMNS) + index * len(QUANTITIES) + offset
                   for index in range(len(widths))]
        values = data[..., columns].transpose(3, 2, 1, 0)
        if name in PER_WIDTH:
            values = values / widths[:, None, None, None]
        result[name] = np.ascontiguousarray(values)
    return result


def table_path(build_dir, device, corner_name):
    return Path(build_dir) / "gmid" / f"{device}_{corner_name}.npz"


def save_table(path, axes, values, info):
    """Write one table: the axes, a 5-D array per quantity and a few strings about the sweep."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.npz")
    arrays = {name: np.asarray(axes[name], float) for name in AXES if name in axes}
    arrays.update({name: np.asarray(array, float) for name, array in values.items()})
    arrays.update({f"info_{key}": np.array(str(value)) for key, value in info.items()})
    np.savez(partial, **arrays)
    partial.replace(path)
    return path


def sweep(device, corner, length, grid, runs):
    """Run one sweep deck and read its output, which goes once read unless it fails to parse."""
    folder = runs / f"{device}_{corner['name']}_l{number(length)}"
    output = folder / DATA_FILE
    output.unlink(missing_ok=True)
    try:
        run(sweep_deck(device, corner, length, grid), folder)
    except SpiceError as error:
        raise TableError(str(error)) from None
    values = read_sweep(output, device, grid)
    output.unlink()
    return values


def build(corners, build_dir, jobs=None, grid=GRID):
    """Sweep both devices at every corner and write build_dir/gmid/<device>_<corner>.npz."""
    build_dir = Path(build_dir)
    runs = build_dir / "gmid" / "runs"
    axes = {
        "width": np.array(grid.widths, float),
        "length": np.array(grid.lengths, float),
        "vgs": grid.vgs,
        "vds": np.array(grid.vds, float),
        "vsb": np.array(grid.vsb, float),
    }
    tables = [(device, corner) for device in DEVICES for corner in corners]

    # Sweeps are read in the worker threads while other decks run, and each table is written
    # as soon as its lengths are in.
    paths = []
    pool = ThreadPoolExecutor(max_workers=jobs or max(1, os.cpu_count() or 1))
    try:
        pending = [[pool.submit(sweep, device, corner, length, grid, runs)
                    for length in grid.lengths] for device, corner in tables]
        for (device, corner), futures in zip(tables, pending):
            sweeps = [future.result() for future in futures]
            values = {quantity: np.stack([values[quantity] for values in sweeps], axis=1)
                      for quantity in QUANTITIES}
            info = {
                "model": DEVICES[device].model,
                "corner": corner["name"],
                "process": corner["process"],
                "temp": number(corner["temp"]),
            }
            path = table_path(build_dir, device, corner["name"])
            paths.append(save_table(path, axes, values, info))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return paths


def coordinate(name, value):
    """Where interpolation is linear: in 1/W, which follows the narrow-width effect, and log(L)."""
    if name == "width":
        return -1.0 / value
    if name == "length":
        return np.log(value)
    return value


class Table:
    """One device at one corner. Lengths and widths in um, voltages as magnitudes.

    For PMOS, vgs, vds and vsb mean VSG, VSD and VBS. Interpolation is multilinear in 1/W of the
    finger, log(L), VGS, VDS and VSB, where 1/W follows the narrow-width effect and log(L) the
    1/L scaling of current. A lookup takes the device's total width and its finger count, and
    width / fingers must lie within the swept finger widths. Between the swept widths a value
    per um stays within 1 % of a sweep at the finger itself (2 % for gm and gmb).

    gds goes as a logarithm along VDS and is held to 15 % between VDS points where the device
    carries 1 nA or more per um and VDS is at least vdss + 0.1 V. Outside that region gds bends
    too sharply between points. Within 0.1 V of vdss a lookup can be twice the true gds at
    L = 10 um and 16 % off at L = 1 um, and below 1 nA per um, where the PMOS gds comes from
    leakage, it can be twice the true value as well.
    """

    def __init__(self, path, axes, values, info):
        self.path = Path(path)
        self.axes = axes
        self.values = values
        self.info = info
        self._coordinates = {name: coordinate(name, axis) for name, axis in axes.items()}
        self._prepared = {}

    @classmethod
    def load(cls, build_dir, device, corner):
        """The table of a corner, by name, or for a corner of the limits, which the table must
        have been built for: a limits file can give a known name another process or temperature."""
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
        name = corner if isinstance(corner, str) else corner["name"]
        table = cls.read(table_path(build_dir, device, name))
        if not isinstance(corner, str):
            built = (table.info.get("process"), table.info.get("temp"))
            wanted = (corner["process"], number(corner["temp"]))
            if None in built:
                raise TableError(f"{table_path(build_dir, device, name)}: the table does not "
                                 f"record its process and temperature: run 'epitas gmid' again")
            if built != wanted:
                raise TableError(f"{table_path(build_dir, device, name)}: built for process "
                                 f"{built[0]} at {built[1]} C, but corner {name} is {wanted[0]} "
                                 f"at {wanted[1]} C: run 'epitas gmid' again")
        return table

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
            if isinstance(error, TableError):
                raise
            raise TableError(f"{path}: unreadable gm/ID table ({error})") from None

        # Axes strictly increasing, arrays on the axes, every value finite
        for name in AXES:
            axis = axes[name]
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: axis {name} is not an increasing list of two or more")
            if not np.all(np.isfinite(axis)):
                raise TableError(f"{path}: axis {name} holds a value that is not finite")
        for name in POSITIVE_AXES:
            if axes[name][0] <= 0:
                raise TableError(f"{path}: axis {name} must be positive")
        shape = tuple(len(axes[name]) for name in AXES)
        for name, array in values.items():
            if array.shape != shape:
                raise TableError(f"{path}: {name} has shape {array.shape}, axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {name} holds a value that is not finite")
        return cls(path, axes, values, info)

    @property
    def quantities(self):
        return tuple(self.values)

    @property
    def finger_range(self):
        return float(self.axes["width"][0]), float(self.axes["width"][-1])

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

    def outside(self, name, value):
        """Where values lie off the axis name, a rounding slack allowed; NaN counts as off."""
        axis = self.axes[name]
        value = np.asarray(value, float)
        low, high = axis[0], axis[-1]
        slack = 1e-9 * max(1.0, abs(high))
        return ~np.isfinite(value) | (value < low - slack) | (value > high + slack)

    def _locate(self, name, value):
        axis = self.axes[name]
        value = np.asarray(value, float)
        low, high = axis[0], axis[-1]
        outside = self.outside(name, value)
        if np.any(outside):
            bad = value[outside].flat[0] if value.ndim else float(value)
            label = "finger width" if name == "width" else name
            raise TableError(f"{self.path}: {label} = {bad:g} is outside the table "
                             f"({low:g} to {high:g})")
        value = np.clip(value, low, high)
        grid = self._coordinates[name]
        position = coordinate(name, value)
        index = np.clip(np.searchsorted(grid, position, side="right") - 1, 0, len(grid) - 2)
        fraction = (position - grid[index]) / (grid[index + 1] - grid[index])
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

    def _value(self, quantity, point):
        """Value per um of W (or as is for vth and vdss) at (finger width, L, VGS, VDS, VSB)."""
        array, form = self._quantity(quantity)
        value = self._interpolate(array, point)
        if form == "logarithmic":
            return np.exp(value)
        if form == "over_current":
            return value * self._value("ids", point)
        return value

    def finger_width(self, width, fingers):
        """width / fingers, once both are checked: a positive width and a whole finger count."""
        width = np.asarray(width, float)
        fingers = np.asarray(fingers, float)
        if not np.all(width > 0):
            raise TableError(f"{self.path}: width must be positive, got {width}")
        if not np.all((fingers >= 1) & (fingers == np.floor(fingers))):
            raise TableError(f"{self.path}: fingers must be a whole number of 1 or more, "
                             f"got {fingers}")
        return width / fingers

    def lookup(self, quantity, length, vgs, vds, vsb=0.0, width=1.0, fingers=1):
        """Value at a bias point for a device of width um split into equal fingers.

        Values that scale with W come for the whole device. Arguments may be numpy arrays that
        broadcast together. For a value per um at finger width F, pass width=F and divide by F.
        """
        self._quantity(quantity)
        finger = self.finger_width(width, fingers)
        value = self._value(quantity, (finger, length, vgs, vds, vsb))
        if quantity in PER_WIDTH:
            value = value * np.asarray(width, float)
        return float(value) if np.ndim(value) == 0 else value

    def vgs_for_current(self, ids, width, length, vds, vsb=0.0, fingers=1):
        """VGS (VSG for PMOS) that gives drain current ids (A) in a device of width um."""
        if not ids > 0 or not width > 0:
            raise TableError(f"{self.path}: current and width must be positive, "
                             f"got ids = {ids:g} A, width = {width:g} um")
        finger = self.finger_width(width, fingers)
        array, form = self._quantity("ids")
        logarithmic = form == "logarithmic"
        axis = self.axes["vgs"]

        # Along VGS the interpolant is linear between grid points, so the inverse is exact
        column = self._interpolate(array, (finger, length, axis, vds, vsb))
        if not np.all(np.diff(column) > 0):
            raise TableError(f"{self.path}: ids is not increasing with vgs at L = {length:g} um, "
                             f"vds = {vds:g} V, vsb = {vsb:g} V")
        target = np.log(ids / width) if logarithmic else ids / width
        if target < column[0] or target > column[-1]:
            low, high = (np.exp(column[[0, -1]]) if logarithmic else column[[0, -1]]) * width
            raise TableError(f"{self.path}: ids = {ids:g} A is outside the table ({low:g} to "
                             f"{high:g} A at W = {width:g} um in {fingers:g} fingers, "
                             f"L = {length:g} um, vds = {vds:g} V, vsb = {vsb:g} V)")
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
