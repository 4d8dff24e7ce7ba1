"""Short tests of the bias bench's measurements: settling time, moving mean, worst ratio.

    python3 tests/bias_measure_test.py      # prints one line a test, exits 1 on any failure
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import bias  # noqa: E402
import spice  # noqa: E402

TAU = 20e-9
T0 = 10e-9


def record(kind, tau=TAU, ripple=0.0):
    t = np.linspace(0, 600e-9, 12001)
    x = np.clip(t - T0, 0, None)
    if kind == "rise":
        v = 0.75 * (1 - np.exp(-x / tau))
    elif kind == "fall":
        v = 0.75 * (1 + np.exp(-x / tau))
    elif kind == "ramp":
        v = 0.75 * t / t[-1]
    else:
        raise ValueError(kind)
    return t, v + ripple * 0.75 * np.sin(2 * np.pi * 1e9 * t)


def expect(name, ok):
    print(f"{'pass' if ok else 'FAIL'}: {name}")
    return ok


def raises(fn):
    try:
        fn()
    except spice.BenchError:
        return True
    return False


def main():
    known = TAU * np.log(100)          # 1% of an exponential's step: 4.6 tau after it starts
    results = []
    for kind in ("rise", "fall"):
        t, v = record(kind)
        ts, final = bias.settle_time(t, v, T0)
        results.append(expect(f"{kind}: 1% at 4.6 tau ({ts * 1e9:.1f} ns against {known * 1e9:.1f})",
                              abs(ts - known) < 0.05 * known and abs(final - 0.75) < 1e-3))
    t, v = record("rise", tau=2 * TAU)
    ts2, _ = bias.settle_time(t, v, T0)
    results.append(expect("twice the time constant reads twice the time", abs(ts2 / known - 2) < 0.1))
    t, v = record("rise", ripple=0.005)
    ts, _ = bias.settle_time(t, v, T0)
    results.append(expect("1 GHz ripple of 0.5% is averaged out", abs(ts - known) < 0.1 * known))
    t, v = record("rise")
    ts, _ = bias.settle_time(t, v, 200e-9)
    results.append(expect("settled before t0 reads 0", ts == 0.0))
    t, v = record("ramp")
    results.append(expect("a ramp never settles: fails", raises(lambda: bias.settle_time(t, v, T0))))
    results.append(expect("a negative drive fails", raises(lambda: bias.settle_time(t, -v - 0.1, T0))))
    t, v = record("rise")
    v[100] = np.nan
    results.append(expect("a garbled record fails", raises(lambda: bias.settle_time(t, v, T0))))
    results.append(expect("a record shorter than the window fails",
                          raises(lambda: bias.settle_time(t[:20], v[:20], T0))))
    results.append(expect("worst ratio, high first", bias.farthest_from_one([1.03, 0.98]) == 1.03))
    results.append(expect("worst ratio, low last", bias.farthest_from_one([1.01, 0.96]) == 0.96))
    results.append(expect("no ratio fails", raises(lambda: bias.farthest_from_one([]))))
    results.append(expect("ramp crossing at 95%", abs(bias.t_cross(100e-6, 0.95) - 95e-6) < 1e-12))
    if not all(results):
        sys.exit(1)


if __name__ == "__main__":
    main()
