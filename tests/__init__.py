# ==============================================================================
#  __init__.py              unit tests of the SPORA Python package
# ==============================================================================

import sys
from pathlib import Path

# The package lives in python/ and is not installed.
PYTHON = str(Path(__file__).resolve().parent.parent / "python")
if PYTHON not in sys.path:
    sys.path.insert(0, PYTHON)
