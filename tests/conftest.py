"""Lets plain `pytest` import the project's packages, bandboost and benches, from the repository root."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
