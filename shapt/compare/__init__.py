"""Comparisons of SHAPT against the kit's standard cells (issue 7)."""
