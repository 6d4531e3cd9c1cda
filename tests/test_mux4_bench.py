"""The known-answer self-test of the measurement functions in benches/blocks/mux4_prbs.py (no simulator)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import mux4_prbs  # noqa: E402


def test_mux4_bench_measurements_selftest():
    assert mux4_prbs.selftest() == 0
