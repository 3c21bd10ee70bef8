"""What ngspice's own log (run.log) says about a deck's run, for the post scripts."""
import os
import re


def logic_not_loaded(folder):
    """The d_cosim library that folder/run.log says did not load, or None.
    ngspice reports the failure and runs on with the logic's outputs stuck, so the post script must
    stop on it before it reads the waveforms."""
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        return None
    with open(path, errors="replace") as f:
        text = f.read()
    m = re.search(r"d_cosim failed to load simulation binary ?(\S*)", text)
    if not m:
        return None
    return m.group(1).rstrip(".") or "(no name given)"


def logic_message(library):
    return (f"the logic library {library} did not load (run.log: d_cosim failed to load simulation "
            "binary), so the logic never acted: build it (make cosim) and run again")
