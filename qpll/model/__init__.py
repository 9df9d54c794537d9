"""qpll loop model: fit, plant, linear loop, jitter and phase step."""
