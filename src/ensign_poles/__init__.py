"""Pole-zero hand analysis of multi-stage amplifiers, and the hold amplifier it sizes."""

__version__ = "0.1.0"
