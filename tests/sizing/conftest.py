"""The sizing script's modules live in sizing/; the tests import them from there."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "sizing"))
