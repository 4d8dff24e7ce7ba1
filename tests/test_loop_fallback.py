"""Loop bench's two-run measurements: short tests of benches/phase.py."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import phase   # noqa: E402

F = 999.0e6
FAILED = []


def check(name, ok, detail=""):
    print(f"loop fallback test {name}: {'pass' if ok else 'FAIL'} {detail}")
    if not ok:
        FAILED.append(name)


def raises(fn):
    try:
        fn()
    except phase.PhaseError:
        return True
    return False


def ramp(ppm, span=2e-6, offset=0.3):
    """A phase in cycles, f0 (1 + ppm), sampled at uneven steps as a simulator would."""
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(10e-12, 60e-12, int(span / 35e-12)))
    return t, offset + F * (1 + ppm * 1e-6) * t


def clock(moduli, t0=5e-9, tck=1.0 / F):
    """CKV rising edges and the FB edges that a divider with these moduli makes of them."""
    n = int(sum(moduli)) + 3
    ckv = t0 + tck * np.arange(n)
    starts = np.concatenate([[0], np.cumsum(moduli)]).astype(int)
    return ckv, ckv[starts] + 0.3e-9


def main():
    # phase to frequency: a ramp with a known error, both signs, through the edges and the fit
    for ppm in (50.0, -80.0):
        t, p = ramp(ppm)
        e = phase.phase_edges(t, p)
        f = phase.figures(e, 1.0 / F)
        check(f"phase ramp {ppm:+.0f} ppm", abs(f["ppm"] - ppm) < 0.05, f"({f['ppm']:+.4f} ppm, {len(e)} edges)")
    t, p = ramp(0.0, offset=0.3)
    e = phase.phase_edges(t, p)
    td, pd = np.insert(t, 200, t[200]), np.insert(p, 200, p[200])
    ed = phase.phase_edges(td, pd)
    check("a repeated time point is read once", len(ed) == len(e) and np.max(np.abs(ed - e)) < 1e-15,
          f"({len(ed)} edges against {len(e)})")
    check("first edge where the phase reaches one cycle", abs(e[0] - 0.7 / F) < 1e-15,
          f"({e[0] * 1e12:.3f} ps)")

    # count: CKV edges in every FB period against the latched moduli
    moduli = [10, 10, 9, 11, 10, 10, 9, 10, 11, 10]
    ckv, fb = clock(moduli)
    counts, wrong = phase.period_counts(ckv, fb, moduli)
    check("counts equal the moduli", not wrong and list(counts) == moduli, f"({[int(x) for x in counts]})")
    bad = list(moduli)
    bad[4] = 9
    counts, wrong = phase.period_counts(ckv, fb, bad)
    check("a wrong count fails", wrong == [4], f"(periods {wrong})")
    counts, wrong = phase.period_counts(np.delete(ckv, 25), fb, moduli)
    check("a missing CKV edge fails", wrong == [2], f"(periods {wrong})")

    # FB edges a REF period, windows centred on REF's edges
    ref = fb[:-1] + np.array([0.4, -0.6, 0.9, -1.2, 0.2, 0.0, 1.5, -0.8, 0.3, 0.1]) * 1e-9
    n = phase.per_window(fb, ref, 5e-9)
    check("one FB edge a REF period", np.all(n == 1), f"({[int(x) for x in n]})")
    n = phase.per_window(np.delete(fb, 3), ref, 5e-9)
    check("a missing FB edge shows", n[3] == 0, f"({[int(x) for x in n]})")

    # correction sign from synthetic pump pulses and VCTRL steps
    tt = np.arange(0, 100e-9, 5e-12)
    up = np.zeros_like(tt)
    dn = np.zeros_like(tt)
    for k in range(10):
        up[(tt >= k * 10e-9 + 1e-9) & (tt < k * 10e-9 + 1.6e-9)] = 1.8
        dn[(tt >= k * 10e-9 + 1.1e-9) & (tt < k * 10e-9 + 1.3e-9)] = 1.8
    balance = phase.high_time(tt, up, 0.9, 0, 99e-9) - phase.high_time(tt, dn, 0.9, 0, 99e-9)
    check("UP less DN of ten pulse pairs", abs(balance - 10 * 0.4e-9) < 20e-12, f"({balance * 1e12:.1f} ps)")
    vctrl = 0.8 + np.cumsum(np.where(up > 0.9, 1.0, 0.0) - np.where(dn > 0.9, 1.0, 0.0)) * 1e-5
    step = vctrl[-1] - vctrl[0]
    check("REF leading: UP and a VCTRL rise are right", phase.correction_right(True, balance, step),
          f"({balance * 1e12:+.0f} ps, {step * 1e3:+.2f} mV)")
    check("REF lagging: the same signs are wrong", not phase.correction_right(False, balance, step))
    check("REF lagging: DN and a VCTRL fall are right", phase.correction_right(False, -balance, -step))
    check("a swapped VCTRL step fails", not phase.correction_right(True, balance, -step))
    check("a swapped pump balance fails", not phase.correction_right(True, -balance, step))
    check("no correction fails", not phase.correction_right(True, 0.0, 0.0))

    # garbled input fails
    t, p = ramp(0.0)
    q = p.copy()
    q[100] = np.nan
    check("a NaN in the phase fails", raises(lambda: phase.phase_edges(t, q)))
    check("a phase that falls fails", raises(lambda: phase.phase_edges(t, p[::-1])))
    tb = t.copy()
    tb[300] = tb[298]
    check("time that falls back fails", raises(lambda: phase.phase_edges(tb, p)))
    pf = p.copy()
    pf[300] = pf[299] - 1e-6
    check("one falling phase sample fails", raises(lambda: phase.phase_edges(t, pf)))
    check("phase and time of different length fail", raises(lambda: phase.phase_edges(t[:-1], p)))
    check("a phase of under three cycles fails", raises(lambda: phase.phase_edges(t[:50], p[:50])))
    check("moduli one short fail", raises(lambda: phase.period_counts(ckv, fb, moduli[:-1])))
    check("FB edges out of order fail", raises(lambda: phase.period_counts(ckv, fb[::-1], moduli)))
    check("a NaN modulus fails", raises(lambda: phase.period_counts(ckv, fb, [np.nan] + moduli[1:])))
    check("a span outside the waveform fails", raises(lambda: phase.high_time(tt, up, 0.9, 0, 200e-9)))
    check("a NaN pump time fails", raises(lambda: phase.correction_right(True, np.nan, step)))
    check("no window centre fails", raises(lambda: phase.per_window(fb, [], 5e-9)))

    if FAILED:
        print(f"loop fallback tests: {len(FAILED)} failed: {', '.join(FAILED)}")
        sys.exit(1)
    print("loop fallback tests: all passed")


if __name__ == "__main__":
    main()
