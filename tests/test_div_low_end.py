"""Divider bench at the ring's floor: the period count, the schedule, the floor's period, the temperature"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import div  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

T = 2.5e-9
LAG = 0.6e-9


def record(divisions, extra=3, start=4):
    """CKV rising every T from T/2 and FB rising LAG after the CKV edge that closes each division,
    the first FB rise after CKV edge start."""
    ckv = T / 2 + T * np.arange(start + sum(divisions) + extra)
    edges = start + np.concatenate([[0], np.cumsum(divisions)])
    return ckv, ckv[edges] + LAG


def main():
    c = Checks("div low end")

    # a right record: every period holds its modulus
    print("div low end: the period count on records with known answers")
    moduli = [5, 5, 6, 6, 12, 12, 5]
    ckv, fb = record(moduli)
    c.check("right divisions: none wrong", div.wrong_periods(ckv, fb, moduli) == [])

    # one period of 11 where 12 was due, and the one after it 13 (a swallow moved)
    ckv, fb = record([5, 11, 13, 6])
    got = div.wrong_periods(ckv, fb, [5, 12, 12, 6])
    c.check("11 instead of 12 is caught, then 13", got == [(1, 12, 11), (2, 12, 13)], f"({got})")
    ckv, fb = record([5, 12, 12, 6])
    got = div.wrong_periods(ckv, fb, [5, 11, 12, 6])
    c.check("12 where 11 was due is caught", got == [(1, 11, 12)], f"({got})")
    ckv, fb = record([6, 5])
    got = div.wrong_periods(ckv, fb, [5, 6])
    c.check("two swapped periods are both caught", got == [(0, 5, 6), (1, 6, 5)], f"({got})")

    # FB that stops: the periods it never closes are wrong
    ckv, fb = record([5, 5, 5, 5])
    got = div.wrong_periods(ckv, fb[:3], [5, 5, 5, 5])
    c.check("FB stops after two periods: the last two wrong", got == [(2, 5, None), (3, 5, None)], f"({got})")

    # a glitch on FB splits a period
    ckv, fb = record([7, 7])
    fb = np.sort(np.append(fb, fb[0] + 3.2 * T))
    got = div.wrong_periods(ckv, fb, [7, 7])
    c.check("a glitch on FB splits the first period", got[:1] == [(0, 7, 3)] and len(got) == 2, f"({got})")

    # records that can't be judged
    ckv, fb = record([5, 6, 7])
    short = ckv[:4 + 18 + 1]
    c.raises("CKV ends on the edge that closes the last period", lambda: div.wrong_periods(short, fb, [5, 6, 7]),
             spice.BenchError)
    c.check("one CKV period more is enough", div.wrong_periods(ckv[:4 + 18 + 2], fb, [5, 6, 7]) == [])
    ckv, fb = record([5, 6, 7])
    c.raises("no CKV edges", lambda: div.wrong_periods([], fb, [5, 6, 7]), spice.BenchError)
    c.raises("no FB edges", lambda: div.wrong_periods(ckv, [], [5, 6, 7]), spice.BenchError)
    c.raises("no moduli", lambda: div.wrong_periods(ckv, fb, []), spice.BenchError)
    c.raises("a modulus that is not a count", lambda: div.wrong_periods(ckv, fb, [5, 6.5, 7]), spice.BenchError)
    c.raises("CKV edges out of order", lambda: div.wrong_periods(ckv[::-1], fb, [5, 6, 7]), spice.BenchError)
    bad = fb.copy()
    bad[1] = np.nan
    c.raises("an FB edge that is not a number", lambda: div.wrong_periods(ckv, bad, [5, 6, 7]), spice.BenchError)

    # the sequence: every modulus for LOW_HOLD periods, up and back to the first
    print("div low end: the sequence and its schedule")
    seq = div.low_sequence()
    c.check("every modulus 5 to 12, LOW_HOLD periods each",
            all(seq.count(m) == div.LOW_HOLD for m in range(6, 13)) and seq[:div.LOW_HOLD] == [5] * div.LOW_HOLD)
    c.check("up by one, then back to 5", seq[-1] == 5 and max(seq) == 12 and
            all(b - a in (0, 1) for a, b in zip(seq, seq[1:-div.LOW_HOLD])))

    # the schedule: each change LOW_CHANGE periods after the predicted rise, divided one period later
    vdd = 1.8
    delay = {(b, v): (90e-12 if v else 120e-12) for b in range(4) for v in (0, 1)}
    r0 = 40e-9
    pts, pred, exp = div.low_schedule(seq, r0, T, vdd, delay)
    c.check("the period after r0 holds the first modulus, then the sequence",
            exp == [seq[0]] + seq and len(pred) == len(exp) + 1)
    c.check("predicted rises follow the moduli", np.allclose(np.diff(pred), np.array(exp) * T, rtol=0, atol=1e-15))
    ok, where = True, []
    for b in range(4):
        for (t0, v0), (t1, v1) in zip(pts[b][1::2], pts[b][2::2]):
            level = 1 if v1 > v0 else 0
            at = t0 + div.T_EDGE / 2 + delay[(b, level)]
            k = int(np.searchsorted(pred, at)) - 1
            after, before = at - pred[k], pred[k + 1] - at
            where.append(after / T)
            ok &= abs(after - div.LOW_CHANGE * T) < 1e-15 and before >= 1.5 * T - 1e-15
    c.check(f"every change at the pins {div.LOW_CHANGE} CKV periods after a rise, 1.5 or more before the next",
            ok and len(where) > 0, f"({len(where)} pin moves)")
    levels = [[v for _, v in p] for p in pts]
    final = [round(lv[-1] / vdd) for lv in levels]
    c.check("P ends at the last modulus", final == div.bits(seq[-1]), f"({final})")

    # the floor run's period: median spacing after the first edge; too few edges give none
    print("div low end: the ring floor's first run")
    edges = 3e-9 + 20e-9 * np.arange(6)
    edges[1] += 4e-9
    got = div.floor_period(edges, 4)
    c.check(f"a 50 MHz ring with a late first edge reads 20 ns ({got * 1e9:.3f})", abs(got - 20e-9) < 1e-15)
    c.check("three edges are too few", div.floor_period(edges[:3], 4) is None)
    c.raises("garbled edges fail", lambda: div.floor_period(edges[::-1], 4), spice.BenchError)

    # the floor: the slowest period from the second on, whichever way the period drifts
    for name, per in (("shortening", [4.0, 3.8, 3.6, 3.5, 3.4]), ("lengthening", [3.0, 3.2, 3.4, 3.5, 3.6])):
        edges = 1e-9 + np.concatenate([[0.0], np.cumsum(per)]) * 1e-9
        f, first, last, shortest = div.floor_frequency(edges, 6)
        want = 1e9 / max(per[1:])
        c.check(f"{name} periods: the floor is the slowest after the first ({f / 1e6:.2f} MHz)",
                abs(f / want - 1) < 1e-12 and abs(first - per[1] * 1e-9) < 1e-18
                and abs(last - per[-1] * 1e-9) < 1e-18 and abs(shortest - min(per[1:]) * 1e-9) < 1e-18)
    c.raises("fewer edges than asked fail", lambda: div.floor_frequency(edges, 7), spice.BenchError)
    c.raises("no edges fail", lambda: div.floor_frequency([], 6), spice.BenchError)
    c.raises("garbled floor edges fail", lambda: div.floor_frequency(edges[::-1], 6), spice.BenchError)

    # FB's rise near its predicted place
    rises = [10e-9, 20e-9, 30e-9]
    c.check("the rise at 20 ns is found 0.4 ns off", div.first_rise(rises, 20.4e-9, 0.5e-9) == 1)
    c.check("none within 0.5 ns of 25 ns", div.first_rise(rises, 25e-9, 0.5e-9) is None)

    # the temperature a deck ran at, read back from its log
    print("div low end: the deck's temperature read back")
    log = "Doing analysis at TEMP = 125.000000\ndeck_temp           =  1.250000e+02\n"
    c.check("125 C read back", div.deck_temperature(log, 125.0) == 125.0)
    c.raises("a deck at 125 C meant for -40 C fails", lambda: div.deck_temperature(log, -40.0), spice.BenchError)
    c.raises("a log without the read-back fails", lambda: div.deck_temperature("TEMP = 27\n", 27.0),
             spice.BenchError)
    c.check("the probe and its read-back are in the low-end deck's lines",
            any("temper" in ln for ln in div.temperature_probe()) and
            div.temperature_read()[0].startswith("meas tran deck_temp"))

    # the phase run's latch check: FB low (latch open) near a pin's crossing
    print("div low end: the phase run's latch check")
    t = np.linspace(0, 10e-9, 10001)
    fb = np.where((t > 4e-9) & (t < 5e-9), 0.0, 1.8)
    c.check("a crossing inside FB's low time is in the open latch", div.latch_open(t, fb, 1.8, [4.5e-9], 0.25e-9))
    c.check("one 0.2 ns before FB falls is too", div.latch_open(t, fb, 1.8, [3.8e-9], 0.25e-9))
    c.check("crossings well clear of it are not", not div.latch_open(t, fb, 1.8, [2e-9, 7e-9], 0.25e-9))
    c.raises("a crossing outside the record fails", lambda: div.latch_open(t, fb, 1.8, [12e-9], 0.25e-9),
             spice.BenchError)
    c.finish()


if __name__ == "__main__":
    main()
