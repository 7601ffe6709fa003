"""Designs mapped by Yosys and ABC onto the libraries Ucal writes, and timed by OpenSTA on every view."""
