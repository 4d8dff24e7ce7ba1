"""plumsa tests of the lostref bench's ring search and run plan"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
sys.path.insert(0, HERE)
import loopdeck  # noqa: E402
import lostref  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

T = Checks("lostref plan")
check = T.check
MID = 0.9

# band maps at mid-supply (Hz): near the three corners' measured points, and a bent one
MAPS = {
    "tt": [58.6e6 * (b + 4.4) for b in range(32)],
    "ss": [67.5e6 * (b + 3.3) for b in range(32)],
    "ff": [67.0e6 * (b + 6.3) for b in range(32)],
    "bent": [300e6 + 2.2e6 * b * b for b in range(32)],
}


class Table:
    """A ring whose frequencies come from a table; counts its runs."""

    def __init__(self, table):
        self.runner, self.vdd, self.modulus, self.known, self.table, self.runs = None, 2 * MID, 6, {}, table, 0

    def freq(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.known:
            self.runs += 1
            self.known[key] = self.table[band]
        return self.known[key]


class Guessed(Table, lostref.Ring):
    pass


class Bisected(Table, loopdeck.Ring):
    pass


def search_matches_bisection():
    for name, table in MAPS.items():
        for target in (250e6, 601e6, 700e6, 999e6, 1.2e9, table[9], 5e9):
            ours, theirs = Guessed(table), Bisected(table)
            a, b = ours.band_nearest(target), theirs.band_nearest(target)
            check(f"{name} {target / 1e6:.1f} MHz: band {a} as bisection's {b}", a == b)
    for name in ("tt", "ss", "ff"):
        ours, theirs = Guessed(MAPS[name]), Bisected(MAPS[name])
        for target in (601e6, 999e6):
            ours.band_nearest(target)
            theirs.band_nearest(target)
        check(f"{name}: fewer ring runs for both ratios ({ours.runs} against {theirs.runs})", ours.runs < theirs.runs)


def guesses():
    check("first guess for 601 MHz is band 6", lostref.next_band({}, 601e6, -1, 32) == 6)
    check("a faster known band steps down", lostref.next_band({6: 824e6}, 601e6, -1, 6) == 2)
    check("a slower known band steps up", lostref.next_band({6: 597.5e6, 7: 655e6}, 999e6, 7, 32) == 13)
    check("interpolates inside the bracket", lostref.next_band({7: 655e6, 13: 1016e6}, 999e6, 7, 13) == 12)
    check("stays inside the bracket", lostref.next_band({3: 500e6, 5: 600e6}, 599.9e6, 3, 5) == 4)
    T.raises("a map that falls with the band fails", lambda: lostref.bracket({4: 700e6, 6: 650e6}, 680e6),
             spice.BenchError)


def spans():
    known = {(3, MID): 434e6, (7, MID): 655e6, (7, 1.3): 770e6}
    check("floor from the lower band", lostref.ring_floor(known, 5, MID) == 434e6)
    check("floor from the same band at lower VCTRL", lostref.ring_floor(known, 7, 1.3) == 655e6)
    check("floor from the band itself at mid left out", lostref.ring_floor(known, 7, MID) == 434e6)
    check("no floor below the lowest band", lostref.ring_floor(known, 2, MID) is None)
    check("full span with no floor", lostref.ring_span(None) == lostref.RING_SPAN)
    span = lostref.ring_span(434e6)
    check("span holds five periods at the floor and a margin", 5 / 434e6 + 1e-9 < span < 5 / 434e6 * 1.2 + 1e-9,
          f"({span * 1e9:.2f} ns)")


def steps():
    for lead, jump in ((7.11e-9, 2.11e-9), (3.87e-9, -1.13e-9), (8.9e-9, 3.9e-9), (0.5e-9, -4.5e-9), (5e-9, 0.0)):
        got = lostref.step_for_lead(lead)
        check(f"FB {lead * 1e9:.2f} ns ahead: REF steps {jump * 1e9:+.2f} ns", abs(got - jump) < 1e-15,
              f"({got * 1e9:+.3f} ns)")


def quiet_stop():
    period = lostref.PERIOD
    stop = lostref.quiet_stop()
    for late in (0, 1):
        closing = lostref.FIRST_RISE + (lostref.CLOSE_EDGE + late) * period + 0.3e-9
        for level in ("high", "low"):
            for jump in (-4.9e-9, -1.13e-9, 0.0, 2.11e-9, 4.9e-9):
                rises, falls = loopdeck.ref_edges(lostref.FIRST_RISE, stop, stop_high=level == "high")
                rises, falls = lostref.jumped(rises, falls, lostref.FIRST_RISE + 200e-9, jump)
                last = rises[-1] if level == "high" else falls[-1]
                lock = closing - jump + lostref.LOCK_CYCLES * period + 0.2e-9
                locked = last - lock
                check(f"closing {late} edge late, REF stopped {level}, step {jump * 1e9:+.2f} ns: "
                      f"{locked * 1e6:.4f} us locked", 1e-6 <= locked < 1e-6 + 3 * period)


def fit():
    mid = MID
    volts = [round(mid + dv, 4) for dv in lostref.FIT_OFFSETS]
    truth = [0.60e9 + 0.25e9 * (v - mid) + 0.04e9 * (v - mid) ** 2 for v in volts]
    got = lostref.ring_fit(volts, truth, mid)
    check("a quadratic ring is fitted exactly", abs(got["c0"] - 0.60) < 1e-9 and abs(got["c1"] - 0.25) < 1e-9
          and abs(got["c2"] - 0.04) < 1e-9 and got["resid_ppm"] < 1, f"({got['c0']:.4f} + {got['c1']:.4f} x)")
    check("the fit is about mid-supply", got["v0"] == mid)
    bumped = list(truth)
    bumped[2] *= 1.02
    T.raises("a fit that misses a run by 2% fails", lambda: lostref.ring_fit(volts, bumped, mid), spice.BenchError)
    T.raises("a ring that falls with VCTRL fails", lambda: lostref.ring_fit(volts, truth[::-1], mid),
             spice.BenchError)
    T.raises("a missing run fails", lambda: lostref.ring_fit(volts, truth[:3], mid), spice.BenchError)
    garbled = list(truth)
    garbled[1] = float("nan")
    T.raises("a garbled run fails", lambda: lostref.ring_fit(volts, garbled, mid), spice.BenchError)


def band_lines():
    t = np.linspace(0, 100e-9, 101)
    code = 13
    lines = [np.full(t.size, 1.8 * ((code >> k) & 1)) for k in (4, 3, 2, 1, 0)]
    check("band 13 read most significant line first", lostref.held_band(t, lines, 10e-9, 90e-9, 1.8) == 13)
    check("the lines the other way round read band 22", lostref.held_band(t, lines[::-1], 10e-9, 90e-9, 1.8) == 22)
    moved = [x.copy() for x in lines]
    moved[4][t > 60e-9] = 0.0
    check("a code that moves after the span still reads", lostref.held_band(t, moved, 10e-9, 55e-9, 1.8) == 13)
    T.raises("a code that moves inside the span fails", lambda: lostref.held_band(t, moved, 10e-9, 90e-9, 1.8),
             spice.BenchError)
    T.raises("a span outside the record fails", lambda: lostref.held_band(t, lines, 10e-9, 120e-9, 1.8),
             spice.BenchError)


def prediction():
    period = 10.042e-9
    ref = lostref.FIRST_RISE + (lostref.CLOSE_EDGE + 1) * lostref.PERIOD
    fb = [ref - 7.11e-9 - k * period for k in range(30, 0, -1)]
    probe = 205.5e-9
    lead, got = lostref.predict_lead(fb, probe)
    kept = [x for x in fb if x < probe]
    check("FB's period from the edges before the pause", abs(got - period) < 1e-15, f"({got * 1e9:.4f} ns)")
    check("lead at the closing extrapolated", abs(lead - 7.11e-9) < 1e-15, f"({lead * 1e9:.3f} ns)")
    fb2 = [ref - 3.87e-9 - k * 9.8e-9 for k in range(30, 0, -1)]
    lead2, _ = lostref.predict_lead(fb2, probe)
    check("a faster FB's lead", abs(lead2 - 3.87e-9) < 1e-15 and abs(lead - 7.11e-9) < 1e-15,
          f"({lead2 * 1e9:.3f} and {lead * 1e9:.3f} ns)")
    uneven = list(kept)
    uneven[-2] += 0.2e-9
    T.raises("an uneven FB fails", lambda: lostref.predict_lead(uneven, probe), spice.BenchError)
    T.raises("too few FB edges fail", lambda: lostref.predict_lead(kept[-3:], probe), spice.BenchError)


def stepped():
    at = lostref.FIRST_RISE + lostref.RELEASE_AFTER + lostref.JUMP_CYCLES * lostref.PERIOD
    rises, falls = loopdeck.ref_edges(lostref.FIRST_RISE, 400e-9, stop_high=True)
    for jump in (-4.9e-9, -1.13e-9, 0.0, 2.11e-9, 3.9e-9, 5e-9):
        want_r, want_f = lostref.jumped(rises, falls, at, jump)
        delays = (0.0,) + lostref.step_delays(jump)
        got_r, got_f = [], []
        for (r, f), delay in zip(lostref.stepped_groups(rises, falls, at), delays):
            got_r += [x + delay for x in r]
            got_f += [x + delay for x in f]
        same = len(got_r) == len(want_r) and len(got_f) == len(want_f) and \
            max(abs(a - b) for a, b in zip(sorted(got_r) + sorted(got_f), want_r + want_f)) < 1e-15
        check(f"stepped sources with a {jump * 1e9:+.2f} ns step give jumped()'s edges", same)
    T.raises("a step over half a period fails", lambda: lostref.step_delays(5.2e-9), spice.BenchError)
    lines = lostref.stepped_sources(rises, falls, at, 1.8, 400e-9).splitlines()
    check("three sources in series, the stepped two delayed",
          [x.split()[:3] for x in lines] == [["Vref", "REF_SRC", "REF_S1"], ["Vrefs1", "REF_S1", "REF_S2"],
                                              ["Vrefs2", "REF_S2", "0"]]
          and "td=" not in lines[0] and all(x.endswith("td=5.000000e-09") for x in lines[1:]))


def main():
    search_matches_bisection()
    guesses()
    spans()
    steps()
    quiet_stop()
    prediction()
    fit()
    band_lines()
    stepped()
    T.finish()


if __name__ == "__main__":
    main()
