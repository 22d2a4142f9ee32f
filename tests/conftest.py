# ----------------------------------------------------------------------------
# tests/conftest.py
# Shared paths for the unit tests
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, ROOT)
