"""Waveform measurements of the modulator benches."""
