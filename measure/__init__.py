"""Figures that the benches compute outside ngspice."""
