"""Azorq measurement library: running ngspice decks and reading their waveforms.

Product code: every bench command of signoff/azorq.toml goes through it, and tests/ holds its tests.
"""
