"""Placement and routing of the sized cells, written as Magic Tcl scripts."""

from .tcl import main

__all__ = ["main"]
