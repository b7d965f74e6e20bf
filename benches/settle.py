#!/usr/bin/env python3
"""Figures of benches/settle.sp from the files it leaves in its run folder."""

import os
import sys
from pathlib import Path

# a fault copy of the project must read its own package, not the installed one
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from menos import settle  # noqa: E402


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    folder = Path(args[0] if args else os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, outputs = settle.read_data(folder / settle.DATA)
        windows = settle.read_windows(folder / settle.WINDOWS)
        steps, worst = settle.figures(time, outputs, windows)
    except settle.SettleError as err:
        print(f"settle: {err}", file=sys.stderr)
        return 1
    print("\n".join(settle.report(steps, worst)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
