# ============================================================================
# __main__.py  prints the figures of one bench run
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

from .benches import BENCHES
from .tables import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lagstep_lna")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](Path(arguments.folder))
    except MeasureError as error:
        print(f"lagstep_lna {arguments.bench}: {error}", file=sys.stderr)
        return 1
    figures.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
