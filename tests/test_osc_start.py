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


def record(freq, cycles=osc.START_CYCLES, steps=50):
    """Times of a start run at the mapped frequency: the kick, then cycles periods."""
    return np.linspace(0, osc.START_AT + cycles / freq, int(cycles * steps) + 51)


def square(t, freq, start=0.0, stop=1.0):
    v = VDD * (np.sin(2 * np.pi * freq * t) > 0)
    on = (t >= start) & (t <= stop)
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
    t = record(200e6)
    p = 1 / 200e6
    ok &= expect("200 MHz rail to rail runs", osc.running(t, square(t, 200e6), VDD, p))
    ok &= expect("flat near mid-supply does not run", not osc.running(t, np.full_like(t, 0.8), VDD, p))
    small = VDD / 2 + 0.15 * np.sin(2 * np.pi * 200e6 * t)
    ok &= expect("small sine across VDD/2 does not run", not osc.running(t, small, VDD, p))
    judged = t[-1] - osc.START_JUDGED * p
    ok &= expect("ring that stops just before the judged window does not run",
                 not osc.running(t, square(t, 200e6, stop=judged - p), VDD, p))
    ok &= expect("ring that stops inside the judged window does not run",
                 not osc.running(t, square(t, 200e6, stop=judged + 4 * p), VDD, p))
    ok &= expect("ring that reaches full swing just before the judged window runs",
                 osc.running(t, square(t, 200e6, start=judged - p), VDD, p))
    ok &= expect("ring at half its mapped rate does not run", not osc.running(t, square(t, 100e6), VDD, p))
    ok &= expect("ring at 0.8 of its mapped rate runs", osc.running(t, square(t, 160e6), VDD, p))

    # the slowest band at ss, -40 C: a window of fixed cycles, not of fixed time
    t45 = record(45e6)
    grow = np.minimum(1.0, 1e-3 * np.exp((t45 - osc.START_AT) * 45e6 * 0.8).clip(max=1e6))
    ring45 = VDD / 2 + VDD / 2 * grow * np.sign(np.sin(2 * np.pi * 45e6 * t45))
    ok &= expect("45 MHz ring grown from 1 mV runs", osc.running(t45, ring45, VDD, 1 / 45e6))
    decay = VDD / 2 + 1e-3 * np.exp(-(t45 - osc.START_AT) / 5e-9) * np.sin(2 * np.pi * 45e6 * t45)
    ok &= expect("45 MHz kick that decays does not run", not osc.running(t45, decay, VDD, 1 / 45e6))
    late = square(t45, 45e6, start=t45[-1] - 100e-9)
    ok &= expect("45 MHz ring running only for the last 100 ns does not run",
                 not osc.running(t45, late, VDD, 1 / 45e6))

    ok &= expect("record shorter than the judged window fails",
                 raises(lambda: osc.running(t[-100:], square(t, 200e6)[-100:], VDD, p)))
    ok &= expect("times out of order fail", raises(lambda: osc.running(t[::-1], square(t, 200e6), VDD, p)))
    ok &= expect("empty record fails", raises(lambda: osc.running([], [], VDD, p)))
    ok &= expect("no mapped period fails", raises(lambda: osc.running(t, square(t, 200e6), VDD, 0.0)))
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
