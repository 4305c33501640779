"""Measurements on what the benches write."""
