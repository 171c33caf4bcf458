"""xschem schematics written from the device table."""
