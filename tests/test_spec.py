import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from epitas.spec import CELLS, MOS_LENGTHS, SpecError, corners, load

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "spec" / "cfd.yaml"
LIMITS = ROOT / "signoff" / "cfd.limits.toml"

def shipped():
    data = yaml.safe_load(SHIPPED.read_text())
    data["limits"] = str(LIMITS)
    return data


def write(folder, data, name="cfd.yaml"):
    path = folder / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(path, *fragments):
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    for fragment in fragments:
        assert fragment in message, message
    return message


# Shipped specification

def test_shipped_spec_loads(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = load()
    assert spec.kit == "ihp-sg13g2"
    assert spec.limits["kit"] == "ihp-sg13g2"
    assert [corner["name"] for corner in spec.corners] == ["tt", "ss_hot", "ff_cold"]
    assert spec.channel["fraction"] == 0.75
    assert spec.devices["min_length_um"] >= 0.5
    assert spec.budgets == {"zcd_gain": 5}
    assert spec.cell("cfd_comparator")["slopes_mv_ns"] == [6.75, 67.5]
    assert spec.corners[1] == {"name": "ss_hot", "process": "ss", "vdd": 3.0, "temp": 120.0,
                               "res": "wcs", "cap": "wcs", "params": {"vref": 0.6}}


def test_load_writes_nothing(tmp_path, monkeypatch):
    path = write(tmp_path, shipped())
    monkeypatch.chdir(tmp_path)
    before = sorted(tmp_path.rglob("*"))
    load(path)
    assert sorted(tmp_path.rglob("*")) == before


@pytest.mark.parametrize("name", CELLS)
def test_every_known_cell_is_taken(tmp_path, name):
    data = shipped()
    data["cells"][name] = {"length_um": 0.5, "widths_um": [2, 4.5]}
    spec = load(write(tmp_path, data))
    assert spec.cell(name)["widths_um"] == [2, 4.5]


# Unreadable files

def test_missing_file(tmp_path):
    refused(tmp_path / "absent.yaml", "no such specification file")


@pytest.mark.parametrize("text, fragment", [
    ("kit: ihp-sg13g2\nchannel: {fraction: [0.75\n", "does not parse"),
    ("kit: ihp-sg13g2\n  limits: : :\n", "does not parse"),
    ("channel:\n  fraction: 0.75\n  fraction: 0.8\n", "key fraction given twice at line 3"),
    ("- kit\n- limits\n", "expected a mapping"),
    ("", "expected a mapping"),
])
def test_garbled_yaml(tmp_path, text, fragment):
    path = tmp_path / "cfd.yaml"
    path.write_text(text)
    refused(path, fragment)


def test_binary_file(tmp_path):
    path = tmp_path / "cfd.yaml"
    path.write_bytes(b"kit: \xff\xfe\n")
    refused(path, "not UTF-8")


# Keys

@pytest.mark.parametrize("section, key", [
    (None, "kit"), (None, "limits"), (None, "devices"), (None, "channel"), (None, "budgets"), (None, "cells"),
    ("devices", "nmos"), ("devices", "pmos"), ("devices", "resistor"), ("devices", "capacitor"),
    ("devices", "min_length_um"),
    ("channel", "fraction"), ("channel", "tau_ns"), ("channel", "vref_range_v"),
    ("channel", "rise_ns"), ("channel", "amplitude_v"),
    ("budgets", "zcd_gain"),
])
def test_missing_key(tmp_path, section, key):
    data = shipped()
    del (data[section] if section else data)[key]
    name = f"{section}.{key}" if section else key
    refused(write(tmp_path, data), f": {name}: missing")


# Keys read by nothing are refused, among them those of earlier specifications
@pytest.mark.parametrize("section, key", [
    (None, "colour"), ("channel", "fracton"), ("devices", "bjt"), ("budgets", "spare_ua"),
    ("channel", "vref_v"), ("channel", "arming_threshold_mv"), ("budgets", "supply_current_ua"),
    ("budgets", "comparator_ua"),
])
def test_unknown_key(tmp_path, section, key):
    data = shipped()
    (data[section] if section else data)[key] = 1
    name = f"{section}.{key}" if section else key
    refused(write(tmp_path, data), f": {name}: unknown key")


def test_unknown_cell(tmp_path):
    data = shipped()
    data["cells"]["cfd_delay_line"] = {"length_um": 0.5}
    refused(write(tmp_path, data), ": cells.cfd_delay_line: unknown cell")


def test_cell_lookup(tmp_path):
    path = write(tmp_path, shipped())
    spec = load(path)
    with pytest.raises(SpecError, match=rf"^{re.escape(str(path))}: cells.cfd_delay_line: unknown cell"):
        spec.cell("cfd_delay_line")
    with pytest.raises(SpecError, match=rf"^{re.escape(str(path))}: cells.cfd_arming: missing"):
        spec.cell("cfd_arming")


# Types

@pytest.mark.parametrize("keys, value", [
    (("kit",), 5),
    (("limits",), None),
    (("channel",), [0.75]),
    (("channel", "fraction"), "0.75"),
    (("channel", "fraction"), True),
    (("channel", "fraction"), float("nan")),
    (("channel", "tau_ns"), "1e-9"),
    (("channel", "rise_ns"), 25),
    (("channel", "rise_ns"), [25]),
    (("channel", "amplitude_v"), [0.1, "1 V"]),
    (("devices", "nmos"), 1),
    (("devices", "min_length_um"), "0.5u"),
    (("budgets", "zcd_gain"), None),
    (("cells",), None),
    (("cells", "cfd_comparator"), 150),
    (("cells", "cfd_comparator", "preamp_tail_ua"), "150u"),
    (("cells", "cfd_comparator", "slopes_mv_ns"), [6.75, "fast"]),
    (("cells", "cfd_comparator", "slopes_mv_ns"), []),
    (("cells", "cfd_comparator", "slopes_mv_ns"), {"low": 6.75}),
])
def test_wrong_type(tmp_path, keys, value):
    data = shipped()
    table = data
    for key in keys[:-1]:
        table = table[key]
    table[keys[-1]] = value
    refused(write(tmp_path, data), f": {'.'.join(keys)}", "expected")


# Ranges

@pytest.mark.parametrize("fraction, good", [(0.649, False), (0.65, True), (0.9, True), (0.901, False)])
def test_fraction_limits(tmp_path, fraction, good):
    data = shipped()
    data["channel"]["fraction"] = fraction
    path = write(tmp_path, data)
    if good:
        assert load(path).channel["fraction"] == fraction
    else:
        refused(path, ": channel.fraction: ")


@pytest.mark.parametrize("length, good", [(0.49, False), (0.5, True)])
def test_min_length_limit(tmp_path, length, good):
    data = shipped()
    data["devices"]["min_length_um"] = length
    path = write(tmp_path, data)
    if good:
        assert load(path).devices["min_length_um"] == length
    else:
        refused(path, ": devices.min_length_um: 0.49 is below 0.5")


def long_devices(data):
    """Every transistor length of the shipped cells at 1 um."""
    for settings in data["cells"].values():
        for key in MOS_LENGTHS:
            if key in settings:
                settings[key] = max(1.0, settings[key])
    return data


@pytest.mark.parametrize("cell, key", [
    ("cfd_comparator", "length_um"), ("cfd_comparator", "bias_length_um"),
    ("cfd_bias", "logic_length_um"), ("cfd_bias", "start_length_um"),
    ("cfd_bias", "hold_length_um"), ("cfd_pulse_shaper", "chain_length_um"),
    ("cfd_pulse_shaper", "logic_length_um"), ("cfd_comparator", "bleed_length_um"),
])
@pytest.mark.parametrize("least, good", [(0.5, True), (0.51, False)])
def test_cell_lengths_keep_to_the_least_length(tmp_path, cell, key, least, good):
    data = long_devices(shipped())
    data["devices"]["min_length_um"] = least
    data["cells"][cell][key] = 0.5
    path = write(tmp_path, data)
    if good:
        assert load(path).cell(cell)[key] == 0.5
    else:
        refused(path, f": cells.{cell}.{key}: 0.5 is below devices.min_length_um 0.51")


def test_resistor_lengths_are_not_transistor_lengths(tmp_path):
    data = long_devices(shipped())
    data["devices"]["min_length_um"] = 1.0
    assert load(write(tmp_path, data)).cell("cfd_attenuator")["least_length_um"] == 0.5


@pytest.mark.parametrize("section, key, value, fragment", [
    ("channel", "tau_ns", 0, "channel.tau_ns: 0 must be above 0"),
    ("channel", "tau_ns", -1.0, "channel.tau_ns: -1.0 must be above 0"),
    ("channel", "vref_range_v", [0.39, 0.6], "channel.vref_range_v[0]: 0.39 is below 0.4"),
    ("channel", "vref_range_v", [0.4, 0.601], "channel.vref_range_v[1]: 0.601 is above 0.6"),
    ("channel", "vref_range_v", [0.6, 0.4], "channel.vref_range_v: low end 0.6 is above high end 0.4"),
    ("channel", "rise_ns", [35, 25], "channel.rise_ns: low end 35 is above high end 25"),
    ("channel", "amplitude_v", [0, 1.0], "channel.amplitude_v[0]: 0 must be above 0"),
    ("budgets", "zcd_gain", -5, "budgets.zcd_gain: -5 must be above 0"),
])
def test_out_of_range(tmp_path, section, key, value, fragment):
    data = shipped()
    data[section][key] = value
    refused(write(tmp_path, data), fragment)


@pytest.mark.parametrize("section, key, value", [
    ("channel", "tau_ns", 0.001),
    ("channel", "rise_ns", [30, 30]),
    ("channel", "vref_range_v", [0.4, 0.6]),
    ("budgets", "zcd_gain", 0.5),
])
def test_in_range(tmp_path, section, key, value):
    data = shipped()
    data[section][key] = value
    assert getattr(load(write(tmp_path, data)), section)[key] == value


def test_each_corner_takes_the_locked_vref(tmp_path):
    spec = load(write(tmp_path, shipped()))
    assert [corner["params"]["vref"] for corner in spec.corners] == [0.5, 0.6, 0.4]


def test_corner_without_vref_is_refused(tmp_path):
    limits = LIMITS.read_text().replace("params = {vref = 0.6}", "")
    assert limits != LIMITS.read_text()
    (tmp_path / "limits.toml").write_text(limits)
    data = shipped()
    data["limits"] = str(tmp_path / "limits.toml")
    refused(write(tmp_path, data), "corner ss_hot: params.vref: missing")


@pytest.mark.parametrize("vref_range, corner", [([0.45, 0.6], "ff_cold"), ([0.4, 0.55], "ss_hot")])
def test_vref_range_covers_corners(tmp_path, vref_range, corner):
    data = shipped()
    data["channel"]["vref_range_v"] = vref_range
    refused(write(tmp_path, data), ": channel.vref_range_v: ", f"corner {corner}")


# Kit and devices

def test_wrong_kit(tmp_path):
    data = shipped()
    data["kit"] = "nokit"
    refused(write(tmp_path, data), ": kit: expected ihp-sg13g2, got nokit")


def test_low_voltage_device_refused(tmp_path):
    data = shipped()
    data["devices"]["nmos"] = "sg13_lv_nmos"
    refused(write(tmp_path, data), ": devices.nmos: expected sg13_hv_nmos, got sg13_lv_nmos")


# Limits file

def test_missing_limits_file(tmp_path):
    data = shipped()
    data["limits"] = str(tmp_path / "absent.limits.toml")
    refused(write(tmp_path, data), ": limits: ", "absent.limits.toml: no such limits file")


def test_garbled_limits_file(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = "tt"\n')
    data = shipped()
    data["limits"] = str(limits)
    refused(write(tmp_path, data), ": limits: ", "garbled.limits.toml")


def test_limits_without_corners(tmp_path):
    limits = tmp_path / "bare.limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n')
    data = shipped()
    data["limits"] = str(limits)
    refused(write(tmp_path, data), "bare.limits.toml: corner: no [[corner]] tables")


def test_limits_corner_without_vdd(tmp_path):
    limits = tmp_path / "corner.limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    data = shipped()
    data["limits"] = str(limits)
    refused(write(tmp_path, data), "corner.limits.toml: corner[0].vdd: missing")


def test_limits_corner_with_text_vdd(tmp_path):
    limits = tmp_path / "corner.limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "3.3"\ntemp = 27\n')
    data = shipped()
    data["limits"] = str(limits)
    refused(write(tmp_path, data), "corner.limits.toml: corner[0].vdd: expected a number")


def test_corner_defaults_for_passives():
    read = corners({"corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}]})
    assert read == [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0, "res": "typ",
                     "cap": "typ", "params": {}}]


# Command line

def test_command_reports_bad_spec(tmp_path):
    data = shipped()
    data["channel"]["fraction"] = 0.95
    path = write(tmp_path, data)
    result = subprocess.run(
        [sys.executable, "-m", "epitas.cli", "--spec", str(path), "--build", str(tmp_path / "build"), "size"],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)},
    )
    assert result.returncode == 2, result.stderr
    assert f"epitas: {path}: channel.fraction: 0.95 is above 0.9" in result.stderr
    assert "Traceback" not in result.stderr
