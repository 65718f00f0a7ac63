"""Cayro readout channel: measurements and model."""
