"""Design specification and locked limits."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from .kit import DEVICES, KIT

CELLS = (
    "cfd_attenuator", "cfd_filter", "cfd_follower", "cfd_diffamp", "cfd_comparator",
    "cfd_arming", "cfd_zcd", "cfd_pulse_shaper", "cfd_bias", "cfd",
)

SECTIONS = ("kit", "limits", "devices", "channel", "budgets", "cells")
CHANNEL = ("fraction", "tau_ns", "vref_range_v", "rise_ns", "amplitude_v")
BUDGETS = ("zcd_gain",)

MOS_LENGTHS = ("length_um", "bias_length_um", "source_length_um", "logic_length_um",
               "start_length_um", "hold_length_um", "bleed_length_um",
               "chain_length_um")   # held to devices.min_length_um
FRACTION = (0.65, 0.9)
VREF_V = (0.4, 0.6)
MIN_LENGTH_UM = 0.5


class SpecError(ValueError):
    pass


def load_limits(path="signoff/cfd.limits.toml"):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def corners(limits, where="limits"):
    """Corners of the locked limits with the passives' defaults filled in.

    Only what Epitas reads is checked here; the structure of the file is signoff's to judge.
    """
    rows = limits.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{where}: corner: no [[corner]] tables")
    result = []
    for index, corner in enumerate(rows):
        label = f"corner[{index}]"
        corner = _mapping(where, label, corner)
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                _fail(where, f"{label}.{key}", "missing")
        result.append({
            "name": _text(where, f"{label}.name", corner["name"]),
            "process": _text(where, f"{label}.process", corner["process"]),
            "vdd": float(_number(where, f"{label}.vdd", corner["vdd"], positive=True)),
            "temp": float(_number(where, f"{label}.temp", corner["temp"])),
            "res": _text(where, f"{label}.res", corner.get("res", "typ")),
            "cap": _text(where, f"{label}.cap", corner.get("cap", "typ")),
            "params": dict(_mapping(where, f"{label}.params", corner.get("params", {}))),
        })
    return result


@dataclass
class Spec:
    path: Path
    kit: str
    limits_path: Path
    limits: dict
    corners: list
    devices: dict
    channel: dict
    budgets: dict
    cells: dict

    def cell(self, name):
        if name not in CELLS:
            raise SpecError(f"{self.path}: cells.{name}: unknown cell (known: {', '.join(CELLS)})")
        if name not in self.cells:
            raise SpecError(f"{self.path}: cells.{name}: missing")
        return dict(self.cells[name])


def load(path="spec/cfd.yaml"):
    path = Path(path)
    data = _read_yaml(path)
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping of {', '.join(SECTIONS)}, got {_shown(data)}")
    _keys(path, "", data, SECTIONS)

    kit = _text(path, "kit", data["kit"])
    if kit != KIT:
        _fail(path, "kit", f"expected {KIT}, got {kit}")
    devices = _devices(path, data["devices"])
    channel = _channel(path, data["channel"])
    budgets = _budgets(path, data["budgets"])
    cells = _cells(path, data["cells"], devices["min_length_um"])

    # A relative limits path is taken from the working folder, like every other path of the command.
    limits_path = Path(_text(path, "limits", data["limits"]))
    try:
        limits = load_limits(limits_path)
    except SpecError as error:
        raise SpecError(f"{path}: limits: {error}") from None
    try:
        corner_list = corners(limits, limits_path)
    except SpecError as error:
        raise SpecError(f"{path}: limits: {error}") from None
    _check_vref(path, limits_path, corner_list, channel)

    return Spec(
        path=path,
        kit=kit,
        limits_path=limits_path,
        limits=limits,
        corners=corner_list,
        devices=devices,
        channel=channel,
        budgets=budgets,
        cells=cells,
    )


# YAML reading

class _Loader(yaml.SafeLoader):
    """Safe loader that refuses a key given twice in one mapping."""

    def construct_mapping(self, node, deep=False):
        if isinstance(node, yaml.MappingNode):
            seen = set()
            for key_node, _ in node.value:
                if key_node.tag == "tag:yaml.org,2002:merge":
                    continue
                key = self.construct_object(key_node, deep=deep)
                try:
                    repeated = key in seen
                    seen.add(key)
                except TypeError:
                    continue
                if repeated:
                    raise yaml.constructor.ConstructorError(
                        None, None, f"key {key} given twice", key_node.start_mark)
        return super().construct_mapping(node, deep=deep)


def _read_yaml(path):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification file") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None

    try:
        return yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        problem = getattr(error, "problem", None) or str(error)
        where = f" at line {mark.line + 1} column {mark.column + 1}" if mark else ""
        raise SpecError(f"{path}: does not parse as YAML: {problem}{where}") from None


# Sections

def _devices(path, value):
    table = _mapping(path, "devices", value)
    _keys(path, "devices", table, (*DEVICES, "min_length_um"))
    for key, name in DEVICES.items():
        given = _text(path, f"devices.{key}", table[key])
        if given != name:
            _fail(path, f"devices.{key}", f"expected {name}, got {given}")
    _number(path, "devices.min_length_um", table["min_length_um"], low=MIN_LENGTH_UM)
    return table


def _channel(path, value):
    table = _mapping(path, "channel", value)
    _keys(path, "channel", table, CHANNEL)
    _number(path, "channel.fraction", table["fraction"], low=FRACTION[0], high=FRACTION[1])
    _number(path, "channel.tau_ns", table["tau_ns"], positive=True)

    _range(path, "channel.vref_range_v", table["vref_range_v"], low=VREF_V[0], high=VREF_V[1])
    _range(path, "channel.rise_ns", table["rise_ns"], positive=True)
    _range(path, "channel.amplitude_v", table["amplitude_v"], positive=True)
    return table


def _budgets(path, value):
    table = _mapping(path, "budgets", value)
    _keys(path, "budgets", table, BUDGETS)
    for key, item in table.items():
        _number(path, f"budgets.{key}", item, positive=True)
    return table


def _cells(path, value, least_length):
    table = _mapping(path, "cells", value)
    for name, settings in table.items():
        if name not in CELLS:
            _fail(path, f"cells.{name}", f"unknown cell (known: {', '.join(CELLS)})")
        entries = _mapping(path, f"cells.{name}", settings)
        for key, item in entries.items():
            where = f"cells.{name}.{key}"
            if isinstance(item, list):
                if not item:
                    _fail(path, where, "expected a number or a list of numbers, got an empty list")
                values = [_number(path, f"{where}[{index}]", element)
                          for index, element in enumerate(item)]
            else:
                values = [_number(path, where, item)]
            if key in MOS_LENGTHS and min(values) < least_length:
                _fail(path, where, f"{min(values):g} is below devices.min_length_um {least_length:g}")
    return table


def _check_vref(path, limits_path, corner_list, channel):
    """Each corner sets the baseline vref of its benches and sizing, and the range must cover it."""
    low, high = channel["vref_range_v"]
    for corner in corner_list:
        if "vref" not in corner["params"]:
            _fail(path, f"limits: {limits_path}: corner {corner['name']}: params.vref", "missing")
        vref = _number(path, f"limits: {limits_path}: corner {corner['name']}: params.vref",
                       corner["params"]["vref"])
        if not low <= vref <= high:
            _fail(path, "channel.vref_range_v",
                  f"[{low}, {high}] leaves out vref {vref} of corner {corner['name']} in {limits_path}")


# Values

def _fail(path, key, message):
    raise SpecError(f"{path}: {key}: {message}")


def _shown(value):
    if value is None:
        return "nothing"
    if isinstance(value, bool):
        return f"true/false value {value}"
    if isinstance(value, str):
        return f"text {value!r}"
    if isinstance(value, list):
        return f"a list {value}"
    if isinstance(value, dict):
        return "a mapping"
    return f"{type(value).__name__} {value!r}"


def _mapping(path, key, value):
    if not isinstance(value, dict):
        _fail(path, key, f"expected a mapping, got {_shown(value)}")
    for name in value:
        if not isinstance(name, str):
            _fail(path, key, f"key {name!r} is not a name")
    return value


def _keys(path, section, table, known):
    prefix = f"{section}." if section else ""
    for key in table:
        if key not in known:
            _fail(path, f"{prefix}{key}", f"unknown key (known: {', '.join(known)})")
    for key in known:
        if key not in table:
            _fail(path, f"{prefix}{key}", "missing")


def _text(path, key, value):
    if not isinstance(value, str) or not value:
        _fail(path, key, f"expected text, got {_shown(value)}")
    return value


def _number(path, key, value, low=None, high=None, positive=False):
    is_number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not is_number or not math.isfinite(value):
        _fail(path, key, f"expected a number, got {_shown(value)}")
    if positive and value <= 0:
        _fail(path, key, f"{value} must be above 0")
    if low is not None and value < low:
        _fail(path, key, f"{value} is below {low}")
    if high is not None and value > high:
        _fail(path, key, f"{value} is above {high}")
    return value


def _range(path, key, value, low=None, high=None, positive=False):
    if not isinstance(value, list) or len(value) != 2:
        _fail(path, key, f"expected [low, high], got {_shown(value)}")
    first = _number(path, f"{key}[0]", value[0], low=low, high=high, positive=positive)
    second = _number(path, f"{key}[1]", value[1], low=low, high=high, positive=positive)
    if first > second:
        _fail(path, key, f"low end {first} is above high end {second}")
    return first, second
