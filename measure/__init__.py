"""Measurements on ngspice results for the Culvet reference."""
