"""Tests of the noise estimate's arithmetic."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402
import spice  # noqa: E402

QMAX = 100e-15
WHITE = 1e-22


def sine_isf(points, dc=0.0):
    x = np.arange(points) / points
    return x, (dc + np.sin(2 * math.pi * x)) / QMAX


class PhaseNoise(unittest.TestCase):

    def test_sine_isf_white_source(self):
        # Hajimiri and Lee: L = Gamma_rms^2 i^2/df / (2 qmax^2 w^2), Gamma_rms^2 = 1/2 for a sine:
        # 1e-22 A^2/Hz, qmax 100 fC, 1 MHz gives 6.333e-11, -101.98 dBc/Hz
        _, isf = sine_isf(64)
        white = np.full((1, 64), WHITE)
        lin = noise.isf_white(isf[None, :], white, 1e6)
        self.assertAlmostEqual(10 * math.log10(lin), -101.98, delta=0.05)
        lin10 = noise.isf_white(isf[None, :], white, 1e7)
        self.assertAlmostEqual(10 * math.log10(lin / lin10), 20.0, delta=1e-6)

    def test_sine_isf_random_walk(self):
        # the same answer from a simulated phase: white current through the ISF is a random walk
        # with variance (i^2/df / 2) isf_rms^2 t, and L = that rate / (2 w^2)
        rng = np.random.default_rng(7)
        steps, cycles, runs, period = 32, 100, 2000, 1e-9
        dt = period / steps
        _, isf = sine_isf(steps)
        current = rng.standard_normal((runs, cycles * steps)) * math.sqrt(WHITE / 2 / dt)
        phase = (current * np.tile(isf, cycles)).sum(axis=1) * dt
        rate = np.var(phase) / (cycles * period)
        w = 2 * math.pi * 1e6
        simulated = rate / w ** 2 / 2 * 2
        # rate / w^2 is the two-sided phase density at w; L is the single-sided one over 2
        expected = noise.isf_white(isf[None, :], np.full((1, steps), WHITE), 1e6)
        self.assertAlmostEqual(simulated / expected, 1.0, delta=0.1)

    def test_flicker_through_isf_dc(self):
        # flicker converts through the dc of the ISF: a sine alone gives none, an offset of 0.3
        # gives 0.09 F / (2 qmax^2 w^2)
        freq = np.array([1e5, 1e6])
        flick = np.tile((1e-18 / freq)[None, None, :], (1, 64, 1))
        _, isf = sine_isf(64)
        self.assertLess(np.max(noise.isf_flicker(isf[None, :], flick, freq)), 1e-20)
        _, isf = sine_isf(64, dc=0.3)
        lin = noise.isf_flicker(isf[None, :], flick, freq)
        want = 0.09 * (1e-18 / freq) / QMAX ** 2 / (2 * (2 * math.pi * freq) ** 2)
        np.testing.assert_allclose(lin, want, rtol=1e-9)

    def test_flicker_gated_over_cycle(self):
        # a source on for the half cycle where the sine ISF is positive: the effective dc is
        # mean(sin x gate) = 1/pi, so L = F / (pi^2 2 qmax^2 w^2), not the mean of the squares
        x, isf = sine_isf(2000)
        gate = (x < 0.5).astype(float)
        freq = np.array([1e6])
        flick = (gate[:, None] * 1e-24)[None, :, :]
        lin = noise.isf_flicker(isf[None, :], flick, freq)[0]
        want = 1e-24 / math.pi ** 2 / QMAX ** 2 / (2 * (2 * math.pi * 1e6) ** 2)
        self.assertAlmostEqual(lin / want, 1.0, delta=1e-3)

    def test_frequency_noise(self):
        # 1e12 Hz/A and 1e-22 A^2/Hz: 100 Hz^2/Hz of frequency noise, L = 50 / f^2
        self.assertAlmostEqual(noise.fm_noise(1e12, 1e-22, 1e6) / 5e-11, 1.0, places=12)

    def test_fit_slopes(self):
        freq = np.logspace(3, 8, 26)
        fit = noise.fit_slopes(freq, 1e3 / freq ** 2, 1e9 / freq ** 3)
        self.assertAlmostEqual(fit["a2"], 1e3, delta=1e-6)
        self.assertAlmostEqual(fit["a3"] / 1e9, 1.0, delta=1e-9)
        self.assertAlmostEqual(fit["corner_hz"] / 1e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(fit["slope"], -3.0, delta=1e-9)
        self.assertAlmostEqual(noise.l_dbc(1e3, 1e9)(1e6), 10 * math.log10(2e-9), delta=1e-9)


def planted_edges(delays, period=1e-9, settle=1e-9, garbage=30e-12):
    """Three series of edges with kicks of known delay; edges inside a kick's settling time
    are moved by garbage (the fit must drop them)."""
    kicks = noise.kick_times(period, len(delays))
    offsets = [0.0, 0.33e-9, 0.5e-9]
    series = []
    for a in offsets:
        e = []
        for i in range(int(kicks[-1] / period) + 5):
            t = a + i * period
            t += sum(d for k, d in zip(kicks, delays) if k < t)
            if np.any((t - kicks > 0) & (t - kicks < settle - 2 * garbage)):
                t += garbage
            e.append(t)
        series.append(np.array(e))
    return kicks, series


class KickShifts(unittest.TestCase):

    def test_known_delays(self):
        delays = np.array([1.2e-12, -0.8e-12, 0.3e-12, 2.0e-12, -1.5e-12, 0.0, 0.7e-12, -0.2e-12])
        kicks, series = planted_edges(delays)
        period, got, phase = noise.kick_shifts(series, kicks, 1e-9, 1e-9)
        self.assertAlmostEqual(period / 1e-9, 1.0, delta=1e-9)
        np.testing.assert_allclose(got, delays, atol=1e-17)
        lag = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
        want = np.mod(kicks / 1e-9 - lag / 1e-9, 1.0)
        np.testing.assert_allclose(phase, want, atol=1e-6)

    def test_swapped_sign_fails(self):
        delays = np.array([1.2e-12, -0.8e-12, 0.3e-12, 2.0e-12, -1.5e-12, 0.5e-12])
        kicks, series = planted_edges(delays)
        _, got, _ = noise.kick_shifts(series, kicks, 1e-9, 1e-9)
        self.assertFalse(np.allclose(-got, delays, atol=1e-14))
        # a lag from a positive charge is a negative sensitivity
        isf = noise.isf_from_delays([1e-12, -1e-12], 1e-9, [1e-15, 1e-15])
        self.assertLess(isf[0], 0)
        self.assertAlmostEqual(isf[1], 2 * math.pi * 1e-3 / 1e-15, delta=1e3)

    def test_settling_edges_dropped(self):
        # without the drop the 30 ps garbage would bias every delay
        delays = np.array([1e-12, -1e-12, 0.5e-12, -0.5e-12])
        kicks, series = planted_edges(delays)
        _, got, _ = noise.kick_shifts(series, kicks, 1e-9, 1e-9)
        np.testing.assert_allclose(got, delays, atol=1e-17)


class OperatingPoint(unittest.TestCase):
    """The ring's band and VCTRL for the target, on a stand-in ring: band b runs at 500 MHz +
    40 MHz b at mid-supply, 250 MHz/V about it."""

    def setUp(self):
        self.runs = []
        self.saved = noise.ring_frequencies

        def ring(text, vdd, points, period, name):
            band, vctrl = points[0][0], points[0][1]
            self.runs.append((band, round(vctrl, 4)))
            return [500e6 + 40e6 * band + 250e6 * (vctrl - vdd / 2)]
        noise.ring_frequencies = ring

    def tearDown(self):
        noise.ring_frequencies = self.saved

    def test_start_near_the_target(self):
        # band 12 runs at 980 MHz at mid: 999 MHz needs 0.976 V; a start within 0.5e-3 is kept
        op = noise.ring_operating_point("", 1.8, 999e6, start=(12, 0.9758))
        self.assertEqual((op["band"], op["runs"]), (12, 1))
        self.assertAlmostEqual(op["vctrl_v"], 0.9758)

    def test_start_off_the_target(self):
        # 20 mV low: the secant from the start reaches it in two more runs, on either side
        for guess in (0.956, 0.996):
            self.runs.clear()
            op = noise.ring_operating_point("", 1.8, 999e6, start=(12, guess))
            self.assertEqual(op["band"], 12)
            self.assertAlmostEqual(op["vctrl_v"], 0.976, delta=0.002)
            self.assertLessEqual(op["runs"], 3)
            self.assertEqual(self.runs[0], (12, guess))

    def test_search_without_start(self):
        # 999 MHz lies between band 12 (980) and 13 (1020) at mid: 12 is nearer
        op = noise.ring_operating_point("", 1.8, 999e6)
        self.assertEqual(op["band"], 12)
        self.assertGreater(op["runs"], 3)


class GarbledInput(unittest.TestCase):

    def test_missing_edge(self):
        kicks, series = planted_edges(np.array([1e-12, -1e-12, 0.5e-12]))
        series[1] = np.delete(series[1], 7)
        with self.assertRaises(spice.BenchError):
            noise.kick_shifts(series, kicks, 1e-9, 1e-9)

    def test_edges_out_of_order(self):
        kicks, series = planted_edges(np.array([1e-12, -1e-12, 0.5e-12]))
        series[0][[3, 4]] = series[0][[4, 3]]
        with self.assertRaises(spice.BenchError):
            noise.kick_shifts(series, kicks, 1e-9, 1e-9)

    def test_no_edges(self):
        with self.assertRaises(spice.BenchError):
            noise.kick_shifts([], [1e-9], 1e-9, 1e-9)

    def test_grids_differ(self):
        _, isf = sine_isf(16)
        with self.assertRaises(spice.BenchError):
            noise.isf_white(isf[None, :], np.full((1, 15), WHITE), 1e6)
        with self.assertRaises(spice.BenchError):
            noise.isf_flicker(isf[None, :], -np.ones((1, 16, 2)), [1e5, 1e6])

    def test_truncated_raw(self):
        text = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e3\n\t1e-9\n 1\t1e4\n")
        with tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False) as f:
            f.write(text)
        try:
            with self.assertRaises(spice.BenchError):
                noise.read_raw(f.name)
            with open(f.name, "a") as g:
                g.write("\t2e-9\n")
            plot = noise.read_raw(f.name)[0]
            np.testing.assert_allclose(plot["onoise_spectrum"], [1e-9, 2e-9])
        finally:
            os.remove(f.name)

    def test_noise_without_total(self):
        plot = {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": np.array([1e-9, 1e-9]),
                "onoise.m.xvco.xps1.msky130_fd_pr__pfet_01v8.1overf": np.array([1e-10, 1e-10])}
        with self.assertRaises(spice.BenchError):
            noise.split_noise(plot)


if __name__ == "__main__":
    unittest.main(verbosity=2)
