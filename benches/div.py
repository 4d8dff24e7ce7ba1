#!/usr/bin/env python3
"""Divider bench: every modulus and every change of modulus, highest input frequency"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

MODULI = list(range(5, 13))
LATENCY = 1              # FB periods from the write (after rising edge k) to the divided period
T_EARLY = 100e-12        # P changes this long after FB's rising edge, at the divider's pins
T_EDGE = 40e-12          # edges of the ideal sources ahead of the drivers
F_LOW, F_HIGH = 1.0e9, 6.0e9
N_BISECT = 5
SCREEN = 20              # a bisection probe first divides this many values; the whole sequence
                         # runs only if they are all right
WARM = 8                 # FB periods at the first modulus before the first change

# The drivers' delay comes from a spare driver with no load; the P pins then lag by a little more.
# That lag, measured at the pins in the first whole run, moves every later schedule earlier.
LAG = [0.0]
DELAY = {}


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
    """n moduli of the second-order MASH 1-1 with a 16-bit fraction, carries c1 and c2:
    M[n] = Nint + c1[n] + c2[n] - c2[n-1]. The start values make a short run reach all four."""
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


def fb_load(netlist, vdd):
    """The detector as FB's load, its ports taken by name from the netlist: REF held low, its
    own supply, every other port on a node of its own."""
    with open(netlist) as fh:
        for line in fh:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "pfd":
                ports = words[2:]
                break
        else:
            raise spice.BenchError("the netlist has no .subckt pfd: FB has no load")
    known = {"REF": "0", "FB": "fb", "VDD": "vddp", "VSS": "0"}
    missing = set(known) - {p.upper() for p in ports}
    if missing:
        raise spice.BenchError(f"pfd has no port {', '.join(sorted(missing))}")
    nodes = [known.get(p.upper(), f"pfd_{p.lower()}") for p in ports]
    return f"VDDP vddp 0 {vdd}\nxpfd {' '.join(nodes)} pfd\n"


def driver_delay(vdd):
    """Rise and fall delay of the logic's driver, from a deck of its own so that the divider's
    runs stay alike up to their first change."""
    h = vdd / 2
    deck = "\n".join([
        spice.deck_head("div bench: driver delay"), spice.drivers(),
        f"VDDC vddc 0 {vdd}",
        f"VPR prs 0 PULSE(0 {vdd} 1n {T_EDGE:.3e} {T_EDGE:.3e} 2n 4n)",
        "xpr prs pr vddc 0 ctl_drv",
        ".tran 2p 5n",
        ".control",
        "run",
        f"meas tran d_rise trig v(prs) val={h} rise=1 targ v(pr) val={h} rise=1",
        f"meas tran d_fall trig v(prs) val={h} fall=1 targ v(pr) val={h} fall=1",
        "quit",
        ".endc",
        ".end"]) + "\n"
    delay = spice.measures(spice.run(deck, "drivers"), ["d_rise", "d_fall"])
    if min(delay.values()) <= 0:
        raise spice.BenchError("driver delay is not positive")
    return delay


def div_deck(title, f, vdd, tstop, p_points, out):
    """CKV at f through the restorer's stages, P3..P0 from PWL points through the logic's
    drivers, FB loaded by the detector."""
    t = 1.0 / f
    lines = [spice.deck_head(title), spice.drivers(),
             f"VDDD vddd 0 {vdd}",
             f"VDDC vddc 0 {vdd}",
             f"VCK ckvs 0 PULSE(0 {vdd} {t:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
             f"{t / 2 - T_EDGE:.6e} {t:.6e})",
             "xck ckvs ckv vddc 0 ckv_drv"]
    for name, pts in zip(("p3", "p2", "p1", "p0"), p_points):
        lines.append(f"V{name} {name}s 0 {pwl(pts)}")
        lines.append(f"xd{name} {name}s {name} vddc 0 ctl_drv")
    lines += ["XD ckv p3 p2 p1 p0 fb vddd 0 div",
              fb_load(spice.env("NETLIST"), vdd)]
    lines += [f".tran {t / 20:.4e} {tstop:.6e} 0 {t / 25:.4e}",
              ".control",
              "run",
              "set wr_singlescale",
              f"wrdata {out} v(ckv) v(fb) i(VDDD) v(p3) v(p2) v(p1) v(p0)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def const_points(m, vdd):
    return [[(0.0, vdd * b)] for b in bits(m)]


def waves(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 10 or a.shape[1] != 8:
        raise spice.BenchError(f"{path}: no data")
    return a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4:8].T


def run_at(f, seq, vdd, tag, label):
    """Divide the whole sequence at CKV frequency f. Returns a result dict (errors counted,
    never raised: a wrong division is a result; a failed simulation raises)."""
    d = spice.run_dir()
    t = 1.0 / f
    m0 = seq[0]
    print(f"{label}: {f / 1e9:.3f} GHz, {len(seq)} moduli")

    # phase run: constant modulus m0
    pre_stop = 2e-9 + (WARM + 6) * m0 * t
    out = os.path.join(d, f"{tag}_pre.dat")
    spice.run(div_deck(f"div phase run {f / 1e9:.4f} GHz", f, vdd, pre_stop,
                       const_points(m0, vdd), out), f"{tag}_pre")
    delay = DELAY
    tt, ck, fb, _, _ = waves(out)
    rises = measure.edges(tt, fb, vdd / 2)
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

    # expected modulus of the period that starts at rising edge k0 + i; seq[i] is written after
    # edge k0 + i
    exp = [m0] * LATENCY + list(seq)
    pred = [r0]
    for m in exp:
        pred.append(pred[-1] + m * t)

    # P schedule at the pins; each source moves its driver's delay earlier
    pts = [[(0.0, vdd * b)] for b in bits(m0)]
    cur = bits(m0)
    timing = []
    for i in range(1, len(seq)):
        late = (i % 2 == 0)
        tc = (pred[i + 1] - t) if late else (pred[i] + T_EARLY)
        new = bits(seq[i])
        if new != cur:
            timing.append((i, late, tc))
        for b in range(4):
            if new[b] != cur[b]:
                ts = tc - (delay["d_rise"] if new[b] else delay["d_fall"]) - LAG[0] - T_EDGE / 2
                pts[b].append((ts, vdd * cur[b]))
                pts[b].append((ts + T_EDGE, vdd * new[b]))
        cur = new

    tstop = pred[-1] + 2.5 * t
    out = os.path.join(d, f"{tag}.dat")
    spice.run(div_deck(f"div sequence {f / 1e9:.4f} GHz", f, vdd, tstop, pts, out), tag)
    tt, ck, fb, idd, pins = waves(out)
    os.remove(out)
    rises = measure.edges(tt, fb, vdd / 2)
    falls = measure.edges(tt, fb, vdd / 2, rising=False)
    ck_r = measure.edges(tt, ck, vdd / 2)

    # count CKV edges in periods k0 .. k0 + len(exp) - 1
    if len(rises) <= k0 or abs(rises[k0] - r0) > 0.1 * t:
        res["why"] = "the main run left the phase run before the first change"
        res["errors"] = len(exp)
        return res
    errors, wrong = 0, []
    for i, m in enumerate(exp):
        k = k0 + i
        if k + 1 >= len(rises):
            errors += len(exp) - i
            wrong.append((i, m, None))
            break
        n = int(np.count_nonzero((ck_r >= rises[k]) & (ck_r < rises[k + 1])))
        if n != m:
            errors += 1
            wrong.append((i, m, n))
    res.update(errors=errors, periods=len(exp), ok=(errors == 0), wrong=wrong[:6])

    # change timing at the pins against FB's edges, while the division is right
    if errors == 0:
        moved = np.sort(np.concatenate([measure.edges(tt, p, vdd / 2, rising=r)
                                        for p in pins for r in (True, False)]))
        early, lates, lag = [], [], []
        for i, late, tc in timing:
            at = moved[np.argmin(np.abs(moved - tc))]
            if abs(at - tc) > 0.5 * t:
                raise spice.BenchError(f"{tag}: P did not move near {tc:.4g} s")
            lag.append(at - tc)
            if late:
                lates.append(rises[k0 + i + 1] - at)
            else:
                early.append(at - rises[k0 + i])
        res["early_ps"] = (1e12 * min(early), 1e12 * max(early))
        res["late_ps"] = (1e12 * min(lates), 1e12 * max(lates))
        res["lag"] = float(np.mean(lag))

    # FB high time and power over the sequence, from the first change on
    highs = [(r, w / t) for r, w in zip(rises[k0:], measure.high_times(rises[k0:], falls))]
    res["fb_high_min"] = measure.worst(highs, "min")[0]
    sel = tt >= r0
    res["power_mw"] = 1e3 * vdd * -np.trapezoid(idd[sel], tt[sel]) / (tt[sel][-1] - tt[sel][0])
    return res


def ring_top(vdd):
    """The ring's highest frequency: band 31, VCTRL = VDD - 0.4 V, IREF from the bias block, CKV
    loaded by its next stages as in the osc bench; 50 steps a cycle at about 3 GHz."""
    d = spice.run_dir()
    out = os.path.join(d, "ring.dat")
    deck = "\n".join([
        spice.deck_head("div bench: ring top (band 31, VCTRL = VDD - 0.4 V)"),
        f"VDDR vddr 0 {vdd}",
        f"VCT vctrl 0 {vdd - 0.4}",
        "XB ircp iref vddr 0 bias",
        "XV vctrl vddr vddr vddr vddr vddr iref ckv vddr 0 vco",
        "XD ckv vddr 0 vddr 0 fb vddr 0 div",
        "xmux 0 ckv 0 0 0 vddr ack out vddr 0 mux",
        "CL out 0 1p",
        ".tran 5p 60n 0 6p",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {out} v(ckv)",
        "quit",
        ".endc",
        ".end"]) + "\n"
    spice.run(deck, "ring")
    t, (v,) = spice.wrdata(out)
    os.remove(out)
    r = measure.edges(t, v, vdd / 2)
    r = r[r > 30e-9]
    if len(r) < 20:
        raise spice.BenchError(f"ring run: only {len(r)} CKV edges after 30 ns; the ring did not run")
    per = np.diff(r)
    if np.std(per) > 0.02 * np.mean(per):
        raise spice.BenchError("ring run: CKV period not steady after 30 ns")
    return measure.frequency(r)


def main():
    c = spice.corner()
    vdd = c["vdd"]
    seq = sequence()
    label = f"div {c['name']}"
    spice.note(f"{label}: {len(seq)} moduli, {len(seq) - 1} changes, latency {LATENCY}; "
               "figures from the schematic (transistors with wire loads)")

    DELAY.update(driver_delay(vdd))
    r1 = run_at(F_LOW, seq, vdd, "f1g", label)
    if r1["errors"] is None:
        raise spice.BenchError(f"1.0 GHz: {r1.get('why')}")
    msg = f"1.0 GHz: {r1['errors']} wrong of {r1['periods']} periods {r1.get('wrong', '')}"
    if "early_ps" in r1:
        msg += (" ; P moved {:.0f} to {:.0f} ps after FB's rising edge, or {:.0f} to {:.0f} ps before"
                " the next".format(*r1["early_ps"], *r1["late_ps"]))
    spice.note(msg)
    LAG[0] += r1.get("lag", 0.0)

    # geometric bisection of the highest frequency at which the whole sequence divides right
    lo, hi = F_LOW, F_HIGH
    if not r1["ok"]:
        raise spice.BenchError("the divider fails at 1.0 GHz: no fmax to bisect")
    rh = run_at(hi, seq[:SCREEN], vdd, "fhis", label)
    if rh["ok"]:
        rh = run_at(hi, seq, vdd, "fhi", label)
    spice.note(f"{hi / 1e9:.3f} GHz: {'right' if rh['ok'] else 'wrong'} ({rh.get('why', rh.get('errors'))})")
    if rh["ok"]:
        spice.note("the divider is right at the upper bracket: fmax is at least that")
        lo = hi
    else:
        for n in range(N_BISECT):
            f = np.sqrt(lo * hi)
            r = run_at(f, seq[:SCREEN], vdd, f"b{n}s", label)
            if r["ok"]:
                r = run_at(f, seq, vdd, f"b{n}", label)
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

    print(f"{label}: ring top")
    fr = ring_top(vdd)
    spice.note(f"ring top (band 31, VCTRL {vdd - 0.4:.2f} V): {fr / 1e9:.4f} GHz")
    spice.figure("ring_top_ghz", fr / 1e9)
    spice.figure("fmax_ratio", fmax / fr)


if __name__ == "__main__":
    spice.main(main)
