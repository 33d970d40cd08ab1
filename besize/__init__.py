"""Sizing, drawing and characterisation of the CBSPAL cells on SG13G2 3.3 V devices."""

__version__ = "0.1.0"
