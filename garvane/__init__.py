"""Garvane fractional-N clock PLL: bench and model code."""
