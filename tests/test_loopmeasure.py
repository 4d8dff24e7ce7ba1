"""Tests of the closed-loop measurements and the reference stimulus"""
import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopdeck  # noqa: E402
import loopmeasure  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

Error = loopmeasure.MeasureError
T = 10e-9


def clock(first, count, period=T, last_high=True):
    """Edges of a 50% clock that stops after count rising edges, high or low."""
    rises = first + period * np.arange(count)
    falls = rises + period / 2
    if last_high:
        falls = falls[:-1]
    return rises, falls


def waveform(rises, falls, stop, vdd=1.8, edge=100e-12, step=10e-12):
    """The clock sampled as a PWL source would make it."""
    pwl = loopdeck.square_pwl(rises, falls, vdd, edge, end=stop)
    values = np.array(pwl.split(), dtype=float).reshape(-1, 2)
    t = np.arange(0, stop, step)
    return t, np.interp(t, values[:, 0], values[:, 1])


class MissingEdge(unittest.TestCase):
    def test_stopped_high(self):
        rises, falls = clock(12e-9, 20, last_high=True)
        missing, period, level = loopmeasure.missing_edge(rises, falls)
        self.assertEqual(level, "high")
        self.assertAlmostEqual(period, T, delta=1e-15)
        self.assertAlmostEqual(missing, rises[-1] + T / 2, delta=1e-15)

    def test_stopped_low(self):
        rises, falls = clock(12e-9, 20, last_high=False)
        missing, _, level = loopmeasure.missing_edge(rises, falls)
        self.assertEqual(level, "low")
        self.assertAlmostEqual(missing, falls[-1] + T / 2, delta=1e-15)

    def test_periods_from_sampled_waveform(self):
        # REF stops high at 202 ns; first missing edge (a fall) at 207 ns; flag at 227 ns, freeze
        # at 219 ns: the later is 2.0 periods after it
        rises, falls = clock(12e-9, 20, last_high=True)
        t, v = waveform(rises, falls, 300e-9)
        r = measure.edges(t, v, 0.9)
        f = measure.edges(t, v, 0.9, rising=False)
        periods, d = loopmeasure.detect_periods(r, f, [227e-9], [219e-9])
        self.assertAlmostEqual(periods, 2.0, delta=1e-3)
        self.assertEqual(d["level"], "high")
        self.assertAlmostEqual(d["flag"], 227e-9, delta=1e-15)

    def test_stopped_low_counts_from_missing_rise(self):
        # REF stops low at 207 ns (last fall); first missing edge (a rise) at 212 ns
        rises, falls = clock(12e-9, 20, last_high=False)
        periods, d = loopmeasure.detect_periods(rises, falls, [237e-9], [230e-9])
        self.assertEqual(d["level"], "low")
        self.assertAlmostEqual(periods, 2.5, delta=1e-9)

    def test_later_of_flag_and_freeze_either_order(self):
        rises, falls = clock(12e-9, 20, last_high=True)
        a, _ = loopmeasure.detect_periods(rises, falls, [240e-9], [220e-9])
        b, _ = loopmeasure.detect_periods(rises, falls, [220e-9], [240e-9])
        self.assertAlmostEqual(a, 3.3, delta=1e-9)
        self.assertAlmostEqual(b, 3.3, delta=1e-9)

    def test_edges_before_the_stop_are_ignored(self):
        # a flag that rose while REF ran is not the flag of the stop
        rises, falls = clock(12e-9, 20, last_high=True)
        periods, d = loopmeasure.detect_periods(rises, falls, [100e-9, 227e-9], [219e-9])
        self.assertAlmostEqual(d["flag"], 227e-9, delta=1e-15)
        self.assertAlmostEqual(periods, 2.0, delta=1e-9)

    def test_no_flag_fails(self):
        rises, falls = clock(12e-9, 20)
        with self.assertRaises(Error):
            loopmeasure.detect_periods(rises, falls, [], [219e-9])
        with self.assertRaises(Error):
            loopmeasure.detect_periods(rises, falls, [100e-9], [219e-9])

    def test_garbled_reference_fails(self):
        rises, falls = clock(12e-9, 20)
        with self.assertRaises(Error):
            loopmeasure.detect_periods([], [], [227e-9], [219e-9])
        with self.assertRaises(Error):
            loopmeasure.detect_periods(np.r_[rises[:-1], np.nan], falls, [227e-9], [219e-9])
        with self.assertRaises(Error):
            loopmeasure.detect_periods(rises, [math.nan], [227e-9], [219e-9])
        with self.assertRaises(Error):
            loopmeasure.detect_periods(rises, falls, [math.nan], [219e-9])
        # two rising edges in a row
        with self.assertRaises(Error):
            loopmeasure.missing_edge(np.sort(np.r_[rises, 13e-9]), falls)


class MeanFrequency(unittest.TestCase):
    def test_known_ramp(self):
        # f(t) = 600 MHz + 1 MHz/us: mean over 1 to 2 us is f at 1.5 us within one cycle's share
        f0, slope = 600e6, 1e12
        k = np.arange(0, 1500)
        edges = (-f0 + np.sqrt(f0 ** 2 + 2 * slope * k)) / slope
        f = loopmeasure.mean_frequency(edges, 1e-6, 2e-6)
        self.assertAlmostEqual(f / (f0 + slope * 1.5e-6), 1, delta=3e-6)

    def test_constant(self):
        edges = np.arange(2000) / 600e6
        self.assertAlmostEqual(loopmeasure.mean_frequency(edges, 0.5e-6, 2e-6) / 600e6, 1, delta=1e-12)

    def test_too_few_edges_fail(self):
        with self.assertRaises(Error):
            loopmeasure.mean_frequency(np.arange(2000) / 600e6, 5e-6, 6e-6)
        with self.assertRaises(Error):
            loopmeasure.mean_frequency([], 0, 1e-6)
        with self.assertRaises(Error):
            loopmeasure.mean_frequency(np.r_[np.arange(100) / 600e6, np.nan], 0, 1e-6)


class Response(unittest.TestCase):
    zeta, fn = 0.5, 1e6

    def second_order(self, t):
        wn = 2 * math.pi * self.fn
        wd = wn * math.sqrt(1 - self.zeta ** 2)
        phi = math.acos(self.zeta)
        return 1 - np.exp(-self.zeta * wn * t) / math.sqrt(1 - self.zeta ** 2) * np.sin(wd * t + phi)

    def exact_settle(self, band=0.05):
        t = np.linspace(0, 20e-6, 2_000_001)
        outside = np.nonzero(np.abs(self.second_order(t) - 1) > band)[0]
        return t[outside[-1] + 1]

    def test_overshoot_and_settling(self):
        # 10 ns samples, as FB periods give them; a step from 600 to 612 MHz
        t = np.arange(1, 1000) * 10e-9
        x = 600e6 + 12e6 * self.second_order(t)
        settle, over = loopmeasure.step_figures(t, x, 600e6, 612e6)
        expected = math.exp(-math.pi * self.zeta / math.sqrt(1 - self.zeta ** 2))
        self.assertAlmostEqual(over, expected, delta=2e-3)
        self.assertAlmostEqual(settle, self.exact_settle(), delta=10e-9)

    def test_downward_step(self):
        t = np.arange(1, 1000) * 10e-9
        x = 612e6 - 12e6 * self.second_order(t)
        settle, over = loopmeasure.step_figures(t, x, 612e6, 600e6)
        self.assertAlmostEqual(over, 0.163, delta=2e-3)
        self.assertAlmostEqual(settle, self.exact_settle(), delta=10e-9)

    def test_period_frequency(self):
        fb = 1e-9 + np.arange(50) * 10e-9 * (1 + 0.01)
        t, x = loopmeasure.period_frequency(fb, 6, 0.0)
        self.assertTrue(np.allclose(x, 600e6 / 1.01, rtol=1e-9))
        self.assertAlmostEqual(t[0], fb[1], delta=1e-18)

    def test_unsettled_or_garbled_fail(self):
        t = np.arange(1, 30) * 10e-9
        with self.assertRaises(Error):
            loopmeasure.step_figures(t, 600e6 + 12e6 * self.second_order(t), 600e6, 612e6)
        x = 600e6 + 12e6 * self.second_order(np.arange(1, 1000) * 10e-9)
        x[5] = np.nan
        with self.assertRaises(Error):
            loopmeasure.step_figures(np.arange(1, 1000) * 10e-9, x, 600e6, 612e6)
        with self.assertRaises(Error):
            loopmeasure.step_figures([], [], 600e6, 612e6)
        with self.assertRaises(Error):
            loopmeasure.step_figures(t, np.ones_like(t), 1.0, 1.0)

    def test_relative_error(self):
        self.assertAlmostEqual(loopmeasure.relative_error_pct(1.1, 1.0), 10.0, delta=1e-9)
        self.assertAlmostEqual(loopmeasure.relative_error_pct(0.5, 1.0), 50.0, delta=1e-9)
        with self.assertRaises(Error):
            loopmeasure.relative_error_pct(1.0, 0.0)
        with self.assertRaises(Error):
            loopmeasure.relative_error_pct(math.nan, 1.0)


class Phase(unittest.TestCase):
    def test_lag_and_slip(self):
        ref = np.arange(100) * T
        fb = ref + 2e-9
        times, error = loopmeasure.phase_track(ref, fb, -1e-9, T)
        self.assertTrue(np.allclose(error, 2e-9))
        self.assertFalse(loopmeasure.cycle_slip(ref, fb, -1e-9, T))
        # FB falls behind by 0.15 ns a period: one whole period after 67 periods
        slipping = ref + 2e-9 + 0.15e-9 * np.arange(100)
        self.assertTrue(loopmeasure.cycle_slip(ref, slipping, -1e-9, T))

    def test_ahead_is_negative(self):
        ref = np.arange(100) * T
        _, error = loopmeasure.phase_track(ref, ref - 3e-9, -1e-9, T)
        self.assertTrue(np.allclose(error, -3e-9))

    def test_phase_settled(self):
        # 2 ns decaying with 0.3 us, about a 1 ps offset: within 20 ps of it after 0.3 ln(100) us
        ref = np.arange(400) * T
        fb = ref + 1e-12 - 2e-9 * np.exp(-ref / 0.3e-6)
        at, final = loopmeasure.phase_settled(ref, fb, -1e-9, T, 20e-12, 0.3e-6)
        self.assertAlmostEqual(final, 1e-12, delta=0.2e-12)
        self.assertAlmostEqual(at, 0.3e-6 * math.log(100), delta=T)
        # a lag settles the same
        at_lag, _ = loopmeasure.phase_settled(ref, ref + 2e-9 * np.exp(-ref / 0.3e-6), -1e-9, T, 20e-12,
                                              0.3e-6)
        self.assertAlmostEqual(at_lag, at, delta=T)
        with self.assertRaises(Error):
            loopmeasure.phase_settled(ref, fb, -1e-9, T, 20e-12, 3.5e-6)

    def test_phase_locked(self):
        # FB 4.8 ns behind REF at the first edge, decaying by 0.8 a period, and a dither of +-1.2 ns
        # on edges 30 to 59: within 2 ns from edge 4 (4.8 x 0.8^4 = 1.97 ns), within 1 ns only
        # from edge 60
        ref = np.arange(200) * T
        k = np.arange(200)
        fb = ref + 4.8e-9 * 0.8 ** k + np.where((k >= 30) & (k < 60), 1.2e-9 * np.where(k % 2, 1, -1), 0.0)
        self.assertAlmostEqual(loopmeasure.phase_locked(ref, fb, -1e-9, ref[-1], 2e-9), ref[4], delta=1e-15)
        self.assertAlmostEqual(loopmeasure.phase_locked(ref, fb, -1e-9, ref[-1], 1e-9), ref[60], delta=1e-15)
        # FB ahead locks the same
        ahead = ref - 4.8e-9 * 0.8 ** k
        self.assertAlmostEqual(loopmeasure.phase_locked(ref, ahead, -1e-9, ref[-1], 2e-9), ref[4], delta=1e-15)
        # a later excursion, either sign, moves the lock after it; the first edge counts from t0
        for sign in (1, -1):
            late = fb.copy()
            late[120] += sign * 2.5e-9
            self.assertAlmostEqual(loopmeasure.phase_locked(ref, late, -1e-9, ref[-1], 2e-9), ref[121],
                                   delta=1e-15)
        self.assertAlmostEqual(loopmeasure.phase_locked(ref, fb, ref[50] - 1e-9, ref[-1], 2e-9), ref[50],
                               delta=1e-15)

    def test_phase_locked_fails(self):
        ref = np.arange(200) * T
        fb = ref + 0.5e-9
        # a missing FB edge puts the nearest one a period away; the last REF edge outside fails
        missing = np.delete(fb, 150)
        self.assertAlmostEqual(loopmeasure.phase_locked(ref, missing, -1e-9, ref[-1], 2e-9), ref[151],
                               delta=1e-15)
        drifting = ref + 0.02e-9 * np.arange(200)
        with self.assertRaises(Error):
            loopmeasure.phase_locked(ref, drifting, -1e-9, ref[-1], 2e-9)
        bad = fb.copy()
        bad[10] = np.nan
        for args in ((ref, bad, -1e-9, ref[-1], 2e-9), (ref[::-1], fb, -1e-9, ref[-1], 2e-9),
                     (ref, fb, ref[-2], ref[-1], 2e-9), (ref, fb, -1e-9, ref[-1], 0.0),
                     (ref, fb[:2], -1e-9, ref[-1], 2e-9)):
            with self.assertRaises(Error):
                loopmeasure.phase_locked(*args)

    def test_phase_response(self):
        # 2 ns decaying with 0.2 us to a 1 ps offset: settled within 5% of the step after 0.2 ln(20) us
        ref = 5e-9 + np.arange(300) * T
        for sign in (1, -1):
            fb = ref + 1e-12 + sign * 2e-9 * np.exp(-(ref - ref[0]) / 0.2e-6)
            t, error, start, final = loopmeasure.phase_response(ref, fb, 0.0, T, 0.3e-6)
            self.assertAlmostEqual(start, 1e-12 + sign * 2e-9, delta=1e-15)
            self.assertAlmostEqual(final, 1e-12, delta=0.5e-12)
            self.assertAlmostEqual(t[0], ref[0], delta=1e-18)
            settle, over = loopmeasure.step_figures(t, error, start, final)
            self.assertAlmostEqual(settle - ref[0], 0.2e-6 * math.log(20), delta=T)
            self.assertAlmostEqual(over, 0, delta=1e-3)

    def test_phase_response_overshoot(self):
        # a lag that swings 30% past its final value before settling
        ref = np.arange(300) * T
        x = (ref - ref[0]) / 0.1e-6
        fb = ref + 3e-9 * np.exp(-x) * np.cos(1.2 * x)
        t, error, start, final = loopmeasure.phase_response(ref, fb, -1e-9, T, 0.3e-6)
        _, over = loopmeasure.step_figures(t, error, start, final)
        expected = -np.min(np.exp(-x) * np.cos(1.2 * x))
        self.assertAlmostEqual(over, expected, delta=0.02)

    def test_phase_response_short_or_garbled_fails(self):
        ref = np.arange(30) * T
        with self.assertRaises(Error):
            loopmeasure.phase_response(ref, ref + 1e-9, -1e-9, T, 0.3e-6)
        ref = np.arange(300) * T
        fb = ref + 1e-9
        fb[40] = np.nan
        with self.assertRaises(Error):
            loopmeasure.phase_response(ref, fb, -1e-9, T, 0.3e-6)

    def test_ambiguous_pairing_fails(self):
        ref = np.arange(100) * T
        with self.assertRaises(Error):
            loopmeasure.phase_track(ref, ref + 5e-9, -1e-9, T)
        with self.assertRaises(Error):
            loopmeasure.phase_track(ref, [], -1e-9, T)


class PinLoad(unittest.TestCase):
    """The mux's input load: charge into a pin over each rising edge of its voltage."""

    def pin(self, cap, period=1e-9, vdd=1.8, edge=60e-12, step=2e-12, cycles=8, offset=0.0):
        t = np.arange(0, cycles * period, step)
        phase = (t / period) % 1
        v = vdd * np.clip((phase - 0.25) / (edge / period), 0, 1)
        v = np.where(phase < 0.75, v, vdd * np.clip(1 - (phase - 0.75) / (edge / period), 0, 1))
        return t, cap * np.gradient(v, t) + offset, v

    def test_known_capacitance(self):
        for cap in (3.8e-15, 7.6e-15):
            t, i, v = self.pin(cap)
            q = loopdeck.edge_charge(t, i, v, 0.9, 0.25e-9)
            self.assertAlmostEqual(q / 1.8 / cap, 1, delta=0.02)

    def test_falling_edges_are_not_counted(self):
        # a pin whose current flows only while it falls has no rising-edge charge
        t, i, v = self.pin(5e-15)
        q = loopdeck.edge_charge(t, np.minimum(i, 0), v, 0.9, 0.25e-9)
        self.assertAlmostEqual(q, 0, delta=1e-18)

    def test_no_edge_or_garbled_fails(self):
        t = np.arange(0, 8e-9, 2e-12)
        with self.assertRaises(spice.BenchError):
            loopdeck.edge_charge(t, np.zeros_like(t), np.zeros_like(t), 0.9, 0.25e-9)
        t, i, v = self.pin(5e-15)
        v[100] = np.nan
        with self.assertRaises(Error):
            loopdeck.edge_charge(t, i, v, 0.9, 0.25e-9)


class Stimulus(unittest.TestCase):
    def test_reference_stops_at_level(self):
        rises, falls = loopdeck.ref_edges(12e-9, 100e-9, stop_high=True)
        self.assertGreater(rises[-1], falls[-1])
        self.assertAlmostEqual(rises[-1], 92e-9, delta=1e-15)
        rises, falls = loopdeck.ref_edges(12e-9, 100e-9, stop_high=False)
        self.assertGreater(falls[-1], rises[-1])
        self.assertAlmostEqual(falls[-1], 97e-9, delta=1e-15)

    def test_reference_frequency_step(self):
        rises, _ = loopdeck.ref_edges(0.0, 200e-9, step_at=100e-9, step_period=T / 1.01)
        spacing = np.diff(rises)
        self.assertTrue(np.allclose(spacing[:10], T))
        self.assertTrue(np.allclose(spacing[10:], T / 1.01))

    def test_pwl_has_real_edges_and_alternates(self):
        pwl = np.array(loopdeck.square_pwl([10e-9], [15e-9], 1.8, 100e-12).split(), dtype=float)
        self.assertEqual(list(pwl[2:6]), [9.95e-9, 0.0, 10.05e-9, 1.8])
        with self.assertRaises(spice.BenchError):
            loopdeck.square_pwl([10e-9, 12e-9], [15e-9], 1.8)


if __name__ == "__main__":
    unittest.main(verbosity=2)
