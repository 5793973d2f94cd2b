"""Measurement code for the hosramp benches."""
