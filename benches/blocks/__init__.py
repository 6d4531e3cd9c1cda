"""The block benches: each leaf block's ngspice decks and the Python that drives and measures them."""
