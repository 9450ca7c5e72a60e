"""Measurement code for the Alrmix benches."""
