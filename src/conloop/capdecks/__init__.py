"""Deck templates of conloop.caps: the gate capacitance of a weak-inversion transistor and the MIM
capacitor's, by .ac runs (kept apart from conloop/decks, whose contents the kit parameter files depend on)."""
