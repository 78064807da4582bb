"""Cravel 60 GHz power-amplifier driver: design scripts and measurements."""
