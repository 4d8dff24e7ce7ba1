"""Tests of the bench measurements and the deck runner"""
import contextlib
import io
import math
import os
import stat
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
Error = measure.MeasureError


def sine(f=1e6, cycles=5, points=2000, offset=0.0):
    t = np.linspace(0, cycles / f, cycles * points + 1)
    return t, np.sin(2 * np.pi * f * t) + offset


def canned(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


class Edges(unittest.TestCase):
    def test_ramp_interpolates(self):
        self.assertAlmostEqual(measure.edges([0, 1], [0, 2], 0.5)[0], 0.25, places=12)

    def test_sine_rising_and_falling(self):
        t, v = sine()
        rise = measure.edges(t, v, 0.5, rising=True)
        fall = measure.edges(t, v, 0.5, rising=False)
        self.assertEqual(len(rise), 5)
        self.assertEqual(len(fall), 5)
        np.testing.assert_allclose(rise, (np.arange(5) + 1 / 12) * 1e-6, atol=1e-10)
        np.testing.assert_allclose(fall, (np.arange(5) + 5 / 12) * 1e-6, atol=1e-10)

    def test_no_crossing_is_empty(self):
        t, v = sine(offset=3.0)
        self.assertEqual(len(measure.edges(t, v, 0.5)), 0)

    def test_spice_alias(self):
        t, v = sine()
        np.testing.assert_array_equal(spice.crossings(t, v, 0.5, rising=False),
                                      measure.edges(t, v, 0.5, rising=False))

    def test_bad_input_fails(self):
        with self.assertRaises(Error):
            measure.edges([], [], 0.5)
        with self.assertRaises(Error):
            measure.edges([0, 1, 2], [0, math.nan, 1], 0.5)
        with self.assertRaises(Error):
            measure.edges([0, 1, 2], [0, 1], 0.5)
        with self.assertRaises(Error):
            measure.edges([2, 1, 0], [0, 1, 0], 0.5)
        with self.assertRaises(Error):
            measure.edges([0, 1], [0, 1], math.nan)


class PeriodAndFrequency(unittest.TestCase):
    def test_known_period(self):
        times = 3e-9 + 1.25e-9 * np.arange(40)
        self.assertAlmostEqual(measure.period(times) / 1.25e-9, 1.0, places=9)
        self.assertAlmostEqual(measure.frequency(times) / 0.8e9, 1.0, places=9)

    def test_least_squares_not_endpoints(self):
        self.assertAlmostEqual(measure.period([0.0, 1.0, 2.0, 3.3]), 1.09, places=12)

    def test_from_waveform(self):
        t, v = sine(f=2e6, cycles=8)
        self.assertAlmostEqual(measure.frequency(measure.edges(t, v, 0.0, rising=False)) / 2e6, 1.0,
                               places=6)

    def test_bad_input_fails(self):
        for bad in ([], [1e-9], [0.0, math.nan, 2.0], [0.0, 2.0, 1.0], [1.0, 1.0]):
            with self.assertRaises(Error, msg=str(bad)):
                measure.period(bad)


class Duty(unittest.TestCase):
    rises = 10.0 * np.arange(6)
    falls = 10.0 * np.arange(6) + 3.0

    def test_known_duty(self):
        self.assertAlmostEqual(measure.duty(self.rises, self.falls), 0.3, places=12)

    def test_swapped_edges_give_the_complement(self):
        self.assertAlmostEqual(measure.duty(self.falls, self.rises), 0.7, places=12)

    def test_from_waveform(self):
        t, v = sine(cycles=6)
        d = measure.duty(measure.edges(t, v, 0.5), measure.edges(t, v, 0.5, rising=False))
        self.assertAlmostEqual(d, 1 / 3, places=6)

    def test_high_times(self):
        np.testing.assert_allclose(measure.high_times(self.rises, self.falls[:-1]), [3.0] * 5)

    def test_bad_input_fails(self):
        with self.assertRaises(Error):
            measure.duty([0.0], [3.0])
        with self.assertRaises(Error):
            measure.duty([0.0, 10.0], [3.0, 4.0])
        with self.assertRaises(Error):
            measure.duty([0.0, 10.0], [])
        with self.assertRaises(Error):
            measure.duty([0.0, math.nan], [3.0])
        with self.assertRaises(Error):
            measure.high_times([5.0], [3.0])


class Ppm(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(measure.ppm(1.0001e9, 1e9), 100.0, places=6)
        self.assertAlmostEqual(measure.ppm(0.9999e9, 1e9), -100.0, places=6)

    def test_bad_input_fails(self):
        for value, target in ((1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)):
            with self.assertRaises(Error):
                measure.ppm(value, target)


class Pulses(unittest.TestCase):
    def test_shortest_high(self):
        self.assertEqual(measure.shortest_pulse([0.0, 10.0], [4.0, 11.0]), (1.0, 10.0, "high"))

    def test_shortest_low(self):
        self.assertEqual(measure.shortest_pulse([0.0, 5.0], [4.0, 20.0]), (1.0, 4.0, "low"))

    def test_every_pulse(self):
        self.assertEqual(measure.pulses([0.0, 10.0], [4.0]),
                         [(0.0, 4.0, "high"), (4.0, 6.0, "low")])

    def test_from_waveform(self):
        t, v = sine(cycles=4)
        width, start, kind = measure.shortest_pulse(measure.edges(t, v, 0.5),
                                                    measure.edges(t, v, 0.5, rising=False))
        self.assertEqual(kind, "high")
        self.assertAlmostEqual(width / (1e-6 / 3), 1.0, places=5)

    def test_bad_input_fails(self):
        with self.assertRaises(Error):
            measure.shortest_pulse([1.0], [])
        with self.assertRaises(Error):
            measure.shortest_pulse([], [])
        with self.assertRaises(Error):
            measure.shortest_pulse([0.0, 1.0], [5.0])
        with self.assertRaises(Error):
            measure.shortest_pulse([0.0, math.nan], [5.0])


class Worst(unittest.TestCase):
    def test_min_both_orders(self):
        self.assertEqual(measure.worst([("ss", 482.3), ("tt", 486.2)], "min"), (482.3, "ss"))
        self.assertEqual(measure.worst([("tt", 486.2), ("ss", 482.3)], "min"), (482.3, "ss"))

    def test_max_both_orders(self):
        self.assertEqual(measure.worst([("ff", 54.5), ("tt", 50.7)], "max"), (54.5, "ff"))
        self.assertEqual(measure.worst([("tt", 50.7), ("ff", 54.5)], "max"), (54.5, "ff"))

    def test_negative_values(self):
        self.assertEqual(measure.worst({"a": -3.0, "b": -1.0}, "min"), (-3.0, "a"))
        self.assertEqual(measure.worst({"a": -3.0, "b": -1.0}, "max"), (-1.0, "b"))

    def test_bad_input_fails(self):
        with self.assertRaises(Error):
            measure.worst([], "min")
        with self.assertRaises(Error):
            measure.worst([("a", 1.0), ("b", math.nan)], "max")
        with self.assertRaises(Error):
            measure.worst([("a", 1.0)], "mean")


class MovingAverage(unittest.TestCase):
    def test_ramp_is_centred(self):
        t = np.linspace(0, 1e-6, 1001)
        tc, mean = measure.moving_average(t, 2.0 * t, 100e-9, 1e-9)
        np.testing.assert_allclose(mean, 2.0 * tc, atol=1e-12)
        self.assertAlmostEqual(tc[0], 49.5e-9, places=15)

    def test_whole_periods_average_out(self):
        t, v = sine(f=10e6, cycles=20, offset=0.7)
        tc, mean = measure.moving_average(t, v, 100e-9, 0.5e-9)
        np.testing.assert_allclose(mean, 0.7, atol=1e-3)

    def test_bad_input_fails(self):
        t = np.linspace(0, 1e-6, 101)
        with self.assertRaises(Error):
            measure.moving_average(t, t, 2e-6, 1e-9)
        with self.assertRaises(Error):
            measure.moving_average(t, t, 1e-7, 0.0)
        with self.assertRaises(Error):
            measure.moving_average([], [], 1e-7, 1e-9)
        v = t.copy()
        v[5] = math.nan
        with self.assertRaises(Error):
            measure.moving_average(t, v, 1e-7, 1e-9)


class Spur(unittest.TestCase):
    def test_small_phase_modulation(self):
        self.assertAlmostEqual(measure.spur_dbc_pm(0.01), 20 * math.log10(0.005), places=3)

    def test_bessel_ratio_at_one_radian(self):
        self.assertAlmostEqual(measure.spur_dbc_pm(1.0), 20 * math.log10(0.4400505857 / 0.7651976866),
                               places=6)

    def test_frequency_modulation(self):
        self.assertAlmostEqual(measure.spur_dbc_fm(1e3, 100e3), -46.0206, places=3)

    def test_control_ripple(self):
        self.assertAlmostEqual(measure.spur_dbc_ripple(1e-3, 200e6, 100e6), -60.0, places=3)

    def test_bad_input_fails(self):
        for beta in (0.0, -0.1, math.nan, 2.5):
            with self.assertRaises(Error, msg=str(beta)):
                measure.spur_dbc_pm(beta)
        with self.assertRaises(Error):
            measure.spur_dbc_fm(1e3, 0.0)
        with self.assertRaises(Error):
            measure.spur_dbc_fm(100e3, 1e3)
        with self.assertRaises(Error):
            measure.spur_dbc_ripple(-1e-3, 200e6, 100e6)


class Jitter(unittest.TestCase):
    offsets = 10.0 ** np.arange(3, 9)

    def test_flat_spectrum(self):
        level = np.full(self.offsets.size, -100.0)
        sigma = measure.jitter_rms(self.offsets, level, 1e9, 1e4, 50e6)
        want = math.sqrt(2e-10 * (50e6 - 1e4)) / (2 * math.pi * 1e9)
        self.assertAlmostEqual(sigma / want, 1.0, places=9)
        self.assertAlmostEqual(sigma * 1e12, 15.914, places=3)

    def test_minus_20_db_a_decade(self):
        level = -80.0 - 20 * np.log10(self.offsets / 1e4)
        sigma = measure.jitter_rms(self.offsets, level, 1e9, 1e4, 50e6)
        want = math.sqrt(2 * 1e-8 * 1e8 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * 1e9)
        self.assertAlmostEqual(sigma / want, 1.0, places=9)

    def test_minus_10_db_a_decade(self):
        level = -90.0 - 10 * np.log10(self.offsets / 1e4)
        sigma = measure.jitter_rms(self.offsets, level, 1e9, 1e4, 1e6)
        want = math.sqrt(2 * 1e-9 * 1e4 * math.log(100)) / (2 * math.pi * 1e9)
        self.assertAlmostEqual(sigma / want, 1.0, places=9)

    def test_band_edges_between_points(self):
        level = -80.0 - 20 * np.log10(self.offsets / 1e4)
        sigma = measure.jitter_rms(self.offsets, level, 2e9, 3e4, 7e6)
        want = math.sqrt(2 * 1e-8 * 1e8 * (1 / 3e4 - 1 / 7e6)) / (2 * math.pi * 2e9)
        self.assertAlmostEqual(sigma / want, 1.0, places=9)

    def test_bad_input_fails(self):
        level = np.full(self.offsets.size, -100.0)
        with self.assertRaises(Error):
            measure.jitter_rms(self.offsets, level, 1e9, 1e2, 50e6)
        with self.assertRaises(Error):
            measure.jitter_rms(self.offsets, level, 1e9, 1e6, 1e5)
        with self.assertRaises(Error):
            measure.jitter_rms([1e4], [-100.0], 1e9, 1e4, 1e4)
        with self.assertRaises(Error):
            measure.jitter_rms(self.offsets[::-1], level, 1e9, 1e4, 50e6)
        bad = level.copy()
        bad[2] = math.nan
        with self.assertRaises(Error):
            measure.jitter_rms(self.offsets, bad, 1e9, 1e4, 50e6)


class Measures(unittest.TestCase):
    def test_reads_a_measure(self):
        self.assertAlmostEqual(spice.measures(canned("ngspice_ok.log"), ["tpn"])["tpn"], 1.019842e-09)

    def test_missing_measure_fails(self):
        with self.assertRaises(spice.BenchError):
            spice.measures(canned("ngspice_ok.log"), ["tpn", "tpx"])

    def test_failed_measure_fails(self):
        with self.assertRaises(spice.BenchError):
            spice.measures("tpn = failed\n", ["tpn"])


class RunnerLog(unittest.TestCase):
    def test_clean_log_passes(self):
        spice.check_log(canned("ngspice_ok.log"), 0, "ok")

    def test_failure_lines_fail(self):
        for name in ("ngspice_timestep.log", "ngspice_error.log"):
            with self.assertRaises(spice.BenchError, msg=name):
                spice.check_log(canned(name), 0, name)

    def test_exit_code_fails(self):
        with self.assertRaises(spice.BenchError):
            spice.check_log(canned("ngspice_ok.log"), 1, "ok")


class RunnerWithStandIn(unittest.TestCase):
    """spice.run against a stand-in ngspice that prints a canned log"""

    def setUp(self):
        self.work = tempfile.TemporaryDirectory(prefix="plumsa-test-")
        bindir = os.path.join(self.work.name, "bin")
        os.makedirs(bindir)
        stand_in = os.path.join(bindir, "ngspice")
        with open(stand_in, "w") as fh:
            fh.write('#!/bin/sh\n[ -z "$PLUMSA_TEST_SLEEP" ] || exec sleep "$PLUMSA_TEST_SLEEP"\n'
                     'cat "$PLUMSA_TEST_LOG"\nexit "${PLUMSA_TEST_EXIT:-0}"\n')
        os.chmod(stand_in, stat.S_IRWXU)
        self.saved = {k: os.environ.get(k) for k in ("PATH", "SIGNOFF_DIR", "PLUMSA_TEST_LOG",
                                                     "PLUMSA_TEST_EXIT", "PLUMSA_TEST_SLEEP")}
        os.environ["PATH"] = bindir + os.pathsep + os.environ.get("PATH", "")
        os.environ["SIGNOFF_DIR"] = os.path.join(self.work.name, "run")

    def tearDown(self):
        for k, v in self.saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
        self.work.cleanup()

    def run_with(self, log, code=0, timeout=60):
        os.environ["PLUMSA_TEST_LOG"] = os.path.join(CASES, log)
        os.environ["PLUMSA_TEST_EXIT"] = str(code)
        return spice.run("* stand-in deck\n.end\n", "probe", timeout=timeout)

    def test_clean_run_returns_the_log(self):
        shown = io.StringIO()
        with contextlib.redirect_stdout(shown):
            self.assertIn("tpn", self.run_with("ngspice_ok.log"))
        self.assertTrue(os.path.exists(os.path.join(os.environ["SIGNOFF_DIR"], "probe.log")))
        self.assertEqual(shown.getvalue(), "osc tt: point 1 of 96\n")

    def test_time_out_fails(self):
        os.environ["PLUMSA_TEST_SLEEP"] = "5"
        with self.assertRaises(spice.BenchError):
            self.run_with("ngspice_ok.log", timeout=0.5)

    def test_aborted_run_fails(self):
        with self.assertRaises(spice.BenchError):
            self.run_with("ngspice_timestep.log")

    def test_exit_code_fails(self):
        with self.assertRaises(spice.BenchError):
            self.run_with("ngspice_ok.log", code=1)

    def test_missing_run_folder_variable_fails(self):
        os.environ.pop("SIGNOFF_DIR")
        with self.assertRaises(spice.BenchError):
            self.run_with("ngspice_ok.log")


class Drivers(unittest.TestCase):
    def test_kit_cells_and_drivers(self):
        text = spice.drivers()
        for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "drive.spice"):
            self.assertIn(name, text)

    def test_missing_kit_fails(self):
        saved = os.environ.get("PDK_ROOT")
        with tempfile.TemporaryDirectory() as empty:
            os.environ["PDK_ROOT"] = empty
            try:
                with self.assertRaises(spice.BenchError):
                    spice.drivers()
            finally:
                if saved is None:
                    os.environ.pop("PDK_ROOT")
                else:
                    os.environ["PDK_ROOT"] = saved


if __name__ == "__main__":
    unittest.main(verbosity=2)
