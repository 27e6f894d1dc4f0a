"""Measurements and production trim of the ZCS timer."""
