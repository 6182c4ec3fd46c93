"""colamp measurements: the benches' waveform files turned into figures."""
