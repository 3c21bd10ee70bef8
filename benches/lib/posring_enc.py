"""posring's band/fine encoder, as the logic has it (rtl/posring_enc.sv), for benches and scripts.

Band b (0..15) enables tri-states t = 0..b-1 in thermometer order, tri-state t on line C(4*(t%4) + t//4);
stage 4 has three tri-states, so t stops at 14 and line C15 is free for the fine word.
The fine word F (9 bits) is converted greedily against the band's nine weights (rank 8 first):
a rank's line goes high when the rest of F still holds its weight (Jong and Lee, section III).
Fine ranks 0..7 are lines C16..C23 and rank 8 is line C15. The weights come from rtl/posring_enc_table.json.
"""
import json
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLE = os.path.join(ROOT, "rtl", "posring_enc_table.json")
BANDS = 16
RANKS = 9
FINE_BITS = 9
RANK_LINES = [16, 17, 18, 19, 20, 21, 22, 23, 15]
ENABLE_LINES = [4 * (t % 4) + t // 4 for t in range(BANDS - 1)]


def load_table(path=TABLE):
    with open(path) as f:
        t = json.load(f)
    w = t["weights"]
    if len(w) != BANDS or any(len(row) != RANKS for row in w):
        raise ValueError(f"{path}: weights must be {BANDS} bands of {RANKS} ranks")
    if t.get("fine_bits") != FINE_BITS:
        raise ValueError(f"{path}: fine_bits must be {FINE_BITS}")
    return t


def fine_max(table, band):
    return sum(table["weights"][band])


def fine_lines(table, band, fine):
    """The nine fine lines (rank 0..8) for fine word `fine` in `band`."""
    if not 0 <= fine <= 2 ** table["fine_bits"] - 1:
        raise ValueError(f"fine word {fine} out of range")
    rest = fine
    lines = [0] * RANKS
    for r in reversed(range(RANKS)):
        w = table["weights"][band][r]
        if rest >= w:
            lines[r] = 1
            rest -= w
    return lines


def ctrl_lines(table, band, fine):
    """C0..C23 as a list of 0/1 for (band, fine)."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    c = [0] * 24
    for t in range(band):
        c[ENABLE_LINES[t]] = 1
    for r, v in enumerate(fine_lines(table, band, fine)):
        c[RANK_LINES[r]] = v
    return c


def transitions(table, band, min_rank=0):
    """Fine words F where the line pattern of F+1 turns off a line of rank min_rank or above that F
    had on (a carry): the places where a step can be largest. Each is returned as F (the step is
    F -> F+1)."""
    out = []
    for f in range(fine_max(table, band)):
        a = fine_lines(table, band, f)
        b = fine_lines(table, band, f + 1)
        if any(x and not y for x, y in zip(a[min_rank:], b[min_rank:])):
            out.append(f)
    return out
