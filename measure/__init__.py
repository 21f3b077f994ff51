"""Figures of the rideholdsampler benches, computed from the waveforms that the decks write."""
