#!/usr/bin/env python3
"""Writes tests/cases/enc_vectors.txt: what benches/lib/posring_enc.py gives for every band and every
fine word of the table in rtl/posring_enc_table.json (16 bands of 9-bit words today).

One row a case after a header line: band, fine word, C23..C0 as six hex digits, fine_max.
tests/rtl/tb_enc.sv holds rtl/posring_enc.sv to these rows.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import posring_enc  # noqa: E402

OUT = os.path.join(ROOT, "tests", "cases", "enc_vectors.txt")


def main():
    table = posring_enc.load_table()
    rows = []
    for band in range(posring_enc.BANDS):
        fmax = posring_enc.fine_max(table, band)
        for fine in range(2 ** table["fine_bits"]):
            c = posring_enc.ctrl_lines(table, band, fine)
            word = sum(v << i for i, v in enumerate(c))
            rows.append(f"{band} {fine} {word:06x} {fmax}")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    with open(out, "w") as f:
        f.write(f"# band fine ctrl(C23..C0) fine_max; from benches/lib/posring_enc.py, table: {table['how']}\n")
        f.write("\n".join(rows) + "\n")
    print(f"gen_enc_cases: {len(rows)} cases written to {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    main()
