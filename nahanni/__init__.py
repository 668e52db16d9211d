"""Measurement, stimulus and post-processing code of the Nahanni-TX benches."""
