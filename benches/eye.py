#!/usr/bin/env python3
"""Post script of the top and top8g benches: eye height, bit errors and power of the run.

Reads eye.dat and eye.info in the run folder ($SIGNOFF_DIR, else the current folder, or
the folder given) and the sent bits of heltra_py.prbs (the functions that made the DIN
source); the definitions are heltra_py.eye's. Prints name = value lines; exits non-zero
with a message on any missing or bad input.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from heltra_py import prbs  # noqa: E402
from heltra_py.eye import BadInput, measure, read_info, read_waves  # noqa: E402


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        info = read_info(folder / "eye.info")
        waves = read_waves(folder / "eye.dat")
        result = measure(waves, info, prbs.stream())
    except BadInput as error:
        print(f"eye.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
