"""The benches: the leaf blocks', calibration, logic and lane benches and their measurements."""
