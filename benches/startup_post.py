# Post-processing of the startup bench

import sys
from pathlib import Path

# Put the project's root first, so that this checkout's package is the one imported
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ottprim.analysis.startup import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
