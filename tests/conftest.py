# ==========================================================================
# conftest.py    the project root on the tests' import path
# ==========================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
