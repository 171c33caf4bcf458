"""Analog blocks built from the primitives and routed on met2 to met4."""
