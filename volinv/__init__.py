"""Inversion-factor sizing of SG13G2 bias and amplifier blocks."""

__version__ = "0.1.0"
