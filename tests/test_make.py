"""make on a copy of the project: the sizing follows SPEC, and a Magic error stops make gds."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COPIED = ("Makefile", "pyproject.toml", "spec", "signoff", "epitas", "templates", "layout")
OLD = 946684800             # 2000-01-01, older than any build file


@pytest.fixture
def project(tmp_path):
    """The sources, the virtual environment and the built gm/ID tables, which make must not
    build again."""
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, copy_function=shutil.copy2,
                            ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, tmp_path / name)
    (tmp_path / ".venv").symlink_to(ROOT / ".venv")
    os.utime(tmp_path / "pyproject.toml", (OLD, OLD))
    shutil.copytree(ROOT / "build" / "gmid", tmp_path / "build" / "gmid",
                    copy_function=shutil.copy2)
    # A checkout can leave the sources newer than the environment and the tables.
    (tmp_path / "build" / "gmid" / ".built").touch()
    variant = tmp_path / "spec" / "variant.yaml"
    variant.write_text((ROOT / "spec" / "cfd.yaml").read_text()
                       .replace("fraction: 0.75", "fraction: 0.7"))
    return tmp_path


def make(project, *targets):
    result = subprocess.run(["make", "--no-print-directory", *targets], cwd=project,
                            capture_output=True, text=True, timeout=600)
    assert not re.search(r"epitas\.cli --spec \S+ gmid", result.stdout), "make built the tables again"
    return result


def fraction(project):
    cells = json.loads((project / "build" / "sizing" / "cfd.json").read_text())["cells"]
    return cells["cfd_attenuator"]["design"]["fraction"]


def netlist_fraction(project):
    """Units below the tap over all units, read from the netlist that make wrote."""
    text = (project / "build" / "cells" / "cfd_attenuator.spice").read_text()
    units = [line.split()[1:3] for line in text.splitlines() if line.lower().startswith("xr")]
    units = [nodes for nodes in units if nodes != ["vss", "vss"]]
    below = sum(1 for nodes in units if nodes[0].startswith(("att", "b_")))
    return below / len(units)


def test_variant_newer_than_the_sizing_then_default(project):
    (project / "spec" / "variant.yaml").touch()
    result = make(project, "netlist", "SPEC=spec/variant.yaml")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert fraction(project) == 0.7 and netlist_fraction(project) == 0.7

    result = make(project, "netlist")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert fraction(project) == 0.75 and netlist_fraction(project) == 0.75


def test_variant_older_than_the_sizing(project):
    result = make(project, "netlist")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert fraction(project) == 0.75

    os.utime(project / "spec" / "variant.yaml", (OLD, OLD))
    result = make(project, "netlist", "SPEC=spec/variant.yaml")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert fraction(project) == 0.7 and netlist_fraction(project) == 0.7


def test_same_spec_is_not_sized_again(project):
    assert make(project, "size").returncode == 0
    result = make(project, "size")
    assert result.returncode == 0 and "epitas.cli" not in result.stdout, result.stdout


def test_missing_spec_stops_make(project):
    result = make(project, "size", "SPEC=spec/absent.yaml")
    assert result.returncode != 0
    assert not (project / "build" / "sizing" / "cfd.json").exists()


def test_error_in_the_tcl_library_stops_make_gds(project):
    library = project / "layout" / "epitas.tcl"
    library.write_text(library.read_text() + "\nnot_a_magic_command\n")
    # a GDS from an earlier build must not stand in for the one that failed
    (project / "build" / "gds").mkdir(parents=True)
    stale = project / "build" / "gds" / "cfd_attenuator.gds"
    shutil.copy(ROOT / "build" / "gds" / "cfd_attenuator.gds", stale)
    result = make(project, "gds", "CELLS=cfd_attenuator")
    assert result.returncode != 0, result.stdout[-2000:]
    assert "cfd_attenuator" in result.stdout + result.stderr
    assert not stale.exists()


def test_tcl_library_with_an_open_brace_stops_make_gds(project):
    library = project / "layout" / "epitas.tcl"
    library.write_text(library.read_text() + "\nproc epitas::unfinished {} {\n")
    result = make(project, "gds", "CELLS=cfd_attenuator")
    assert result.returncode != 0, result.stdout[-2000:]
    assert not (project / "build" / "gds" / "cfd_attenuator.gds").exists()
