#!/usr/bin/env python3
"""The model's design sweeps at each corner's 600 MHz lock code (make model-sweeps).

On the committed tables, the tracking loop is run from the lock word of the band that posring_model
--find-code picks at N = 24, as make model-limit-cycle runs it but after 30 us of settling, with one
thing changed at a time: the detector's threshold theta moved against the LSB scaled (every line's
effect on the stages, so LSB_e scales with it), the tracking shift k, and the sigma-delta off. Each run prints the limit cycle's span,
e, the spur and the deterministic jitter.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import limit_cycle as lc  # noqa: E402

N = 24
THETA_SHIFTS_PS = (-40, -20, 0, 20, 40)
LSB_SCALES = (0.5, 1.0, 1.5, 2.0)
SHIFT_KS = (0, 1, 2, 3)  # k = 4 + SHIFT_K; 1 is the reset value
# The model's override start runs the trim's trial naps before its first LOCK, which at k = 7 ends
# after 10 us, so every setting settles for 30 us before its record.
SETTLE_US = 30
# what the limit-cycle run reports when the loop itself fails under a setting: a result of the sweep
LOOP_FAILURES = ("no ring edge near an injection in the record", "the band moved in the record",
                 "too few reference periods in the record")


def settings():
    """(label, extra arguments) of every run, the nominal one first."""
    out = [("nominal", [])]
    for x in LSB_SCALES:
        for d in THETA_SHIFTS_PS:
            if x != 1.0 or d != 0:
                out.append((f"theta {d:+d} ps, LSB x{x:g}", ["--theta-shift", str(d), "--lsb-scale", str(x)]))
    for s in SHIFT_KS:
        if s != 1:
            out.append((f"k = {4 + s}", ["--shift-k", str(s)]))
    for x in (1.0, 2.0):
        out.append((f"sigma-delta off, LSB x{x:g}", ["--no-sigma-delta", "--lsb-scale", str(x)]))
    return out


def main(corners):
    if not corners:
        raise lc.Fail("usage: scripts/sweeps.py CORNER ...")
    for binary in (lc.MODEL, lc.LIMIT):
        if not os.access(binary, os.X_OK):
            raise lc.Fail(f"{os.path.relpath(binary, lc.ROOT)} is not built (make model-sweeps)")
    made = lc.bench_tables()
    unlocked = []
    print("# corner band | setting | LSB % | span LSB | e min..max (mean) ps | spur, in-band dBc | jitter_det ps | locked")
    for corner in corners:
        tables = os.path.join(lc.ROOT, "data", f"model_tables_{corner}.txt")
        if not os.path.exists(tables):
            raise lc.Fail(f"{os.path.relpath(tables, lc.ROOT)} is missing (make model-tables)")
        stale = made.stale_inputs(lc.ROOT, tables, corner)
        if stale:
            raise lc.Fail(f"{os.path.relpath(tables, lc.ROOT)} was made from another {', '.join(stale)} "
                          "(make model-tables)")
        band, _ = lc.lock_code(tables, N)
        for label, extra in settings():
            cmd = [lc.LIMIT, "--tables", tables, "--encoder", lc.ENCODER, "--n", str(N), "--band", str(band),
                   "--settle-us", str(SETTLE_US)] + extra
            p = subprocess.run(cmd, capture_output=True, text=True, cwd=lc.ROOT)
            if p.returncode != 0:
                why = p.stderr.strip().removeprefix("posring_limit_cycle: ")
                if p.returncode != 1 or why not in LOOP_FAILURES:
                    raise lc.Fail(f"{corner} {label}: posring_limit_cycle failed (rc {p.returncode}): {why[-400:]}")
                print(f"{corner} {band} | {label} | lost: {why}", flush=True)
                unlocked.append(f"{corner} {label}")
                continue
            f = lc.figures(p.stdout)
            for key in ("median_step_pct", "span_lsb", "e_min_ps", "e_max_ps", "e_mean_ps", "spur_dbc",
                        "spur_inband_dbc", "jitter_det_ps", "locked"):
                if key not in f:
                    raise lc.Fail(f"{corner} {label}: posring_limit_cycle printed no {key}")
            print(f"{corner} {band} | {label} | {f['median_step_pct']:.4f} | {f['span_lsb']:.2f} | "
                  f"{f['e_min_ps']:.1f}..{f['e_max_ps']:.1f} ({f['e_mean_ps']:.1f}) | "
                  f"{f['spur_dbc']:.2f}, {f['spur_inband_dbc']:.2f} | {f['jitter_det_ps']:.3f} | {f['locked']:.0f}",
                  flush=True)
            if not f["locked"]:
                unlocked.append(f"{corner} {label}")
    # a setting that loses lock is a result of the sweep, printed, not a failure of the target
    print("# not locked over the record, or lost: " + ("; ".join(unlocked) if unlocked else "none"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except lc.Fail as exc:
        print(f"sweeps: {exc}", file=sys.stderr)
        sys.exit(1)
