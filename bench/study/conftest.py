# Study test set-up

import sys
from pathlib import Path

# Let the tests in the study folders import the shared modules beside this file
sys.path.insert(0, str(Path(__file__).resolve().parent))
