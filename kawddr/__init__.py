"""Benches, measurements and models of the DQ byte slice."""
