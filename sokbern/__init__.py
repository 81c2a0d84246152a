"""Sizing and layout of a switched-current Bernoulli-map noise source on IHP SG13G2."""
