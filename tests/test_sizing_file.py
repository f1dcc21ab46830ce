"""The sizing file records its specification, and the steps that read it stop on another."""

import json
import shutil
from pathlib import Path

import pytest

from epitas import cli, sizing_file
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "spec" / "cfd.yaml"
CELLS = {"cfd_attenuator": {"ports": ["in", "att", "vref", "vss"]}}


@pytest.fixture
def spec(tmp_path):
    path = tmp_path / "cfd.yaml"
    text = SHIPPED.read_text().replace("limits: signoff/", f"limits: {ROOT}/signoff/")
    assert text != SHIPPED.read_text()
    path.write_text(text)
    return path


def test_written_sizing_loads_with_its_spec(tmp_path, spec):
    sizing_file.write(tmp_path / "build", CELLS, spec)
    assert sizing_file.load(tmp_path / "build", spec) == CELLS
    record = json.loads(sizing_file.path(tmp_path / "build").read_text())["spec"]
    assert record["path"] == str(spec.resolve()) and len(record["sha256"]) == 64


def test_changed_content_stops(tmp_path, spec):
    sizing_file.write(tmp_path / "build", CELLS, spec)
    spec.write_text(spec.read_text().replace("fraction: 0.75", "fraction: 0.7"))
    with pytest.raises(SpecError, match="was sized from an older"):
        sizing_file.load(tmp_path / "build", spec)


def test_one_byte_changed_stops(tmp_path, spec):
    sizing_file.write(tmp_path / "build", CELLS, spec)
    spec.write_text(spec.read_text() + " ")
    with pytest.raises(SpecError, match="was sized from an older"):
        sizing_file.load(tmp_path / "build", spec)


def test_other_file_stops_in_both_orders(tmp_path, spec):
    other = tmp_path / "other.yaml"
    shutil.copy(spec, other)
    for first, second in ((spec, other), (other, spec)):
        sizing_file.write(tmp_path / "build", CELLS, first)
        with pytest.raises(SpecError, match=f"was sized from {first.resolve()}, not {second.resolve()}"):
            sizing_file.load(tmp_path / "build", second)


def test_sizing_without_a_record_stops(tmp_path, spec):
    target = sizing_file.path(tmp_path)
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps({"cells": CELLS}))
    with pytest.raises(SpecError, match="does not record its specification"):
        sizing_file.load(tmp_path, spec)
    target.write_text(json.dumps({"spec": {"path": str(spec)}, "cells": CELLS}))
    with pytest.raises(SpecError, match="does not record its specification"):
        sizing_file.load(tmp_path, spec)


@pytest.mark.parametrize("text, fragment", [
    (None, "no sizing yet"), ("{cells", "unreadable sizing"), ("[1, 2]", "no cells"),
    ('{"cells": 3}', "no cells"),
])
def test_missing_or_garbled_sizing_stops(tmp_path, spec, text, fragment):
    if text is not None:
        sizing_file.path(tmp_path).parent.mkdir(parents=True)
        sizing_file.path(tmp_path).write_text(text)
    with pytest.raises(SpecError, match=fragment):
        sizing_file.load(tmp_path, spec)


def test_missing_spec_stops(tmp_path, spec):
    sizing_file.write(tmp_path, CELLS, spec)
    with pytest.raises(SpecError, match="no such specification file"):
        sizing_file.load(tmp_path, tmp_path / "absent.yaml")


# The steps that read the sizing

def sized_build(tmp_path, spec):
    """A build folder holding the real sizing, recorded as sized from spec."""
    cells = json.loads(sizing_file.path(ROOT / "build").read_text())["cells"]
    sizing_file.write(tmp_path / "build", cells, spec)
    return tmp_path / "build"


def test_netlist_goes_to_the_build_folder(tmp_path, spec, capsys, monkeypatch):
    build = sized_build(tmp_path, spec)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["--spec", str(spec), "--build", str(build), "netlist"]) == 0
    assert (build / "cells" / "cfd_attenuator.spice").exists()
    assert not (tmp_path / "cells").exists()


def test_spec_is_taken_after_the_command(tmp_path, spec):
    build = sized_build(tmp_path, spec)
    assert cli.main(["netlist", "--spec", str(spec), "--build", str(build)]) == 0
    assert (build / "cells" / "cfd_zcd.spice").exists()


def test_spec_before_the_command_stands(tmp_path, spec):
    args = cli.build_parser().parse_args(["--spec", "a.yaml", "--build", "out", "size"])
    assert (args.spec, args.build) == ("a.yaml", "out")
    args = cli.build_parser().parse_args(["size", "--spec", "b.yaml"])
    assert (args.spec, args.build) == ("b.yaml", "build")
    args = cli.build_parser().parse_args(["--spec", "a.yaml", "size", "--spec", "b.yaml"])
    assert args.spec == "b.yaml"


@pytest.mark.parametrize("command", ["netlist", "layout", "balance"])
def test_steps_stop_on_a_changed_spec(tmp_path, spec, capsys, command):
    build = sized_build(tmp_path, spec)
    spec.write_text(spec.read_text().replace("fraction: 0.75", "fraction: 0.7"))
    assert cli.main(["--spec", str(spec), "--build", str(build), command]) == 2
    assert "was sized from an older" in capsys.readouterr().err
    assert not (build / "cells").exists() and not (build / "layout").exists()


def test_characterise_stops_on_another_spec(tmp_path, spec, capsys):
    build = sized_build(tmp_path, spec)
    assert cli.main(["--build", str(build), "characterise", "--spec", str(SHIPPED)]) == 2
    assert f"not {SHIPPED}" in capsys.readouterr().err


def test_network_prediction_stops_on_a_changed_spec(tmp_path, spec):
    from epitas import network
    from epitas.spec import load
    build = sized_build(tmp_path, spec)
    shutil.copytree(ROOT / "build" / "gmid", build / "gmid")
    assert network.prediction(load(spec), "tt", build) == pytest.approx(4.0, rel=0.01)
    spec.write_text(spec.read_text() + "\n")
    with pytest.raises(SpecError, match="was sized from an older"):
        network.prediction(load(spec), "tt", build)


@pytest.mark.parametrize("text, fragment", [("channel: {fraction: [0.75\n", "does not parse"),
                                            (None, "no such specification file")])
def test_netlist_refuses_a_garbled_or_missing_spec(tmp_path, spec, capsys, text, fragment):
    build = sized_build(tmp_path, spec)
    if text is None:
        spec.unlink()
    else:
        spec.write_text(text)
    assert cli.main(["--spec", str(spec), "--build", str(build), "netlist"]) == 2
    assert fragment in capsys.readouterr().err
    assert not (build / "cells").exists()


# Help

def option_entries(text):
    """Each option of an argparse help text with the lines that continue it."""
    entries, inside = [], False
    for line in text.splitlines():
        if line.startswith("  -"):
            entries.append(" ".join(line.split()))
            inside = True
        elif inside and line.startswith("    "):
            entries[-1] += " " + " ".join(line.split())
        else:
            inside = False
    return [entry for entry in entries if not entry.startswith("-h")]


@pytest.mark.parametrize("command", [[], ["gmid"], ["size"], ["netlist"], ["layout"],
                                     ["characterise"], ["crossing"], ["network"], ["balance"]])
def test_help_gives_every_default(capsys, command):
    with pytest.raises(SystemExit):
        cli.main([*command, "--help"])
    text = capsys.readouterr().out
    if not command:
        assert cli.DESCRIPTION in " ".join(text.split())
    entries = [entry for entry in option_entries(text) if not entry.startswith("--version")]
    assert any(entry.startswith("--spec") for entry in entries)
    for entry in entries:
        assert "(default: " in entry, entry


def test_help_without_defaults_is_caught():
    text = "options:\n  -h, --help  show\n  --out OUT   netlist folder\n  --jobs JOBS  runs\n" \
           "              (default: one a core)\n"
    assert option_entries(text) == ["--out OUT netlist folder", "--jobs JOBS runs (default: one a core)"]
