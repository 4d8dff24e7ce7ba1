"""Short tests of the divider bench's schedule: FB's delay between runs, one crossing, the sequence.

    python3 tests/test_div_schedule.py      # prints one line a test, exits 1 on any failure
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import div  # noqa: E402
import spice  # noqa: E402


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
    results = []

    # delay linear in the period: 465 ps at 1 GHz (1 ns), 486 ps at 3 GHz (1/3 ns)
    known = 465e-12 + (486e-12 - 465e-12) * (1e-9 - 0.5e-9) / (1e-9 - 1e-9 / 3)
    for order in ((1e9, 3e9), (3e9, 1e9)):
        ph = {"lags": {f: (465e-12 if f == 1e9 else 486e-12) for f in order}}
        got = div.lag_at(ph, 2e9)
        results.append(expect(f"delay at 2 GHz between runs, {order[0] / 1e9:.0f} GHz entered first "
                              f"({got * 1e12:.2f} ps)", abs(got - known) < 1e-15))
    ph = {"lags": {1e9: 465e-12, 3e9: 486e-12}}
    results.append(expect("flat above the runs", abs(div.lag_at(ph, 4e9) - 486e-12) < 1e-15))
    results.append(expect("flat below the runs", abs(div.lag_at(ph, 0.5e9) - 465e-12) < 1e-15))
    results.append(expect("one run: its delay", div.lag_at({"lags": {1e9: 465e-12}}, 3e9) == 465e-12))
    results.append(expect("no run fails", raises(lambda: div.lag_at({"lags": {}}, 1e9))))
    results.append(expect("a garbled delay fails", raises(lambda: div.lag_at({"lags": {1e9: np.nan}}, 1e9))))

    # one crossing in a window of a 1 GHz square wave (rises at 0.25 ns + k ns)
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t % 1e-9) < 0.25e-9, 0.0, 1.8)
    v = np.where((t % 1e-9) > 0.75e-9, 0.0, v)
    at = div.edge_after(t, v, 0.9, True, 1.0e-9, 1.5e-9)
    results.append(expect(f"the rise in (1.0, 1.5) ns at 1.25 ns ({at * 1e9:.4f})", abs(at - 1.25e-9) < 2e-12))
    at = div.edge_after(t, v, 0.9, False, 1.5e-9, 2.0e-9)
    results.append(expect(f"the fall in (1.5, 2.0) ns at 1.75 ns ({at * 1e9:.4f})", abs(at - 1.75e-9) < 2e-12))
    results.append(expect("no crossing fails", raises(lambda: div.edge_after(t, v, 0.9, True, 1.3e-9, 1.7e-9))))
    results.append(expect("two crossings fail", raises(lambda: div.edge_after(t, v, 0.9, True, 1.0e-9, 2.5e-9))))

    # the sequence: every ordered pair of moduli, and the MASH's changes of a long run
    seq = div.sequence()
    pairs = {(a, b) for a, b in zip(seq, seq[1:])}
    results.append(expect("all 64 ordered pairs of 5..12", all((a, b) in pairs for a in div.MODULI for b in div.MODULI)))
    for nint in (6, 7, 8):
        long_run = div.mash11(nint, 0x8000, 96)
        results.append(expect(f"MASH at N = {nint}.5: every change of 96 values is in the bench's",
                              {(a, b) for a, b in zip(long_run, long_run[1:])} <= pairs))
        results.append(expect(f"MASH at N = {nint}.5 reaches {nint - 1} to {nint + 2}",
                              set(div.mash11(nint, 0x8000, div.MASH_VALUES)) == set(range(nint - 1, nint + 3))))
    if not all(results):
        sys.exit(1)


if __name__ == "__main__":
    main()
