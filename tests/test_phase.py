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

    # an output clock that repeats its input 300 ps later, or 1.3 periods later
    ein = 1e-6 + k * T
    for lag in (300e-12, 1.3 * T):
        f = phase.follows(ein + lag, ein, 1.2e-6, 2.5e-6)
        check(f"follows at {lag * 1e12:.0f} ps", f["n_in"] == f["n_out"] > 1000
              and abs(f["delay"] - (lag % T)) < 1e-15 and f["spread"] < 1e-15,
              f"({f['n_in']} in, {f['n_out']} out, {f['delay'] * 1e12:.1f} ps)")

    # a dropped, an extra and a late output edge show
    eout = ein + 300e-12
    f = phase.follows(np.delete(eout, 1000), ein, 1.2e-6, 2.5e-6)
    check("follows sees a dropped edge", f["n_out"] == f["n_in"] - 1, f"({f['n_in']}, {f['n_out']})")
    f = phase.follows(np.insert(eout, 1000, eout[1000] + 0.5 * T), ein, 1.2e-6, 2.5e-6)
    check("follows sees an extra edge", f["n_out"] == f["n_in"] + 1, f"({f['n_in']}, {f['n_out']})")
    late = eout.copy()
    late[1000] += 200e-12
    f = phase.follows(late, ein, 1.2e-6, 2.5e-6)
    check("follows sees a late edge", abs(f["spread"] - 200e-12) < 1e-15, f"({f['spread'] * 1e12:.1f} ps)")
    check("follows with no output fails", raises(lambda: phase.follows([], ein, 1.2e-6, 2.5e-6)))
    check("follows over an empty span fails", raises(lambda: phase.follows(eout, ein, 2.5e-6, 1.2e-6)))
    bad = eout.copy()
    bad[10] = np.nan
    check("follows with a NaN fails", raises(lambda: phase.follows(bad, ein, 1.2e-6, 2.5e-6)))

    # mean of a 0/3 mA square wave with 25% duty, and of a ramp, on uneven steps
    tt = np.sort(np.concatenate([np.linspace(0, 1e-6, 4001), np.linspace(0, 1e-6, 377)[1:-1]]))
    sq = np.where((tt * 1e8) % 1.0 < 0.25, 3e-3, 0.0)
    m = phase.mean_between(tt, sq, 0.1e-6, 0.9e-6)
    check("mean of a 25% square wave", abs(m - 0.75e-3) < 0.01e-3, f"({m * 1e3:.4f} mA)")
    m = phase.mean_between(tt, 2.0 * tt / 1e-6, 0.2e-6, 0.6e-6)
    check("mean of a ramp", abs(m - 0.8) < 1e-9, f"({m:.6f})")
    check("mean outside the waveform fails", raises(lambda: phase.mean_between(tt, sq, 0.5e-6, 1.5e-6)))
    check("mean over a reversed span fails", raises(lambda: phase.mean_between(tt, sq, 0.6e-6, 0.2e-6)))
    check("mean of a garbled waveform fails", raises(lambda: phase.mean_between(tt, sq[:-1], 0.1e-6, 0.9e-6)))

    # settling of 0.1 V exp(-t / 100 ns) into 5 mV: 300 ns, and 0 when already inside
    ts = np.linspace(0, 2e-6, 20001)
    v = 0.9 + 0.1 * np.exp(-ts / 100e-9)
    s = phase.settle_time(ts, v, 0.0, 2e-6, 0.9, 5e-3)
    check("settling of an exponential", abs(s - 100e-9 * np.log(20)) < 0.2e-9, f"({s * 1e9:.1f} ns)")
    s = phase.settle_time(ts, -v + 1.8, 0.0, 2e-6, 0.9, 5e-3)
    check("settling from below", abs(s - 100e-9 * np.log(20)) < 0.2e-9, f"({s * 1e9:.1f} ns)")
    check("settled from the start", phase.settle_time(ts, v, 1e-6, 2e-6, 0.9, 5e-3) == 0.0)
    check("settling over no samples fails", raises(lambda: phase.settle_time(ts, v, 3e-6, 4e-6, 0.9, 5e-3)))

    if FAILED:
        print(f"phase tests: {len(FAILED)} failed: {', '.join(FAILED)}")
        sys.exit(1)
    print("phase tests: all passed")


if __name__ == "__main__":
    main()
