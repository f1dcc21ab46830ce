"""The Jinja2 environment of the netlist and layout templates."""

from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

FOLDER = Path(__file__).resolve().parent.parent / "templates"


def environment():
    return Environment(loader=FileSystemLoader(str(FOLDER)), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def exists(name):
    return (FOLDER / name).is_file()
