#!/usr/bin/env python3
"""The detector's flip after a late and after an early decision on the detector bench's deck, and the
runs that find where the decision is kept.

    python3 scripts/previous_decision.py CORNER RUN [--only flips|sweep|power|pulse] [--rev COMMIT]

RUN is a detector bench's run folder at the corner (signoff sim ... detector --out DIR leaves it in
DIR/spec/detector/CORNER), whose header and extracted ring are used. The refbuf, pulsegen and bbpd are
this tree's schematics, or those of COMMIT, so a change to them is measured without a new bench run. At the corner's lock
code one injection sets the previous decision (captured at e = +120 ps for a late one, at -220 ps for an
early one) and the measured edge comes one reference period later, as in the characteriser's precede
and flip runs. Each flip is bisected to 0.6 ps.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDDS = {"tt_025C_1v80": 1.8, "ss_125C_1v71": 1.71, "ff_n40C_1v89": 1.89}
# the N = 24 lock codes where the model settles on the tables of 660c691 (make model-balance and make
# model-limit-cycle read the same codes); the note's figures before the bank were taken at (13, 178),
# (15, 250), (11, 69)
CODES = {"tt_025C_1v80": (13, 191), "ss_125C_1v71": (15, 309), "ff_n40C_1v89": (11, 183)}
PRECEDE_E = {"late": 120.0, "early": -220.0}
SIGNS = ("late", "early")
N = 24
FLIP_STEPS = 7
LATCH = ["xbbpd.q", "xbbpd.qb", "xbbpd.s1", "xbbpd.s3", "late", "xll.n1"]
EXTRA = ["refb", "xbbpd.op", "xbbpd.on", "xbbpd.xp", "xbbpd.xn", "xbbpd.tl", "xbbpd.dp", "xbbpd.dn",
         "xbbpd.sn", "xbbpd.rn", "xbbpd.a", "xpulse.gn"]


def netlist(run, out, rev=None):
    """The run's extracted ring beside this tree's refbuf, pulsegen and bbpd (or those of commit rev),
    comments dropped."""
    text = open(os.path.join(run, "cells.spice")).read()
    end = text.index(".ends posring_dco") + len(".ends posring_dco")
    parts = [text[:end]]
    for name in ("posring_refbuf", "posring_pulsegen", "posring_bbpd"):
        if rev:
            src = subprocess.run(["git", "-C", ROOT, "show", f"{rev}:cells/{name}.sp"], check=True,
                                 capture_output=True, text=True).stdout.splitlines()
        else:
            src = open(os.path.join(ROOT, "cells", f"{name}.sp")).read().splitlines()
        lines = []
        for ln in src:
            if ln.startswith("*"):
                continue
            lines.append(re.sub(r"\s+\$.*$", "", ln.rstrip()))
        parts.append("\n".join(lines))
    with open(out, "w") as f:
        f.write("\n\n".join(parts) + "\n")


def setup(corner, run, work, rev):
    os.makedirs(work, exist_ok=True)
    cells = os.path.join(work, "cells.spice")
    netlist(run, cells, rev)
    os.environ.update(SIGNOFF_HEADER=os.path.join(run, "header.spice"), SIGNOFF_NETLIST=cells,
                      SIGNOFF_DIR=work, SIGNOFF_CORNER=corner, SIGNOFF_VDD=f"{VDDS[corner]:g}")
    sys.path.insert(0, os.path.join(ROOT, "benches", "detector"))
    import detector
    detector.PROBES += EXTRA
    detector.STARTUP = N - 1
    detector.FLIP_STEPS = FLIP_STEPS
    return detector


def precede(d, c, name, e_set_ps, gap=N):
    """One edge placed at e_set_ps on the stage-4 fall after the start, and the snapshot for the flip
    runs a reference period later: {node: volts} at the snapshot, e of the placed edge, LATE there."""
    per = 1.0 / c.f
    h = d.VDD / 2
    t_set = c.t_s4 - c.lat - e_set_ps * 1e-12
    t_last = t_set + d.RAMP + 0.3e-9
    ref = (f"pwl(0 0 {d.T_R1:.6e} 0 {d.T_R1 + d.RAMP:.6e} {d.VDD:g} {d.T_F1:.6e} {d.VDD:g} "
           f"{d.T_F1 + d.RAMP:.6e} 0 {t_set:.6e} 0 {t_set + d.RAMP:.6e} {d.VDD:g} {t_last:.6e} {d.VDD:g} "
           f"{t_last + d.RAMP:.6e} 0)")
    sp = d.Spice(name, d.deck(ref, ".ic v(xpulse.enbi)={vdd} v(xpulse.sb)={vdd}"))
    sp.set(vinji=d.VDD, vdeti=d.VDD, **c.ctrl)
    t, w = sp.tran(c.t_s4 + (gap + 1.5) * per + d.E_MAX, c.tmax, raw=True)
    sp.close()
    inj = d.cross(t, w["injn"], h, "f")
    s4 = d.cross(t, w["xdco.s4"], h, "f")
    if len(inj) != 2:
        raise d.BenchError(f"{len(inj)} injections for two reference edges")
    k = int(np.argmin(np.abs(s4 - inj[1])))
    e_pre = (s4[k] - inj[1]) * 1e12
    edges = edge_times(d, t, w, inj[1])
    c.t_s4 = s4[k + gap]
    s5 = d.cross(t, w["xdco.s5"], h, "r")
    c.d_cal = (s5[s5 > c.t_s4][0] - c.t_s4) * 1e12
    names, data = d.read_raw(os.path.join(sp.dir, "snap.raw"))
    os.remove(os.path.join(sp.dir, "snap.raw"))
    e_top = -c.d_cal * 1e-12 + (2 * d.FLIP_SPAN[1] - d.FLIP_SPAN[0] + 20.0) * 1e-12
    j = int(np.where(data[:, 0] <= c.t_s4 - c.lat - min(d.E_MAX, e_top))[0][-1])
    c.t_c = data[j, 0]
    late = float(np.interp(c.t_c, t, w["late"])) > h
    ics = {}
    for m, n in enumerate(names):
        x = re.fullmatch(r"v\((.+)\)", n)
        if x and "#" not in n and x.group(1) not in d.SOURCED:
            ics[x.group(1)] = data[j, m]
    return ics, e_pre, late, edges


def ic_text(ics):
    return "\n".join(f".ic v({n})={v:.10e}" for n, v in ics.items())


def edge_times(d, t, w, t_inj):
    """The pulse generator's and the detector's edges about one injection (INJN's fall at t_inj)."""
    h = d.VDD / 2
    refb = d.cross(t, w["refb"], h, "r")
    refb = refb[refb < t_inj][-1]
    sr = d.cross(t, w["sclk"], h, "r")
    sr = sr[sr > refb][0]
    sf = d.cross(t, w["sclk"], h, "f")
    sf = sf[sf > sr]
    injr = d.cross(t, w["injn"], h, "r")
    injr = injr[injr > t_inj][0]
    refb_down = d.cross(t, w["refb"], h, "f")
    refb_down = refb_down[refb_down > refb]
    out = dict(refb_injn=(t_inj - refb) * 1e12, injn_sclk=(sr - t_inj) * 1e12,
               wp=(injr - t_inj) * 1e12, sclk_high=(sf[0] - sr) * 1e12 if len(sf) else float("nan"),
               refb_high=(refb_down[0] - refb) * 1e12 if len(refb_down) else float("nan"))
    k = int(np.searchsorted(t, sr))
    out.update({f"pre_{n}": w[f"xbbpd.{n}"][k] for n in ("op", "on", "xp", "xn", "tl")})
    return out


def flip(d, c, name, ics):
    c.ics = ic_text(ics)
    sp = d.Spice(name, c.restart_deck())
    try:
        sp.set(vinji=d.VDD, vdeti=d.VDD, **c.ctrl)
        c.check_restart(sp)
        c.flip(sp)
        free = free_edge(d, c, sp)
    finally:
        sp.close()
    return c.e_flip, free


def free_edge(d, c, sp):
    """Stage 4's sampled fall with no injection: its 20-80 % fall time and TAP4's rise, and the delay from
    S4 to TAP4 and to dp at half the supply."""
    sp.set_ref(f"[ 0 {d.VDD:g} 1 {d.RAMP:.6e} {d.RAMP:.6e} 1e-6 2 ]")
    t, w = sp.tran(c.t_s4 + 1.0e-9 - c.t_c, c.tmax)
    t = t + c.t_c
    v = d.VDD
    s4 = {f: d.cross(t, w["xdco.s4"], f * v, "f") for f in (0.2, 0.5, 0.8)}
    k = int(np.argmin(np.abs(s4[0.5] - c.t_s4)))
    t4 = s4[0.5][k]
    pick = lambda x: x[np.argmin(np.abs(x - t4))]
    after = lambda x: x[x > t4 - 0.1e-9][0]
    tap = {f: after(d.cross(t, w["tap4"], f * v, "r")) for f in (0.2, 0.5, 0.8)}
    dp = after(d.cross(t, w["xbbpd.dp"], v / 2, "r"))
    return dict(s4_fall=(pick(s4[0.2]) - pick(s4[0.8])) * 1e12, tap4_rise=(tap[0.8] - tap[0.2]) * 1e12,
                s4_tap4=(tap[0.5] - t4) * 1e12, s4_dp=(dp - t4) * 1e12, t4=t4)


def sweep(d, c, name, ics, targets):
    """The detector's nodes at each e of targets (as read, S4 against INJN): the pulse's edges, the
    precharge at SCLK's rise, and when the StrongARM resolved. The first run finds how far the e read
    lies from the e asked for."""
    c.ics = ic_text(ics)
    sp = d.Spice(name, c.restart_deck())
    out = []
    shift = None
    try:
        sp.set(vinji=d.VDD, vdeti=d.VDD, **c.ctrl)
        for e_want in [targets[0]] + list(targets):
            e_ps = e_want - (shift or 0.0)
            td = c.t_s4 - c.lat - e_ps * 1e-12 - c.t_c
            sp.set_ref(f"[ 0 {d.VDD:g} {td:.6e} {d.RAMP:.6e} {d.RAMP:.6e} 1e-6 2 ]")
            t, w = sp.tran(c.t_s4 + 2.0e-9 - c.t_c, c.tmax)
            t = t + c.t_c
            h = d.VDD / 2
            inj = d.cross(t, w["injn"], h, "f")[0]
            r = edge_times(d, t, w, inj)
            s4 = d.cross(t, w["xdco.s4"], h, "f")
            r["e"] = (s4[np.argmin(np.abs(s4 - c.t_s4))] - inj) * 1e12
            sr = d.cross(t, w["sclk"], h, "r")
            sr = sr[sr > inj][0]
            sf = d.cross(t, w["sclk"], h, "f")
            sf = sf[sf > sr]
            diff = np.abs(w["xbbpd.op"] - w["xbbpd.on"])
            after = (t > sr) & (diff > 0.9 * d.VDD)
            r["resolve"] = (t[after][0] - sr) * 1e12 if after.any() else float("nan")
            r["at_fall"] = diff[int(np.searchsorted(t, sf[0]))] if len(sf) else float("nan")
            dn_up = d.cross(t, w["xbbpd.dn"], h, "r")
            dn_up = dn_up[dn_up > sr]
            r["dn_up"] = (dn_up[0] - sr) * 1e12 if len(dn_up) else float("nan")
            late_at = d.cross(t, w["late"], h, "r")
            r["late_at"] = (late_at[-1] - sr) * 1e12 if len(late_at) else float("nan")
            r["late"] = w["late"][-1] > h
            if shift is None:
                shift = r["e"] - e_ps
                continue
            out.append(r)
    finally:
        sp.close()
    return out


def power(d, c, ics, e_ps, periods=4):
    """The bbpd's and the pulse generator's mean supply power over the last periods - 1 reference
    periods of a 25 MHz train from the snapshot, the first edge placed for e_ps, each block on a supply
    of its own."""
    text = d.deck(f"pulse(0 {d.VDD:g} 1 {d.RAMP:.6e} {d.RAMP:.6e} 1e-6 2)", ic_text(ics), klu=True)
    text = text.replace("Xbbpd sclk tap4 det late vdda 0 posring_bbpd",
                        "Vddb vddb 0 {vdd}\nXbbpd sclk tap4 det late vddb 0 posring_bbpd")
    text = text.replace("Xpulse refb inj det run injn sclk en tap1 vdda 0 posring_pulsegen",
                        "Vddp vddp 0 {vdd}\nXpulse refb inj det run injn sclk en tap1 vddp 0 posring_pulsegen")
    sp = d.Spice("power", text)
    try:
        sp.set(vinji=d.VDD, vdeti=d.VDD, **c.ctrl)
        td = c.t_s4 - c.lat - e_ps * 1e-12 - c.t_c
        period = 1.0 / d.FREF
        high = period / 2 - d.RAMP
        sp.set_ref(f"[ 0 {d.VDD:g} {td:.6e} {d.RAMP:.6e} {d.RAMP:.6e} {high:.6e} {period:.6e} ]")
        t0, t1 = td + period - 1e-9, td + periods * period - 1e-9
        out = sp._talk([f"tran {c.tmax:.5e} {t1:.5e} 0 {c.tmax:.5e}",
                        f"meas tran ib avg i(vddb) from={t0:.6e} to={t1:.6e}",
                        f"meas tran ip avg i(vddp) from={t0:.6e} to={t1:.6e}", "destroy all"])
    finally:
        sp.close()
    vals = {}
    for ln in out:
        m = re.match(r"\s*(ib|ip)\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            vals[m.group(1)] = -float(m.group(2)) * d.VDD * 1e6
    if sorted(vals) != ["ib", "ip"]:
        raise d.BenchError("the power run measured no supply current")
    return vals["ib"], vals["ip"]


def report_power(d, c, corner, snaps, flips):
    ics, c.t_s4, c.t_c, c.d_cal = snaps["late"]
    pb, pp = power(d, c, ics, flips["late"])
    print(f"{corner}: bbpd {pb:.2f} uW, pulse generator {pp:.2f} uW (25 MHz, three reference periods "
          f"from e {flips['late']:.1f} ps, the word held)")


def main(argv):
    if len(argv) < 3 or argv[1] not in VDDS:
        sys.exit(__doc__)
    corner, run = argv[1], os.path.abspath(argv[2])
    only = argv[argv.index("--only") + 1] if "--only" in argv else None
    if only not in (None, "flips", "power", "sweep", "pulse"):
        sys.exit(__doc__)
    rev = argv[argv.index("--rev") + 1] if "--rev" in argv else None
    work = os.path.join(ROOT, "build", "previous", f"{corner}_{rev or 'tree'}_{only or 'all'}")
    d = setup(corner, run, work, rev)
    band, word = CODES[corner]
    c = d.Code(d.posring_enc.load_table(), N)
    c.given = (band, word)
    sp = d.Spice("code", d.deck(d.FIRST_EDGE, ".ic v(xpulse.enbi)={vdd} v(xpulse.sb)={vdd}"))
    c.search(sp)
    c.calibrate(sp)
    sp.close()
    t_s4 = c.t_s4
    print(f"{corner}: band {band} word {word}, {c.f_cal / 1e6:.2f} MHz free-running, INJN pulse "
          f"{c.wp * 1e12:.1f} ps at the start")
    if only == "pulse":
        return 0
    snaps, flips, frees, timing = {}, {}, {}, {}
    for sign in SIGNS:
        c.t_s4 = t_s4
        ics, e_pre, late, edges = precede(d, c, "precede_" + sign, PRECEDE_E[sign])
        if late != (sign == "late"):
            sys.exit(f"previous: the injection placed for a {sign} decision read the other way")
        snaps[sign] = (ics, c.t_s4, c.t_c, c.d_cal)
        flips[sign], frees[sign] = flip(d, c, "flip_" + sign, ics)
        timing[sign] = edges
        print(f"{corner}: after a {sign} decision (its injection at e {e_pre:.1f} ps): flip at "
              f"{flips[sign]:.2f} ps")
    print(f"flip_difference_ps = {flips['early'] - flips['late']:.2f}  ({corner}, early less late)")
    print(f"{corner}: the setting injection's edges (ps): "
          + "; ".join(f"{s}: REFB to INJN {timing[s]['refb_injn']:.2f}, INJN to SCLK {timing[s]['injn_sclk']:.2f}, "
                      f"INJN pulse {timing[s]['wp']:.1f}, SCLK high {timing[s]['sclk_high']:.1f}, REFB high "
                      f"{timing[s]['refb_high']:.1f}" for s in SIGNS))
    if only in ("flips", "power"):
        if only == "power":
            report_power(d, c, corner, snaps, flips)
        return 0

    for sign in SIGNS:
        f = frees[sign]
        print(f"{corner}: after a {sign} decision, the free S4 fall: 20-80 % {f['s4_fall']:.2f} ps, TAP4 rise "
              f"{f['tap4_rise']:.2f} ps, S4 to TAP4 {f['s4_tap4']:.2f} ps, S4 to dp {f['s4_dp']:.2f} ps")

    # the bbpd's own state exchanged between the two snapshots, then its SR latch and LATE alone
    for what, nodes in (() if only == "sweep" else (("bbpd", None), ("latch", LATCH))):
        for sign, other in (("late", "early"), ("early", "late")):
            ics, t4, tc, dcal = snaps[sign]
            mine = dict(ics)
            for n, v in snaps[other][0].items():
                if (nodes is None and n.startswith("xbbpd.")) or (nodes is not None and n in nodes) \
                        or (nodes is None and n in ("late", "xll.n1")):
                    mine[n] = v
            c.t_s4, c.t_c, c.d_cal = t4, tc, dcal
            e, _ = flip(d, c, f"swap_{what}_{sign}", mine)
            print(f"{corner}: ring after a {sign} decision, {what} state after a {other} one: flip at {e:.2f} ps "
                  f"(unchanged {flips[sign]:.2f}, {other} {flips[other]:.2f})")

    # the detector's nodes over both flips, after each sign
    lo, hi = min(flips.values()), max(flips.values())
    targets = np.arange(np.floor(lo) - 3.0, np.ceil(hi) + 3.5, 1.0)
    for sign in SIGNS:
        ics, t4, tc, dcal = snaps[sign]
        c.t_s4, c.t_c, c.d_cal = t4, tc, dcal
        for r in sweep(d, c, "sweep_" + sign, ics, targets):
            print(f"{corner}: after {sign}, e {r['e']:.2f} ps: {'late' if r['late'] else 'early'}; REFB to INJN "
                  f"{r['refb_injn']:.2f}, INJN to SCLK {r['injn_sclk']:.2f}, SCLK high {r['sclk_high']:.1f} ps; "
                  f"precharge op {r['pre_op']:.3f} on {r['pre_on']:.3f} xp {r['pre_xp']:.3f} xn {r['pre_xn']:.3f} "
                  f"tail {r['pre_tl']:.3f} V; |op-on| > 0.9 VDD {r['resolve']:.0f} ps after SCLK's rise, "
                  f"{r['at_fall']:.3f} V at its fall; LATE rose {r['late_at']:.0f} ps and dn next rose {r['dn_up']:.0f} ps "
                  "after SCLK's rise")
    if only is None:
        report_power(d, c, corner, snaps, flips)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
