# ----------------------------------------------------------------------------
# tests/conftest.py  shared paths for the pytest suite
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
