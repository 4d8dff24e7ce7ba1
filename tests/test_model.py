# plumsa loop model tests

import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pll_model as model  # noqa: E402
import model as bench  # noqa: E402
import spice  # noqa: E402


def textbook_loop(fref=100e6):
    """R 6 kOhm, C1 60 pF, C2 = C1/20, Icp set so the crossover sits where the filter's lead
    peaks, w = sqrt(b) / (R C1) with b = 1 + C1/C2; there |G| = Icp Kvco sqrt(b) / (N w^2 Ctot)."""
    r, c1, c2, kvco, n = 6e3, 60e-12, 3e-12, 200e6, 10
    b = 1 + c1 / c2
    w = math.sqrt(b) / (r * c1)
    icp = n * w ** 2 * (c1 + c2) / (kvco * math.sqrt(b))
    return model.Loop(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, fref=fref), w / (2 * math.pi), b


def second_order(zeta, fn, n=10, fref=100e6):
    """A loop with C2 negligible: wn^2 = Icp Kvco / (N C1), zeta = R/2 sqrt(Icp Kvco C1 / N)."""
    c1, kvco = 100e-12, 200e6
    wn = 2 * math.pi * fn
    icp = wn ** 2 * n * c1 / kvco
    r = 2 * zeta / math.sqrt(icp * kvco * c1 / n)
    return model.Loop(icp=icp, r=r, c1=c1, c2=c1 / 2000, kvco=kvco, n=n, fref=fref), wn


def second_order_step(zeta, wn, t):
    """Step response of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    wd = wn * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))


class Loop(unittest.TestCase):
    def test_phase_margin_textbook(self):
        # the lead of R, C1, C2 peaks at atan((b - 1) / (2 sqrt b)), 65.38 deg for b = 21; the
        # detector's half-period delay takes w T/2 off it
        loop, fc, b = textbook_loop()
        self.assertAlmostEqual(model.crossover(loop) / fc, 1.0, delta=0.002)
        delay = math.degrees(2 * math.pi * fc / (2 * loop.fref))
        self.assertAlmostEqual(model.phase_margin(loop), 65.38 - delay, delta=0.05)
        self.assertAlmostEqual(delay, 3.66, delta=0.05)

    def test_phase_margin_without_delay(self):
        loop, fc, b = textbook_loop(fref=1e13)
        self.assertAlmostEqual(model.phase_margin(loop), 65.38, delta=0.05)

    def test_bandwidth_second_order(self):
        # -3 dB of the type-II second-order loop: wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1))
        for zeta in (0.5, 1.0):
            loop, wn = second_order(zeta, 1e6, fref=1e12)
            a = 1 + 2 * zeta ** 2
            expected = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
            self.assertAlmostEqual(model.bandwidth(loop) / expected, 1.0, delta=0.01)

    def test_garbled_loop(self):
        for bad in (dict(icp=-1e-4), dict(kvco=float("nan")), dict(c2=0.0), dict(n="10"),
                    dict(reset=6e-9), dict(mismatch=1.5)):
            args = dict(icp=1e-4, r=6e3, c1=60e-12, c2=3e-12, kvco=200e6, n=10)
            args.update(bad)
            with self.assertRaises(model.ModelError, msg=str(bad)):
                model.Loop(**args)


class Step(unittest.TestCase):
    def check(self, kind, size):
        zeta, fn = 0.707, 0.5e6
        loop, wn = second_order(zeta, fn)
        t = np.linspace(0, 20 / wn, 200001)
        y = second_order_step(zeta, wn, t)
        overshoot = y.max() - 1
        settle = t[np.nonzero(np.abs(y - 1) > model.SETTLE_BAND)[0][-1] + 1]
        result = model.step_response(loop, kind, size, duration=20 / wn)
        self.assertAlmostEqual(overshoot, 0.207, delta=0.003)
        self.assertAlmostEqual(result["overshoot"] / overshoot, 1.0, delta=0.08)
        self.assertAlmostEqual(result["settle"] / settle, 1.0, delta=0.1)

    def test_phase_step_known_overshoot(self):
        self.check("phase", 0.2e-9)

    def test_phase_step_other_sign(self):
        self.check("phase", -0.2e-9)

    def test_frequency_step_known_overshoot(self):
        self.check("frequency", 2e-4)

    def test_settling_and_overshoot_definitions(self):
        t = np.arange(10.0)
        x = np.array([0, 0.5, 1.3, 1.1, 0.97, 1.02, 1.0, 1.0, 1.0, 1.0])
        self.assertEqual(model.settling_time(t, x, 0, 1), 4.0)
        self.assertAlmostEqual(model.overshoot(x, 0, 1), 0.3)
        self.assertEqual(model.settling_time(t, -x, 0, -1), 4.0)
        self.assertAlmostEqual(model.overshoot(-x, 0, -1), 0.3)
        self.assertEqual(model.overshoot(np.array([0, 0.5, 0.9, 1.0]), 0, 1), 0.0)

    def test_garbled_step(self):
        loop, _ = second_order(0.7, 0.5e6)
        with self.assertRaises(model.ModelError):
            model.step_response(loop, "amplitude", 1e-9)
        with self.assertRaises(model.ModelError):
            model.step_response(loop, "phase", 0.0)
        with self.assertRaises(model.ModelError):
            model.settling_time(np.arange(5.0), np.array([0, 2, 0, 2, 0.0]), 0, 1)
        with self.assertRaises(model.ModelError):
            model.settling_time(np.arange(5.0), np.array([0, 1, np.nan, 1, 1.0]), 0, 1)


class Search(unittest.TestCase):
    """Nint 8, F 0 (T_g = g exactly); band b gives 1 + (b - 10)/8 FB edges a REF cycle, so band 10
    is on target. With the divider's phase at 0.5 the tests run:
      band 16 (1.75 a cycle): base at cycle 3, gate 4 counts floor(0.5 + 7) = 7, 3 above: fast, ends at 7
      band 8 (0.75): base at 10, phase 12.75; gate 4 counts 3 (1 below), gate 8 counts 6: slow, ends at 18
      band 12 (1.25): base at 21, phase 21.0; gate 4 counts 5, gate 8 counts 10: fast, ends at 29
      band 10 (1.0): counts g at every gate: exact at gate 64, not below target, ends at 96
    The pair is (9, 10); band 9 was never tested, so it is counted: base at 99, phase 101.75,
    56 edges in 64 cycles, 8 below against 10's 0: band 10 kept, neighbour test ends at 163. The
    mid count of band 10 then takes 3 + 128 cycles (128 edges), ending at 294."""

    def divider(self):
        return model.Divider(lambda b, a, z: (1 + (b - 10) / 8) * 8 * (z - a), 8, phase=0.5)

    def test_known_search(self):
        found = model.band_search(self.divider(), 8, 0, model.Sequence())
        self.assertEqual(found["band"], 10)
        self.assertEqual(found["end"], 294)
        self.assertEqual(found["count_mid"], 128)
        self.assertEqual(found["trace"], [(16, 4, 3.0), (8, 8, -2.0), (12, 8, 2.0), (10, 64, 0.0), (9, 64, -8.0)])

    def test_target_and_icp_code(self):
        seq = model.Sequence()
        # N = 9.99: T128 = 128 (256 x 9 + 0xFD) / 9 = 36366.2, truncated
        self.assertEqual(seq.t128(9, 0xFD71), 36366)
        self.assertEqual(seq.target(4, 9, 0xFD71), 36366 >> 5)
        # limit (102 x 36366) >> 8 = 14489; (2m - 1) 12 x 64 <= 14489 gives m = 9, code 8, and
        # (2m - 1) 24 x 64 <= 14489 gives m = 5, code 4
        self.assertEqual(seq.icp_code(12, 9, 0xFD71), 8)
        self.assertEqual(seq.icp_code(24, 9, 0xFD71), 4)
        self.assertEqual(seq.icp_code(0, 9, 0xFD71), 15)
        self.assertEqual(seq.icp_code(-3, 9, 0xFD71), 15)
        self.assertEqual(seq.icp_code(300, 9, 0xFD71), 0)

    def test_divider_runs_forward(self):
        divider = self.divider()
        divider.count(16, 10, 4)
        with self.assertRaises(model.ModelError):
            divider.count(16, 5, 4)


class Noise(unittest.TestCase):
    def test_mash_through_the_loop(self):
        # MASH-2 alone, Icp 100 uA, R 6 kOhm, C1 60 pF, C2 3 pF, N 10, 1.0 GHz
        for kvco, expected in ((150e6, 12.9), (200e6, 17.3), (250e6, 21.7)):
            loop = model.Loop(icp=100e-6, r=6e3, c1=60e-12, c2=3e-12, kvco=kvco, n=10)
            self.assertAlmostEqual(model.mash_jitter(loop, 1e9) * 1e12, expected, delta=0.06)

    def test_jitter_integral_known_spectra(self):
        f = np.logspace(3, 8, 500)
        # flat 1e-12 rad^2/Hz over 10 kHz to 50 MHz at 1 GHz: sqrt(1e-12 x 49.99e6) / 2 pi 1e9
        flat = model.integrated_jitter(f, np.full_like(f, 1e-12), 1e9)
        self.assertAlmostEqual(flat / (math.sqrt(1e-12 * (50e6 - 10e3)) / (2 * math.pi * 1e9)), 1.0, delta=0.003)
        # a / f^2: the integral is a (1/10 kHz - 1/50 MHz)
        slope = model.integrated_jitter(f, 1e3 / f ** 2, 1e9)
        self.assertAlmostEqual(slope / (math.sqrt(1e3 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 1e9)), 1.0,
                               delta=0.003)

    def test_garbled_spectra(self):
        f = np.logspace(3, 8, 50)
        with self.assertRaises(model.ModelError):
            model.integrated_jitter(f[:40], np.ones(40), 1e9)
        with self.assertRaises(model.ModelError):
            model.integrated_jitter(f, -np.ones(50), 1e9)
        with self.assertRaises(model.ModelError):
            model.integrated_jitter(f[::-1], np.ones(50), 1e9)
        loop = model.Loop(icp=100e-6, r=6e3, c1=60e-12, c2=3e-12, kvco=200e6, n=10)
        with self.assertRaises(model.ModelError):
            model.output_noise(loop, f, ring_psd=np.ones(49))

    def test_mash_sequence(self):
        moduli = model.mash_sequence(9, 0xFD71, 65536)
        self.assertEqual(moduli.min(), 8)
        self.assertEqual(moduli.max(), 11)
        self.assertAlmostEqual(moduli.mean(), 9 + 0xFD71 / 65536, delta=1e-9)
        with self.assertRaises(model.ModelError):
            model.mash_sequence(11, 0, 10)

    def test_fractional_spur_of_a_known_tone(self):
        # N = 9.5 runs 9, 10, 10, 9: the phase error -0.5, 0, 0.5, 0 CKV cycles is a 25 MHz tone of
        # pi rad peak, and the spur is that tone through G/(1+G), half its peak in dBc
        loop = model.Loop(icp=100e-6, r=6e3, c1=60e-12, c2=3e-12, kvco=200e6, n=9.5)
        offset, peak = model.mash_lines(9, 32768)
        k = int(np.argmax(peak))
        self.assertAlmostEqual(offset[k], 25e6)
        self.assertAlmostEqual(peak[k], math.pi, delta=1e-6)
        spur, at = model.frac_spur_dbc(loop, 9, 32768)
        self.assertAlmostEqual(at, 25e6)
        expected = 20 * math.log10(math.pi * abs(model.closed_loop(loop, 25e6)) / 2)
        self.assertAlmostEqual(spur, expected, delta=0.01)


class Bench(unittest.TestCase):
    def test_filter_fit(self):
        f = np.logspace(4, 8, 41)
        w = 2 * np.pi * f
        r, c1, c2 = 6.2e3, 57e-12, 3.3e-12
        y = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)
        fr, fc1, fc2, error = bench.fit_filter(f, y)
        self.assertAlmostEqual(fr / r, 1, delta=1e-3)
        self.assertAlmostEqual(fc1 / c1, 1, delta=1e-3)
        self.assertAlmostEqual(fc2 / c2, 1, delta=1e-3)
        with self.assertRaises(spice.BenchError):
            bench.fit_filter(f, 1 / (1e3 + 0 * y))
        with self.assertRaises(spice.BenchError):
            bench.fit_filter(f[:10], y)

    def test_ports(self):
        text = ".subckt cp UP UPB DN\n+ DNB VCTRL VZ VDD VSS w=1\nX1 a b c\n.ends\n.subckt lf VCTRL VZ VSS\n.ends\n"
        self.assertEqual(bench.ports(text, "cp"), ["UP", "UPB", "DN", "DNB", "VCTRL", "VZ", "VDD", "VSS"])
        self.assertEqual(bench.instance(text, "Xlf", "lf"), "Xlf vctrl vz 0 lf")
        with self.assertRaises(spice.BenchError):
            bench.ports(text, "vco")
        with self.assertRaises(spice.BenchError):
            bench.instance(".subckt lf VCTRL VNEW VSS\n.ends\n", "Xlf", "lf")


class Corner(unittest.TestCase):
    def corner(self, **change):
        ring = np.array([[0, 200e6, 0.3e9 + b * 54e6 - 180e6] for b in range(32)])
        slope = -np.array([[0, 0], [0, 1e-3]])
        args = dict(ring=ring, window=(0.4, 1.4), up=(np.arange(16) + 1) * 1e-5, dn=(np.arange(16) + 1) * 1e-5,
                    reset=0.27e-9, r=6e3, c1=60e-12, c2=3e-12, vdd=1.8, temp=27.0,
                    preset={"mid": (np.array([0, 0.9e-3]), slope), "high": (np.array([0, 1.3e-3]), slope)})
        args.update(change)
        return model.Corner(**args)

    def test_cold_start_path(self):
        corner = self.corner()
        self.assertAlmostEqual(corner.level("mid"), 0.9, delta=1e-9)
        self.assertAlmostEqual(corner.level("high"), 1.3, delta=1e-9)
        # band 9 at 0.8 GHz needs 0.9 - 0.04 / 0.2 ... f = 0.786 GHz + 0.2 GHz/V (V - 0.9)
        self.assertAlmostEqual(corner.lock_vctrl(9, 0.8e9), 0.9 + 0.014 / 0.2, delta=1e-6)
        x = model.cold_start(corner, [8.0])[0]
        self.assertEqual(x["band"], 9)
        self.assertTrue(np.isfinite(x["lock"]))
        self.assertLess(x["close"], x["lock"])

    def test_garbled_corner(self):
        with self.assertRaises(model.ModelError):
            self.corner(ring=np.zeros((31, 3)))
        with self.assertRaises(model.ModelError):
            self.corner(up=np.zeros(16))
        with self.assertRaises(model.ModelError):
            self.corner(preset={"mid": (np.zeros(2), np.zeros((2, 2)))})
        with self.assertRaises(model.ModelError):
            model.cold_start(self.corner(), [10.5])


if __name__ == "__main__":
    unittest.main(verbosity=2)
