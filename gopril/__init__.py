"""Gopril support code: waveform reading, loop measurements and bench drivers."""
