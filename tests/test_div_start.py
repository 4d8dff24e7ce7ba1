"""Divider bench: FB's start edge and delay, the schedule placed from them, the count and the judge"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import div  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

VDD = 1.8
PIN = {(b, v): (45e-12 if v else 67e-12) for b in range(4) for v in (0, 1)}


def fb_rises(first, t, lag, periods):
    """FB rising lag after CKV edge first, then after the edge that closes each of periods."""
    edges = first + np.concatenate([[0], np.cumsum(periods)])
    return div.ckv_edge(edges, t) + lag


def ckv_rises(t, count):
    return div.ckv_edge(np.arange(count), t)


def pin_crossings(pts, delay):
    """Each move of the PWL points at the pins: its source's mid-level plus its pin's delay."""
    out = []
    for b, p in enumerate(pts):
        for (t0, v0), (_, v1) in zip(p[1::2], p[2::2]):
            level = 1 if v1 > v0 else 0
            out.append((t0 + div.T_EDGE / 2 + delay[(b, level)], b, level))
    return sorted(out, key=lambda x: (round(x[0] / 1e-15), x[1]))


def main():
    c = Checks("div start")

    # known answer: rise WARM on CKV edge 25, 391 ps behind it, at 1 GHz
    print("div start: FB's start edge and delay from a run at one modulus")
    t = 1e-9
    rises = fb_rises(5, t, 391e-12, [5] * 8)
    for guess in (391e-12, 450e-12, 340e-12):
        st = div.start_edge(rises, t, 5, guess)
        c.check(f"rise {div.WARM} on edge 25, 391 ps, from an expected {guess * 1e12:.0f} ps",
                st.get("edge") == 25 and abs(st["delay"] - 391e-12) < 1e-15, f"({st})")

    # a delay longer than the period: the expected one tells the edge
    t3 = 1 / 3.0e9
    st = div.start_edge(fb_rises(5, t3, 420e-12, [5] * 6), t3, 5, 391e-12)
    c.check("3 GHz, 420 ps behind edge 25 (1.26 periods): edge 25, not 26",
            st.get("edge") == 25 and abs(st["delay"] - 420e-12) < 1e-15, f"({st})")

    # a start later by 1 and by 4 CKV periods, and earlier by 3: found, and the schedule placed on it
    seq = div.sequence()[:div.SCREEN]
    for shift in (1, 4, -3):
        for f in (1.0e9, 3.0e9):
            tp = 1 / f
            lag = 391e-12 if f < 2e9 else 415e-12
            start = div.start_edge(fb_rises(5 + shift, tp, lag, [5] * 6), tp, 5, 391e-12)
            name = f"{f / 1e9:.0f} GHz, start {shift:+d} CKV periods"
            c.check(f"{name}: edge {25 + shift}", start.get("edge") == 25 + shift, f"({start})")
            if "edge" not in start:
                continue
            r0 = div.ckv_edge(start["edge"], tp) + start["delay"]
            pts, pred, exp, moves = div.sequence_schedule(seq, r0, tp, VDD, PIN)
            run = fb_rises(5 + shift, tp, lag, [5] * div.WARM + exp)
            c.check(f"{name}: the predicted rises are the run's",
                    np.max(np.abs(np.array(pred) - run[div.WARM:])) < 1e-15)
            crossings = pin_crossings(pts, PIN)
            ordered = sorted(moves, key=lambda m: (round(m[2] / 1e-15), m[3]))
            c.check(f"{name}: each pin move at its change's time",
                    len(crossings) == len(moves) and
                    all(abs(at - mv[2]) < 1e-15 and b == mv[3] and level == mv[4]
                        for (at, b, level), mv in zip(crossings, ordered)))
            early, lead, off = div.change_offsets(ordered, [x[0] for x in crossings], run, div.WARM, tp)
            c.check(f"{name}: every change T_EARLY after its rise or LEAD periods before the next",
                    off < 1e-15 and len(early) > 5 and len(lead) > 5, f"(off {off * 1e12:.3g} ps)")
            ck = ckv_rises(tp, 5 + shift + div.WARM * 5 + sum(exp) + 3)
            c.check(f"{name}: every period counts its modulus", div.sequence_wrong(ck, run, div.WARM, exp) == (0, []))

            # the same run judged on the phase run's edge: every change a whole period off
            r_phase = div.ckv_edge(25, tp) + start["delay"]
            _, _, _, moves_phase = div.sequence_schedule(seq, r_phase, tp, VDD, PIN)
            _, _, off = div.change_offsets(moves_phase, [m[2] for m in moves_phase], run, div.WARM, tp)
            c.check(f"{name}: a schedule on the phase run's edge reads {abs(shift)} periods off",
                    abs(off - abs(shift) * tp) < 1e-15, f"({off / tp:.3f} periods)")

    # a miscount: 11 for 12 before rise WARM, a period of 13, FB off its edge
    print("div start: miscounts and rises off their edges")
    rises = fb_rises(3, t, 391e-12, [12, 12, 11, 12, 12])
    st = div.start_edge(rises, t, 12, 391e-12)
    c.check("at modulus 12, a period of 11 before rise WARM: no start", "why" in st, f"({st.get('why')})")
    st = div.start_edge(fb_rises(3, t, 391e-12, [12, 13, 12, 12, 12]), t, 12, 391e-12)
    c.check("a period of 13: no start", "why" in st)
    st = div.start_edge(fb_rises(3, t, 391e-12, [11, 12, 12, 12, 12]), t, 12, 391e-12)
    c.check("a first period of 11, before the three judged: start on edge 50", st.get("edge") == 50, f"({st})")
    for off, ok in ((0.3, False), (-0.3, False), (0.2, True)):
        st = div.start_edge(fb_rises(5, t, 391e-12 + off * t, [5] * 6), t, 5, 391e-12)
        c.check(f"every rise {off:+.1f} periods off the expected delay: {'a start' if ok else 'off its edge'}",
                ("edge" in st) == ok, f"({st})")
    rises = fb_rises(5, t, 391e-12, [5] * 6)
    rises[div.WARM] += 0.3 * t
    c.check("rise WARM alone 0.3 periods late: no start", "why" in div.start_edge(rises, t, 5, 391e-12))

    # the count of a sequence run: 11 where 12 was due, and FB that stops
    exp = [5, 5, 12, 12, 6]
    ck = ckv_rises(t, 200)
    got = div.sequence_wrong(ck, fb_rises(5, t, 391e-12, [5] * div.WARM + [5, 5, 11, 13, 6]), div.WARM, exp)
    c.check("a period of 11 for 12, then 13: both wrong", got == (2, [(2, 12, 11), (3, 12, 13)]), f"({got})")
    got = div.sequence_wrong(ck, fb_rises(5, t, 391e-12, [5] * div.WARM + [5, 12, 5, 12, 6]), div.WARM, exp)
    c.check("12 and 5 swapped: both wrong", got == (2, [(1, 5, 12), (2, 12, 5)]), f"({got})")
    got = div.sequence_wrong(ck, fb_rises(5, t, 391e-12, [5] * div.WARM + [5, 5]), div.WARM, exp)
    c.check("FB stops after two periods: three errors", got == (3, [(2, 12, None)]), f"({got})")

    # the judge: the worst offset, early or late, in both orders
    print("div start: a change off its schedule")
    run = fb_rises(5, t, 391e-12, [5] * 10)
    moves = [(1, False, 0.0, 0, 1), (2, True, 0.0, 1, 0)]
    for e_off, l_off in ((11e-12, 3e-12), (3e-12, -11e-12)):
        at = [run[div.WARM + 1] + div.T_EARLY + e_off, run[div.WARM + 3] - div.LEAD * t + l_off]
        early, lead, off = div.change_offsets(moves, at, run, div.WARM, t)
        c.check(f"early {e_off * 1e12:+.0f} ps, late {l_off * 1e12:+.0f} ps: 11 ps off, over TIME_TOL",
                abs(off - 11e-12) < 1e-16 and off > div.TIME_TOL and abs(early[0] - div.T_EARLY - e_off) < 1e-16
                and abs(lead[0] - div.LEAD * t + l_off) < 1e-16, f"({off * 1e12:.3f} ps)")

    # records that can't be judged
    print("div start: garbled or missing records")
    good = fb_rises(5, t, 391e-12, [5] * 6)
    bad = good.copy()
    bad[2] = np.nan
    c.raises("an FB rise not a number fails", lambda: div.start_edge(bad, t, 5, 391e-12), spice.BenchError)
    c.raises("FB's rises out of order fail", lambda: div.start_edge(good[::-1], t, 5, 391e-12), spice.BenchError)
    c.raises("rises in two dimensions fail", lambda: div.start_edge(np.vstack([good, good]), t, 5, 391e-12),
             spice.BenchError)
    c.raises("no record fails", lambda: div.start_edge(None, t, 5, 391e-12), spice.BenchError)
    c.raises("no expected delay fails", lambda: div.start_edge(good, t, 5, np.nan), spice.BenchError)
    c.raises("no CKV period fails", lambda: div.start_edge(good, 0.0, 5, 391e-12), spice.BenchError)
    c.check("no FB rise: no start", "why" in div.start_edge([], t, 5, 391e-12))
    c.check("rises up to WARM - 1 only: no start", "why" in div.start_edge(good[:div.WARM], t, 5, 391e-12))
    c.raises("no CKV edges fail the count", lambda: div.sequence_wrong([], good, div.WARM, [5]), spice.BenchError)
    c.raises("an FB rise not a number fails the count", lambda: div.sequence_wrong(ck, bad, div.WARM, [5]),
             spice.BenchError)
    c.raises("a change without its crossing fails", lambda: div.change_offsets(moves, [1e-9], run, div.WARM, t),
             spice.BenchError)
    c.raises("a crossing not a number fails", lambda: div.change_offsets(moves, [np.nan, 1e-9], run, div.WARM, t),
             spice.BenchError)
    c.raises("a change past FB's last rise fails",
             lambda: div.change_offsets([(9, True, 0.0, 0, 1)], [1e-9], run, div.WARM, t), spice.BenchError)

    # the phase run made again: its moves PHASE_MOVE periods after rise WARM + 1, however many came
    print("div start: the phase run's moves when it runs again")
    rises = fb_rises(5, t, 391e-12, [5] * 12)
    want = rises[div.WARM + 1] + div.PHASE_MOVE * t
    for t_move, n in ((37e-9, 7), (22e-9, 4), (45e-9, 8)):
        got = div.phase_move(rises, t_move, t, 5)
        c.check(f"moves at {t_move * 1e9:.0f} ns after {n} rises: again at {want * 1e9:.3f} ns",
                np.count_nonzero(rises < t_move) == n and abs(got - want) < 1e-15, f"({got * 1e9:.3f})")
    c.raises("no rise before the moves fails", lambda: div.phase_move(rises, 5e-9, t, 5), spice.BenchError)
    c.raises("garbled rises fail", lambda: div.phase_move(rises[::-1], 37e-9, t, 5), spice.BenchError)
    c.finish()


if __name__ == "__main__":
    main()
