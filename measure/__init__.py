"""Figures that the LNA benches print, computed from ngspice output."""
