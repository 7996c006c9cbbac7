"""Measurement and model fitting for the lofsweep transmitter."""
