"""Measurement code for the gimtherm benches."""
