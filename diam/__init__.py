"""Diam preamplifier: measurements and model."""
