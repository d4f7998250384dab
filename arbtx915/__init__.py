"""Measurement package of the arbtx915 transmit front end.

Reads ngspice output (raw files, Touchstone files, logs) and turns it into
the figures of the datasheet: gain, compression, CIM3, LO leakage, spurs,
output match, stability and device voltage stress.
"""
