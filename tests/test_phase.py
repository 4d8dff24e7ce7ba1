"""Phase error against an ideal grid: short tests of benches/phase.py."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import phase   # noqa: E402

T = 1.0 / 999.0e6
FAILED = []


def check(name, ok, detail=""):
    print(f"phase test {name}: {'pass' if ok else 'FAIL'} {detail}")
    if not ok:
        FAILED.append(name)


def raises(fn):
    try:
        fn()
    except phase.PhaseError:
        return True
    return False


def main():
    k = np.arange(2000)

    # clock 50 ppm fast, then 80 ppm slow: signed, not swapped
    for ppm in (50.0, -80.0):
        e = 1e-6 + k * T / (1 + ppm * 1e-6)
        f = phase.figures(e, T)
        check(f"ppm {ppm:+.0f}", abs(f["ppm"] - ppm) < 0.01, f"({f['ppm']:.4f})")
        check(f"ppm {ppm:+.0f} leaves no residual", f["resid"] < 1e-15, f"({f['resid']:.2e} s)")

    # sine wander of 40 ps amplitude on an exact grid: range 80 ps, rms residual 28.3 ps
    e = 1e-6 + k * T + 40e-12 * np.sin(2 * np.pi * k / 500.0)
    f = phase.figures(e, T)
    check("range of a 40 ps sine", abs(f["range"] - 80e-12) < 0.5e-12, f"({f['range'] * 1e12:.2f} ps)")
    check("residual of a 40 ps sine", abs(f["resid"] - 40e-12 / np.sqrt(2)) < 1e-12,
          f"({f['resid'] * 1e12:.2f} ps)")

    # windows: first half 100 ppm fast, second half exact
    half = 1000
    e1 = k[:half] * T / (1 + 100e-6)
    e2 = e1[-1] + np.arange(1, half + 1) * T
    w = phase.window_ppm(np.concatenate([e1, e2]), T, 500 * T)
    check("windows pick the fast half", len(w) == 3 and abs(w[0][1] - 100) < 0.5 and abs(w[2][1]) < 0.5,
          f"({[round(x[1], 2) for x in w]})")

    # missing, doubled, garbled and short inputs fail
    e = 1e-6 + k * T
    check("a missing edge fails", raises(lambda: phase.figures(np.delete(e, 700), T)))
    check("a doubled edge fails", raises(lambda: phase.figures(np.insert(e, 700, e[700] + 1e-12), T)))
    bad = e.copy()
    bad[3] = np.nan
    check("a NaN fails", raises(lambda: phase.figures(bad, T)))
    check("two edges fail", raises(lambda: phase.figures(e[:2], T)))
    check("no edges fail", raises(lambda: phase.figures([], T)))

    if FAILED:
        print(f"phase tests: {len(FAILED)} failed: {', '.join(FAILED)}")
        sys.exit(1)
    print("phase tests: all passed")


if __name__ == "__main__":
    main()
