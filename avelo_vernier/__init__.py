"""Sizing tool for cyclic Vernier time-to-digital converters on IHP SG13G2."""
