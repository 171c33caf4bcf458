"""Layout primitives and sizing for the Moutra temperature sensor on sky130A."""
