"""Hand analysis that sizes the sensor and writes the device table."""
