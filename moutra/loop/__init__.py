"""Behavioural loop of the sensor: per-cycle arithmetic, trim and reading."""
