"""plumsa tests of the osc bench's point figures, map order and start runs"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

ERRORS = (spice.BenchError, measure.MeasureError)
VDD = 1.8


def wave(freq, cycles, steps, duty=0.5, delay=0.0, edge=0.02):
    """A trapezoid of the given duty, edges a fraction edge of a period, sampled steps a cycle."""
    t = np.arange(int(cycles * steps) + 1) / (freq * steps)
    phase = (t * freq - delay) % 1.0
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - duty) / edge, 0, 1)
    return t, VDD * (up - down)


def figures(freq=1e9, cycles=8, steps=60, duty=0.5, current=1e-3, measured=3):
    t, ckv = wave(freq, cycles, steps, duty, delay=0.3)
    _, ring = wave(freq, cycles, steps, 0.5, delay=0.1)
    return osc.point_figures(t, ckv, ring, np.full_like(t, -current), VDD, measured)


def short_period(fn):
    try:
        fn()
    except osc.ShortRun as e:
        return e.period
    return None


def main():
    c = Checks("osc measure")

    # point figures
    f, duty, power, steps = figures()
    c.check("1 GHz reads 1 GHz", abs(f / 1e9 - 1) < 1e-6, f"{f:.6g}")
    c.check("supply power is VDD times the current", abs(power / 1.8e-3 - 1) < 1e-9, f"{power:.6g}")
    c.check("steps a cycle counted", 59 <= steps <= 61, f"{steps:.1f}")
    _, low, _, _ = figures(duty=0.3)
    _, high, _, _ = figures(duty=0.7)
    c.check("duty 30% reads 30%, not 70%", abs(low - 0.3) < 2e-3, f"{low:.4f}")
    c.check("duty 70% reads 70%", abs(high - 0.7) < 2e-3, f"{high:.4f}")
    t, ckv = wave(1e9, 8, 60)
    ring = np.concatenate([wave(0.5e9, 2, 120)[1], wave(1e9, 6, 60, delay=0.0)[1][1:]])[:len(t)]
    f, _, _, _ = osc.point_figures(t, ckv, ring, np.full_like(t, -1e-3), VDD, 3)
    c.check("only the last cycles count (half rate first)", abs(f / 1e9 - 1) < 1e-6, f"{f:.6g}")
    period = short_period(lambda: figures(cycles=3.5))
    c.check("too few cycles is a short run with its period",
            period is not None and abs(period * 1e9 - 1) < 1e-6)
    c.check("45 steps a cycle is a short run", short_period(lambda: figures(steps=45)) is not None)
    t, ckv = wave(1e9, 8, 60)
    flat = short_period(lambda: osc.point_figures(t, ckv, np.zeros_like(t), -np.ones_like(t), VDD, 3))
    c.check("a flat ring is a short run without a period", flat is None)
    t, ckv = wave(1e9, 8, 60)
    f, duty, power, _ = osc.point_figures(t, None, ckv, -np.ones_like(t), VDD, 3)
    c.check("ring alone: frequency, no duty or power",
            abs(f / 1e9 - 1) < 1e-6 and duty is None and power is None)
    t4, ckv4 = wave(1e9, 4.5, 60)
    c.check("ring alone needs no CKV cycles after the ring's",
            abs(osc.point_figures(t4, None, ckv4, -np.ones_like(t4), VDD, 3)[0] / 1e9 - 1) < 1e-6)
    late = np.where(t4 > 2e-9, ckv4, 0)
    c.check("CKV short of cycles is a short run",
            short_period(lambda: osc.point_figures(t4, late, ckv4, -np.ones_like(t4), VDD, 3)) is not None)
    bad = ckv.copy()
    bad[100] = np.nan
    c.raises("NaN in CKV fails", lambda: osc.point_figures(t, bad, ckv, -np.ones_like(t), VDD, 3), ERRORS)
    c.raises("supply sourcing current fails",
             lambda: osc.point_figures(t, ckv, ckv, np.ones_like(t), VDD, 3), ERRORS)

    # supply power with the window's ends between steps
    t, ckv = wave(1e9, 8, 60, delay=0.3)
    _, ring = wave(1e9, 8, 60, delay=0.1)
    ramp = -(1e-3 + 1e-3 * t / t[-1])
    rises = measure.edges(t, ckv, VDD / 2)[-4:]
    _, _, power, _ = osc.point_figures(t, ckv, ring, ramp, VDD, 3)
    exact = VDD * (1e-3 + 1e-3 * (rises[0] + rises[-1]) / 2 / t[-1])
    c.check("power over a ramp exact with the ends off the grid", abs(power / exact - 1) < 1e-9,
            f"{power / exact - 1:+.2e}")
    ramp[5] = np.nan
    c.raises("NaN in the supply fails", lambda: osc.point_figures(t, ckv, ring, ramp, VDD, 3), ERRORS)

    # map order
    levels = [0.4, 0.9, 1.4]
    order = osc.map_order(levels)
    c.check("every band at every level once", sorted((b, v) for b, v, _ in order) ==
            sorted((b, v) for b in range(osc.NB) for v in levels))
    c.check("each level from band 31 down", all([b for b, v, _ in order if v == lv] == list(range(31, -1, -1))
                                                for lv in levels))
    bases = {(b, v): basis for b, v, basis in order}
    c.check("first point from the coarse run", order[0][:2] == (31, 0.4) and bases[(31, 0.4)] == "$tp1")
    c.check("later levels start from band 31 before", bases[(31, 0.9)] == bases[(31, 1.4)] == "$tlevel")
    c.check("band 30 from band 31", all(bases[(30, v)] == "$tp1" for v in levels))
    c.check("lower bands extrapolate", all(bases[(b, v)] is None for b in range(30) for v in levels))

    # estimate run: at most a fiftieth of the period and its fourth rise in the run, either way
    text = "\n".join(osc.estimate_cmds(VDD, 31, 0.4, "$tp1"))
    step = float(re.search(r"let ts = est\*([\d.e+-]+)/50", text).group(1)) / 50
    length = float(re.search(r"let tstop = est\*([\d.e+-]+)", text).group(1))
    spread = osc.ESTIMATE_SPREAD
    c.check("estimate steps fine enough with the basis long", step * spread <= 1 / 50 + 1e-12, f"{step:.5f}")
    c.check("estimate run holds its rises with the basis short", length / spread >= osc.ESTIMATE_CYCLES,
            f"{length:.3f}")
    c.check("estimate run measures ring rises 2 to 4", "rise=2" in text and "rise=4" in text)

    # start run: a fixed number of mapped periods after the kick, 25 steps a period
    text = "\n".join(osc.start_cmds(VDD, 3, 5, 0.4, 1 / 45e6, "start_003.dat"))
    first = "\n".join(osc.start_cmds(VDD, 0, 0, 0.4, 1 / 45e6, "start_000.dat"))
    tran = re.search(r"^tran (\S+) (\S+)$", text, re.M)
    step, stop = float(tran.group(1)), float(tran.group(2))
    c.check("45 MHz start run: the kick, then 30 periods",
            abs(stop / (osc.START_AT + osc.START_CYCLES / 45e6) - 1) < 1e-4, f"{stop:.4g}")
    c.check("45 MHz start run: 25 steps a period", abs(step * 45e6 * 25 - 1) < 1e-3, f"{step:.4g}")
    c.check("start run sets band 5 (bits 0 and 2) and 0.4 V",
            "alter Vbs0 dc=1.8" in text and "alter Vbs1 dc=0" in text and "alter Vbs2 dc=1.8" in text
            and "alter Vct dc=0.40000" in text)
    c.check("first start point sizes the kick from the node's capacitance for 1 mV",
            "let peak = cnode*0.001/5e-12" in first and "ac lin 1" in first and "[ 0 $peak" in first)
    c.check("later start points reuse the first point's kick",
            "ac lin" not in text and "let peak" not in text and "[ 0 $peak" in text)
    c.check("start run has no initial condition", "uic" not in text and ".ic" not in text)

    # band overlap
    f = {}
    for b in range(osc.NB):
        f[(b, 0.4)] = 1.0 + 0.1 * b
        f[(b, 1.4)] = 1.3 + 0.1 * b
    (overlap, at), _ = osc.band_overlap(f, 0.4, 1.4)
    c.check("overlap two thirds of a span", abs(overlap - 2 / 3) < 1e-12, f"{overlap:.4f}")
    f2 = dict(f)
    f2[(6, 1.4)] = 1.85
    (overlap, at), _ = osc.band_overlap(f2, 0.4, 1.4)
    c.check("smaller span of the two taken, the lower band's", at == 6 and abs(overlap - 0.6) < 1e-12)
    f3 = dict(f)
    f3[(7, 0.4)] = 1.75
    (overlap, at), _ = osc.band_overlap(f3, 0.4, 1.4)
    c.check("smaller span of the two taken, the upper band's", at == 6 and abs(overlap - 0.6) < 1e-12,
            f"{overlap:.4f} at {at}")
    f4 = dict(f)
    f4[(9, 1.4)] = 0.5
    c.raises("a band falling with VCTRL fails", lambda: osc.band_overlap(f4, 0.4, 1.4), ERRORS)
    c.finish()


if __name__ == "__main__":
    main()
