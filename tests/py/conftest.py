# -----------------------------------------------------------------------------
# conftest.py  lets the tests import their helper modules
# -----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
