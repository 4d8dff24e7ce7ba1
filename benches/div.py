#!/usr/bin/env python3
"""Bench div: the multi-modulus divider, every modulus and every change of modulus.

CKV is an ideal square source with 40 ps edges; P3..P0 are ideal sources that change once per FB
period, alternately a short time (100 ps) after FB's rising edge and late in the period (one CKV
period before the next rising edge), through
  - a de Bruijn sequence of the moduli 5..12 (65 values: every ordered pair, 64 changes), then
  - the MASH 1-1 sequences at N = 6.5, 7.5 and 8.5 (24 values each, equations below).
The change times come from FB's measured rising edges: a short run at a constant modulus gives the
phase, and the main run repeats it exactly up to the first change (the circuit is deterministic), so
each later rising edge is that phase plus the expected moduli times the CKV period.

CKV rising edges are counted in each FB period (rising edge to rising edge) from the waveform and
compared with the expected modulus, allowing the divider's fixed latency: a value written after FB's
rising edge k is divided in the period from rising edge k+1 to k+2 (blocks/div.spice, DR2).

Figures:
  fmax_ghz         highest CKV frequency at which every period of the whole sequence is right
                   (geometric bisection over 1 to 6 GHz, five probes; a probe runs the first 20
                   values first and the whole sequence only if those are right; 1.0 GHz must pass)
  errors_1g        wrong or missing FB periods at 1.0 GHz (must be 0)
  fb_high_min_ckv  shortest FB high time at 1.0 GHz, in CKV periods
  power_mw_1g      divider supply power at 1.0 GHz through the sequence
  fmax_ratio       fmax over the ring's highest frequency (blocks/vco.spice, band 31, VCTRL =
                   VDD - 0.4 V, IREF from blocks/bias.spice, loaded by a divider) in the same run

MASH 1-1 (2nd order, 16-bit fraction F, clocked by FB), with carries c1, c2:
  acc1[n] = (acc1[n-1] + F)       mod 2^16,  c1[n] = (acc1[n-1] + F)       >= 2^16
  acc2[n] = (acc2[n-1] + acc1[n]) mod 2^16,  c2[n] = (acc2[n-1] + acc1[n]) >= 2^16
  M[n]    = Nint + c1[n] + c2[n] - c2[n-1]                    (Nint - 1 .. Nint + 2)
started from acc1 = 0x2AAA, acc2 = 0xF000 so that the short run reaches all four values.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

MODULI = list(range(5, 13))
LATENCY = 1              # FB periods from the write (after rising edge k) to the divided period
T_EARLY = 100e-12        # change this long after FB's rising edge
T_EDGE_CK = 40e-12       # CKV rise and fall time
T_EDGE_P = 30e-12        # P rise and fall time
C_FB = 10e-15            # FB load: the detector's input and its wire
F_LOW, F_HIGH = 1.0e9, 6.0e9
N_BISECT = 5
SCREEN = 20              # a bisection probe first divides this many values; the whole sequence
                         # runs only if they are all right
WARM = 8                 # FB periods at the first modulus before the first change


def debruijn_pairs(symbols):
    """A sequence in which every ordered pair of symbols follows once (B(k,2) plus wrap)."""
    k = len(symbols)
    a = [0] * (k * 2)
    seq = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    seq = seq + seq[:1]
    return [symbols[i] for i in seq]


def mash11(nint, frac, n, acc1=0x2AAA, acc2=0xF000):
    """The 2nd-order MASH 1-1 (equations in the module docstring): n moduli."""
    out, c2p = [], 0
    for _ in range(n):
        s1 = acc1 + frac
        c1, acc1 = s1 >> 16, s1 & 0xFFFF
        s2 = acc2 + acc1
        c2, acc2 = s2 >> 16, s2 & 0xFFFF
        out.append(nint + c1 + c2 - c2p)
        c2p = c2
    return out


def sequence():
    seq = debruijn_pairs(MODULI)
    pairs = {(a, b) for a, b in zip(seq, seq[1:])}
    if len(pairs) != 64:
        raise spice.BenchError("the de Bruijn sequence does not cover the 64 ordered pairs")
    for nint in (6, 7, 8):
        seq += mash11(nint, 0x8000, 24)
    if min(seq) < 5 or max(seq) > 12:
        raise spice.BenchError("a modulus outside 5..12 in the sequence")
    return seq


def bits(m):
    return [(m >> b) & 1 for b in (3, 2, 1, 0)]


def pwl(points):
    """PWL text from (time, value) points, continuation lines of a few points each."""
    parts = [f"{t:.6e} {v:.4g}" for t, v in points]
    lines = []
    for i in range(0, len(parts), 6):
        lines.append("+ " + " ".join(parts[i:i + 6]))
    return "PWL(\n" + "\n".join(lines) + ")"


def div_deck(title, f, vdd, tstop, p_points, out):
    """Deck: ideal CKV at f into the divider, P3..P0 from PWL points, FB loaded."""
    t = 1.0 / f
    lines = [spice.deck_head(title),
             f"VDDD vddd 0 {vdd}",
             f"VCK ckv 0 PULSE(0 {vdd} {t:.6e} {T_EDGE_CK:.3e} {T_EDGE_CK:.3e} "
             f"{t / 2 - T_EDGE_CK:.6e} {t:.6e})"]
    for name, pts in zip(("p3", "p2", "p1", "p0"), p_points):
        lines.append(f"VP{name[1]} {name} 0 {pwl(pts)}")
    lines += ["XD ckv p3 p2 p1 p0 fb vddd 0 div",
              f"CFB fb 0 {C_FB:.3e}",
              f".tran {t / 20:.4e} {tstop:.6e} 0 {t / 25:.4e}",
              ".control",
              "run",
              "set wr_singlescale",
              f"wrdata {out} v(ckv) v(fb) i(VDDD)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def const_points(m, vdd):
    return [[(0.0, vdd * b)] for b in bits(m)]


def waves(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 10:
        raise spice.BenchError(f"{path}: no data")
    return a[:, 0], a[:, 1], a[:, 2], a[:, 3]


def run_at(f, seq, vdd, tag):
    """Divide the whole sequence at CKV frequency f. Returns a result dict (errors counted,
    never raised: a wrong division is a result; a failed simulation raises)."""
    d = spice.run_dir()
    t = 1.0 / f
    m0 = seq[0]
    # 1. phase run: constant modulus m0
    pre_stop = 2e-9 + (WARM + 6) * m0 * t
    out = os.path.join(d, f"{tag}_pre.dat")
    spice.run(div_deck(f"div phase run {f / 1e9:.4f} GHz", f, vdd, pre_stop,
                       const_points(m0, vdd), out), f"{tag}_pre")
    tt, ck, fb, _ = waves(out)
    rises = spice.crossings(tt, fb, vdd / 2)
    ck_r = spice.crossings(tt, ck, vdd / 2)
    res = dict(f=f, ok=False, errors=None, periods=0)
    if len(rises) < WARM + 2:
        res["why"] = f"only {len(rises)} FB edges in the phase run"
        return res
    k0 = WARM
    per = np.diff(rises[k0 - 3:k0 + 1]) / t
    if np.any(np.abs(per - m0) > 0.25):
        res["why"] = f"no steady division by {m0} in the phase run ({np.round(per, 2)})"
        return res
    r0 = rises[k0]
    # expected modulus of the period that starts at rising edge k0 + i
    exp = [m0] * LATENCY + list(seq)   # value seq[i] is written after edge k0 + i
    pred = [r0]
    for m in exp:
        pred.append(pred[-1] + m * t)
    # 2. P schedule: seq[0] = m0 is already applied; change i is written in period k0 + i
    pts = [[(0.0, vdd * b)] for b in bits(m0)]
    cur = bits(m0)
    timing = []
    for i in range(1, len(seq)):
        late = (i % 2 == 0)
        tc = (pred[i + 1] - t) if late else (pred[i] + T_EARLY)
        timing.append((i, late, tc))
        new = bits(seq[i])
        for b in range(4):
            if new[b] != cur[b]:
                pts[b].append((tc, vdd * cur[b]))
                pts[b].append((tc + T_EDGE_P, vdd * new[b]))
        cur = new
    tstop = pred[-1] + 2.5 * t
    out = os.path.join(d, f"{tag}.dat")
    spice.run(div_deck(f"div sequence {f / 1e9:.4f} GHz", f, vdd, tstop, pts, out), tag)
    tt, ck, fb, idd = waves(out)
    rises = spice.crossings(tt, fb, vdd / 2)
    falls = spice.crossings(tt, fb, vdd / 2, rising=False)
    ck_r = spice.crossings(tt, ck, vdd / 2)
    # 3. compare: periods k0 .. k0 + len(exp) - 1
    if len(rises) <= k0 or abs(rises[k0] - r0) > 0.1 * t:
        res["why"] = "the main run left the phase run before the first change"
        res["errors"] = len(exp)
        return res
    errors, worst = 0, []
    for i, m in enumerate(exp):
        k = k0 + i
        if k + 1 >= len(rises):
            errors += len(exp) - i
            worst.append((i, m, None))
            break
        n = int(np.count_nonzero((ck_r >= rises[k]) & (ck_r < rises[k + 1])))
        if n != m:
            errors += 1
            worst.append((i, m, n))
    res.update(errors=errors, periods=len(exp), ok=(errors == 0), wrong=worst[:6])
    # change timing as applied against the measured edges (valid while the division is right)
    if errors == 0:
        early = [tc - rises[k0 + i] for i, late, tc in timing if not late]
        lates = [rises[k0 + i + 1] - tc for i, late, tc in timing if late]
        res["early_ps"] = (1e12 * float(min(early)), 1e12 * float(max(early)))
        res["late_ps"] = (1e12 * float(min(lates)), 1e12 * float(max(lates)))
    # FB high time and power over the sequence (from the first change on)
    hi = []
    for r in rises[k0:]:
        nf = falls[falls > r]
        if len(nf):
            hi.append((nf[0] - r) / t)
    res["fb_high_min"] = float(min(hi)) if hi else float("nan")
    sel = tt >= r0
    res["power_mw"] = 1e3 * vdd * -np.trapezoid(idd[sel], tt[sel]) / (tt[sel][-1] - tt[sel][0])
    return res


def ring_top(vdd):
    """The ring's highest frequency: band 31, VCTRL = VDD - 0.4 V, IREF from the bias block,
    CKV loaded by a divider; short transient, 50 steps a cycle at about 3 GHz."""
    d = spice.run_dir()
    out = os.path.join(d, "ring.dat")
    deck = "\n".join([
        spice.deck_head("div bench: ring top (band 31, VCTRL = VDD - 0.4 V)"),
        f"VDDR vddr 0 {vdd}",
        f"VCT vctrl 0 {vdd - 0.4}",
        "XB ircp iref vddr 0 bias",
        f"XV vctrl vddr vddr vddr vddr vddr iref ckv vddr 0 vco",
        f"XD ckv vddr 0 vddr 0 fb vddr 0 div",
        f"CFB fb 0 {C_FB:.3e}",
        ".tran 5p 60n 0 6p",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {out} v(ckv)",
        "quit",
        ".endc",
        ".end"]) + "\n"
    spice.run(deck, "ring")
    a = np.loadtxt(out)
    if a.ndim != 2 or a.shape[0] < 10:
        raise spice.BenchError("ring run: no data")
    t, v = a[:, 0], a[:, 1]
    r = spice.crossings(t, v, vdd / 2)
    r = r[r > 30e-9]
    if len(r) < 20:
        raise spice.BenchError(f"ring run: only {len(r)} CKV edges after 30 ns; the ring did not run")
    per = np.diff(r)
    if np.std(per) > 0.02 * np.mean(per):
        raise spice.BenchError("ring run: CKV period not steady after 30 ns")
    return 1.0 / np.mean(per)


def main():
    c = spice.corner()
    vdd = c["vdd"]
    seq = sequence()
    spice.note(f"corner {c['name']}: {len(seq)} moduli, {len(seq) - 1} changes, latency {LATENCY}")

    r1 = run_at(F_LOW, seq, vdd, "f1g")
    if r1["errors"] is None:
        raise spice.BenchError(f"1.0 GHz: {r1.get('why')}")
    msg = f"1.0 GHz: {r1['errors']} wrong of {r1['periods']} periods {r1.get('wrong', '')}"
    if "early_ps" in r1:
        msg += (" ; P moved {:.0f} to {:.0f} ps after FB's rising edge, or {:.0f} to {:.0f} ps before"
                " the next".format(*r1["early_ps"], *r1["late_ps"]))
    spice.note(msg)

    # geometric bisection of the highest frequency at which the whole sequence divides right
    lo, hi = F_LOW, F_HIGH
    if not r1["ok"]:
        raise spice.BenchError("the divider fails at 1.0 GHz: no fmax to bisect")
    rh = run_at(hi, seq[:SCREEN], vdd, "fhis")
    if rh["ok"]:
        rh = run_at(hi, seq, vdd, "fhi")
    spice.note(f"{hi / 1e9:.3f} GHz: {'right' if rh['ok'] else 'wrong'} ({rh.get('why', rh.get('errors'))})")
    if rh["ok"]:
        spice.note("the divider is right at the upper bracket: fmax is at least that")
        lo = hi
    else:
        for n in range(N_BISECT):
            f = np.sqrt(lo * hi)
            r = run_at(f, seq[:SCREEN], vdd, f"b{n}s")
            if r["ok"]:
                r = run_at(f, seq, vdd, f"b{n}")
            spice.note(f"{f / 1e9:.3f} GHz: {'right' if r['ok'] else 'wrong'} "
                       f"({r.get('why', r.get('errors'))} {r.get('wrong', '')})")
            if r["ok"]:
                lo = f
            else:
                hi = f
    fmax = lo
    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("errors_1g", r1["errors"])
    spice.figure("fb_high_min_ckv", r1["fb_high_min"])
    spice.figure("power_mw_1g", r1["power_mw"])

    fr = ring_top(vdd)
    spice.note(f"ring top (band 31, VCTRL {vdd - 0.4:.2f} V): {fr / 1e9:.4f} GHz")
    spice.figure("ring_top_ghz", fr / 1e9)
    spice.figure("fmax_ratio", fmax / fr)


if __name__ == "__main__":
    spice.main(main)
