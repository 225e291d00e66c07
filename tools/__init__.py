"""Measurement tools for the BUKCAL benches."""
