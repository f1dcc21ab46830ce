"""The sizing file and the specification it was sized from."""

import hashlib
import json
from pathlib import Path

from .spec import SpecError

NAME = Path("sizing") / "cfd.json"


def path(build):
    return Path(build) / NAME


def origin(spec_path):
    """Path and content hash of a specification file."""
    spec_path = Path(spec_path)
    try:
        digest = hashlib.sha256(spec_path.read_bytes()).hexdigest()
    except FileNotFoundError:
        raise SpecError(f"{spec_path}: no such specification file") from None
    except OSError as error:
        raise SpecError(f"{spec_path}: cannot be read ({error.strerror})") from None
    return {"path": str(spec_path.resolve()), "sha256": digest}


def write(build, cells, spec_path):
    out = path(build)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"spec": origin(spec_path), "cells": cells}, indent=1) + "\n")
    return out


def read(build):
    """The whole sizing file, unchecked."""
    source = path(build)
    if not source.exists():
        raise SpecError(f"{source}: no sizing yet, run 'epitas size' first")
    try:
        data = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise SpecError(f"{source}: unreadable sizing ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
        raise SpecError(f"{source}: unreadable sizing (no cells)")
    return data


def check(build, spec_path):
    """Stop unless the sizing came from this specification file as it is now."""
    source = path(build)
    data = read(build)
    recorded = data.get("spec")
    if not isinstance(recorded, dict) or not {"path", "sha256"} <= set(recorded):
        raise SpecError(f"{source}: the sizing does not record its specification, "
                        f"run 'epitas --spec {spec_path} size' again")
    current = origin(spec_path)
    if recorded["path"] != current["path"]:
        raise SpecError(f"{source} was sized from {recorded['path']}, not {current['path']}: "
                        f"run 'epitas --spec {spec_path} size' first")
    if recorded["sha256"] != current["sha256"]:
        raise SpecError(f"{source} was sized from an older {spec_path}: "
                        f"run 'epitas --spec {spec_path} size' first")
    return data


def load(build, spec_path):
    """The sized cells, once the sizing is known to match the specification."""
    return check(build, spec_path)["cells"]
