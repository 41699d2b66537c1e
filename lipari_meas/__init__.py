"""Measurement code for lipari-stamp benches: code records, LSB, line fits."""
