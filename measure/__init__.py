"""Measurements on ngspice output for the BAOS benches."""
