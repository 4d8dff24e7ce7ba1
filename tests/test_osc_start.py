"""Short tests of the osc bench's start check: a rail-to-rail CKV runs, anything else does not.

    python3 tests/test_osc_start.py      # prints one line a test, exits 1 on any failure
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import osc  # noqa: E402
import spice  # noqa: E402

VDD = 1.8
T = np.linspace(0, 300e-9, 30001)


def square(freq, start=0.0, stop=1.0):
    v = VDD * (np.sin(2 * np.pi * freq * T) > 0)
    on = (T >= start) & (T <= stop)
    return np.where(on, v, VDD / 2 if stop < 1 else 0.0)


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
    ok = True
    ok &= expect("200 MHz rail to rail runs", osc.running(T, square(200e6), VDD))
    ok &= expect("flat near mid-supply does not run", not osc.running(T, np.full_like(T, 0.8), VDD))
    small = VDD / 2 + 0.15 * np.sin(2 * np.pi * 600e6 * T)
    ok &= expect("small sine across VDD/2 does not run", not osc.running(T, small, VDD))
    ok &= expect("ring that stops at 150 ns does not run", not osc.running(T, square(200e6, stop=150e-9), VDD))
    ok &= expect("ring that starts at 150 ns runs", osc.running(T, square(200e6, start=150e-9), VDD))
    ok &= expect("20 MHz (2 edges in the window) does not run", not osc.running(T, square(20e6), VDD))
    ok &= expect("100 MHz (10 edges in the window) runs", osc.running(T, square(100e6), VDD))
    ok &= expect("short record fails", raises(lambda: osc.running(T[:100], square(200e6)[:100], VDD)))
    ok &= expect("times out of order fail", raises(lambda: osc.running(T[::-1], square(200e6), VDD)))
    ok &= expect("empty record fails", raises(lambda: osc.running([], [], VDD)))
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
