"""Soalume measurement and netlist code."""
