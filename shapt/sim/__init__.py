"""Simulation harness (ngspice with the kit's PSP models).

- ``shapt.sim.bench``: hand CDL -> ngspice subcircuits, decks, running ngspice;
- ``shapt.sim.func``: pre-layout function check of one cell against shapt.model
  (``python3 -m shapt.sim.func CELL``).
"""
