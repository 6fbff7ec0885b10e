"""Measurement code of the sikel-strip benches."""
