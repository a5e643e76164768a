"""Sizing tool for the back end of a continuous-time delta-sigma modulator on IHP SG13G2."""

__version__ = "0.1.0"
