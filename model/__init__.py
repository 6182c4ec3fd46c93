"""colamp's error-and-noise model: its equations (chain), fit, block decks and command bench."""
