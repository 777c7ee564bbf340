# Bench test set-up

import sys
from pathlib import Path

# Let the tests in every bench folder import the shared modules beside this file
sys.path.insert(0, str(Path(__file__).resolve().parent))
