"""Measurements and post scripts for the AMBEF benches."""
