"""Epitas: sizing, netlists and layout scripts for timing front ends on IHP SG13G2."""

__version__ = "0.1.0"
