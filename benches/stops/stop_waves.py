"""The stop decks' waveforms, read for their post scripts."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lib"))
from waves import WaveError, crossings, read_columns  # noqa: E402,F401


def fail(name, message):
    print(f"{name}_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_run(name, columns, end):
    """The columns of $SIGNOFF_DIR/NAME.txt and half the supply. A file that does not read, or a run
    that stops before end (s), ends the script."""
    try:
        w = read_columns(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name + ".txt"), columns)
    except WaveError as err:
        fail(name, str(err))
    if w["time"][-1] < end:
        fail(name, f"the run ended before {end * 1e9:.0f} ns")
    return w, float(np.median(w["vsup"])) / 2
