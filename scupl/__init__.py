"""Measurement code for the SCUPL pulse generator benches."""
