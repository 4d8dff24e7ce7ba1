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
    is on target. A test's band is set on edge s, its count is based on edge s + 3 and judged on
    s + 3 + g, and through the FB count's synchroniser it holds the edges of cycles s + 1 to
    s + 1 + g. With the divider's phase at 0.5 on edge 0 the tests run:
      band 16 (1.75 a cycle): phase 2.25 at 1, gate 4 counts floor(9.25) - 2 = 7, 3 above: fast, judged on 7
      band 8 (0.75): phase 12.75 at 7, 13.5 at 8; gate 4 counts 3 (1 below), gate 8 counts 6: slow, judged on 18
      band 12 (1.25): phase 21.0 at 18, 22.25 at 19; gate 4 counts 5, gate 8 counts 10: fast, judged on 29
      band 10 (1.0): counts g at every gate: exact at gate 64, not below target, judged on 96
    The pair is (9, 10); band 9 was never tested, so one edge later (97) it is set and counted:
    phase 103.625 at 98, 56 edges in 64 cycles, 8 below against 10's 0: band 10 kept, judged on 164.
    Band 10 is set again and its mid count takes 3 + 128 cycles (128 edges), ending on 295."""

    def divider(self, rate=lambda b: 1 + (b - 10) / 8, phase=0.5):
        return model.Divider(lambda b, a, z: rate(b) * 8 * (z - a), 8, phase=phase)

    def test_known_search(self):
        found = model.band_search(self.divider(), 8, 0, model.Sequence())
        self.assertEqual(found["band"], 10)
        self.assertEqual(found["end"], 295)
        self.assertEqual((found["mid_from"], found["mid_to"]), (165, 293))
        self.assertEqual(found["count_mid"], 128)
        self.assertEqual(found["trace"], [(16, 4, 3.0), (8, 8, -2.0), (12, 8, 2.0), (10, 64, 0.0), (9, 64, -8.0)])

    def test_skipped_neighbour_test(self):
        # half an edge a cycle at every band: each test counts 2 at gate 4 and keeps its bit, so
        # the search ends on band 31 at 5 x 7 = 35; band 32 does not exist, the choice takes two
        # cycles (37), and the mid count 3 + 128 more (64 edges), ending on 168
        found = model.band_search(self.divider(rate=lambda b: 0.5), 8, 0, model.Sequence())
        self.assertEqual(found["band"], 31)
        self.assertEqual(found["end"], 168)
        self.assertEqual(found["count_mid"], 64)
        self.assertEqual([gate for _, gate, _ in found["trace"]], [4] * 5)

    def test_count_through_the_synchroniser(self):
        # band 16 at 1.375 edges a cycle, phase 0.25: cycles 1 to 5 hold floor(7.125) - 1 = 6 edges,
        # 2 above target, so it is judged fast at gate 4; cycles 3 to 7 would hold 5 (judged at 8)
        rate = lambda b: 1 + (b - 10) / 16  # noqa: E731
        first = model.band_search(self.divider(rate, 0.25), 8, 0, model.Sequence())["trace"][0]
        self.assertEqual(first, (16, 4, 2.0))
        for delay in (0, -2):
            first = model.band_search(self.divider(rate, 0.25), 8, 0, model.Sequence(count_delay=delay))["trace"][0]
            self.assertEqual(first[:2], (16, 8))

    def test_stored_distance(self):
        # 4 fraction bits of |count - T_g| x 64 / g, saturating at 255.9375
        seq = model.Sequence()
        self.assertEqual(seq.distance(3 * 256, 8), 24 * 16)
        self.assertEqual(seq.distance(-3 * 256, 8), 24 * 16)
        self.assertEqual(seq.distance(3 * 256, 16), 12 * 16)
        self.assertEqual(seq.distance(40 * 256, 4), 0xFFF)
        self.assertEqual(seq.distance(0x30, 64), seq.distance(-0x3F, 64))
        self.assertEqual(seq.distance(0x30, 64), 3)

    def test_bias_wait(self):
        self.assertEqual(model.Sequence().bias_cycles, 64)
        self.assertEqual(model.Sequence(bias_wait=5).bias_cycles, 20)
        self.assertEqual(model.Sequence(bias_wait=21).bias_cycles, 21)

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


class LockFlag(unittest.TestCase):
    """No pump current, VCTRL held at 1.0 V, N = 10 and the ring at 10 / 9.9 ns, so FB gains 0.1 ns
    on REF every cycle. REF rises at 10, 20, 30 ns ... and closes on 30 ns; FB rises at 17.05 ns +
    9.9 ns k, lagging the REF edge before it by 7.05 - 0.1 k ns. UP is high at the falling edges of
    cycles 1 to 21 (lag above 5 ns), UP and DN low at those of cycles 22 to 120. The logic's edge r
    sees the falling edge of cycle r - 2, so the quiet run reads r - 23 from edge 24 on. The windows
    end on edges 35, 67 and 99 and count 32, 32 and 33 edges (all good); the run first reaches 64 on
    edge 87, so the flag rises on edge 99, 960 ns after closing (a 32-cycle run would give 640 ns)."""

    def flag(self, comparators=(0.5, 1.5), quiet=64, duration=1.3e-6):
        f = 10 / 9.9e-9
        batch = model.Batch(icp_up=0.0, icp_dn=0.0, r=6e3, c1=60e-12, c2=3e-12, reset=0.0,
                            ring=np.array([[0.0, f]]), window=(-1e3, 1e3), vctrl=1.0, vz=1.0,
                            divider=10 - f * 17.05e-9, nint=10, ref_phase=0.0, lead=3,
                            comparators=comparators)
        return model.run_loop(batch, duration, steps=40, lock=model.Lock(quiet_cycles=quiet))["lock"][0]

    def test_quiet_run_spans_both_windows(self):
        self.assertAlmostEqual(self.flag() * 1e9, 960.0, delta=1e-3)
        self.assertAlmostEqual(self.flag(quiet=32) * 1e9, 640.0, delta=1e-3)

    def test_no_flag_past_a_comparator(self):
        # VCTRL above VHI, then below VLO, all through: the quiet run never starts
        self.assertTrue(np.isnan(self.flag(comparators=(0.2, 0.8))))
        self.assertTrue(np.isnan(self.flag(comparators=(1.2, 1.6))))

    def test_garbled_comparators(self):
        with self.assertRaises(model.ModelError):
            self.flag(comparators=(1.5, 0.5))
        with self.assertRaises(model.ModelError):
            self.flag(comparators=(float("nan"), 1.5))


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
        for r, c1, c2 in ((6.2e3, 57e-12, 3.3e-12), (5.0e3, 53e-12, 10.6e-12), (7.2e3, 67e-12, 0.5e-12)):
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


    def test_ring_estimates(self):
        # each period the reference's times the point before's measured over its reference
        self.assertEqual(bench.ratio_estimates([2e-9, 1e-9, 0.5e-9], "$tp", offset=4),
                         ["$tp", "1.000000e-09*$p4/2.000000e-09", "5.000000e-10*$p5/1.000000e-09"])
        # 72 steps an estimate: a point 1.5 times faster than its estimate had 48 a period
        self.assertEqual(bench.too_fast([1.5e9, 1.0e9, 0.6e9], [1e-9, 1e-9, 1e-9]), [0])
        self.assertEqual(bench.too_fast([1.0e9, 1.5e9], [1e-9, 1e-9]), [1])
        self.assertEqual(bench.too_fast([1.4e9], [1e-9]), [])
        with self.assertRaises(spice.BenchError):
            bench.too_fast([1e9, 2e9], [1e-9])
        with self.assertRaises(spice.BenchError):
            bench.too_fast([1e9, float("nan")], [1e-9, 1e-9])

    def test_nearest_band(self):
        freq = 400e6 + 60e6 * np.arange(32)
        asked = []

        def at(band):
            asked.append(band)
            return freq[band]

        # 600 MHz lies between bands 3 (580) and 4 (640): 3 is nearer; 625 MHz: 4 is nearer
        self.assertEqual(bench.nearest_band(at, 600e6), 3)
        self.assertLessEqual(len(set(asked)), 7)
        self.assertEqual(bench.nearest_band(at, 625e6), 4)
        self.assertEqual(bench.nearest_band(at, 100e6), 0)
        self.assertEqual(bench.nearest_band(at, 9e9), 31)
        self.assertEqual(bench.nearest_band(lambda b: freq[b], 580e6), 3)
        with self.assertRaises(spice.BenchError):
            bench.nearest_band(lambda b: freq[31 - b], 600e6)

    def test_switch_step(self):
        v = np.round(np.arange(1.1, 1.4001, 0.01), 3)
        out = np.where(v > 1.234, 1.8, 0.0)
        self.assertEqual(bench.switch_step(v, out, 0.9, True, "VHI"), (1.23, 1.24))
        # falling flag, the other sense
        self.assertEqual(bench.switch_step(v, 1.8 - out, 0.9, False, "VLO"), (1.23, 1.24))
        with self.assertRaises(spice.BenchError):
            bench.switch_step(v, 1.8 - out, 0.9, True, "VHI")
        with self.assertRaises(spice.BenchError):
            bench.switch_step(v, np.where(np.abs(v - 1.25) < 0.03, 1.8, 0.0), 0.9, True, "VHI")
        with self.assertRaises(spice.BenchError):
            bench.switch_step(v[::-1], out, 0.9, True, "VHI")
        with self.assertRaises(spice.BenchError):
            bench.switch_step(v, out[:-1], 0.9, True, "VHI")


class OneBand(unittest.TestCase):
    def test_one_band(self):
        slope = -np.array([[0, 0], [0, 1e-3]])
        fit = model.OneBand(band=9, curve=np.array([0, 200e6, 0.606e9]), window=(0.4, 1.4), reset=0.27e-9,
                            r=6e3, c1=60e-12, c2=3e-12, vdd=1.8,
                            preset={"mid": (np.array([0, 0.9e-3]), slope), "high": (np.array([0, 1.3e-3]), slope)})
        self.assertAlmostEqual(fit.level("mid"), 0.9, delta=1e-9)
        self.assertAlmostEqual(fit.level("high"), 1.3, delta=1e-9)
        self.assertAlmostEqual(fit.lock_vctrl(0.8e9), 0.97, delta=1e-9)
        self.assertAlmostEqual(fit.kvco(0.97), 200e6, delta=1)
        self.assertAlmostEqual(fit.freq(2.0), 0.886e9, delta=1)
        self.assertTrue(math.isnan(fit.lock_vctrl(2e9)))
        with self.assertRaises(model.ModelError):
            fit.icp()
        fit.up, fit.dn = 40e-6, 42e-6
        self.assertAlmostEqual(fit.icp(), 41e-6)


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
        # closing by the time-to-lock table: start 3, bias wait 64, tests of 7 + 35 + 11 + 35 + 67,
        # the neighbour test 1 + 3 + 64 on band 10, band 9 kept so the mid count takes 3 + 128,
        # then 16 + 128 + 16; the flag comes at the end of a window, two or more after closing
        self.assertEqual([(band, gate) for band, gate, _ in x["trace"]],
                         [(16, 4), (8, 32), (12, 8), (10, 32), (9, 64), (10, 64)])
        self.assertAlmostEqual(x["close"] * 1e9, 10 * (3 + 64 + 155 + 68 + 131 + 160), delta=1e-3)
        windows = x["settle"] / 320e-9
        self.assertAlmostEqual(windows, round(windows), delta=1e-6)
        self.assertGreaterEqual(round(windows), 2)

    def test_garbled_corner(self):
        with self.assertRaises(model.ModelError):
            self.corner(ring=np.zeros((31, 3)))
        with self.assertRaises(model.ModelError):
            self.corner(up=np.zeros(16))
        with self.assertRaises(model.ModelError):
            self.corner(preset={"mid": (np.zeros(2), np.zeros((2, 2)))})
        with self.assertRaises(model.ModelError):
            model.cold_start(self.corner(), [10.5])
        with self.assertRaises(model.ModelError):
            self.corner(comparators=(1.25, 0.55))
        with self.assertRaises(model.ModelError):
            self.corner(comparators=(0.55, 1.9))


if __name__ == "__main__":
    unittest.main(verbosity=2)
