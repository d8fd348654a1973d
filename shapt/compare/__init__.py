"""Comparisons of SHAPT against the kit's standard cells (the specification §6.5)."""
