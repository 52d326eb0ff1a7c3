"""Arquel: sizing tool for analog/RF blocks on the IHP SG13G2 open PDK."""

__version__ = "0.1.0"
