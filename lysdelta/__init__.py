"""Measurements of the lysdelta benches."""
