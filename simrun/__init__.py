"""Deck preparation and ngspice runs for the Abitone benches."""
