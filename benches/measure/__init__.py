"""Measurement code of the ophis-quench benches (product code, tested in tests/)."""
