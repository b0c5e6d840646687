import sys
from pathlib import Path

# Let the tests import the farms package from a plain `pytest` call in any folder.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
