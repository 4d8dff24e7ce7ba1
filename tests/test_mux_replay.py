"""plumsa tests of the mux bench's replay: output stage, record, replay clock, deck lines"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mux  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

ERRORS = (spice.BenchError, measure.MeasureError)
VDD = 1.8
NS = 1e-9


def trapezoid(period, high, cycles, delay=0.1 * NS, edge=0.1 * NS, step=5e-12, vdd=VDD):
    """A rail-to-rail wave crossing half the supply rising at delay + k*period and falling high
    later, linear edges of the given length."""
    t = np.arange(0, cycles * period, step)
    phase = (t - delay + edge / 2) % period
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return t, vdd * (up - down)


def record(period=1 * NS, high=0.45 * NS, cycles=8, delay=40e-12, **kw):
    """The input wave and CKV as its inverse delay later."""
    t, v = trapezoid(period, high, cycles, **kw)
    _, late = trapezoid(period, high, cycles, delay=0.1 * NS + delay)
    return t, v, VDD - late


def main():
    c = Checks("mux replay")
    with open(os.path.join(ROOT, "tests", "cases", "mux", "vco_stage.spice")) as f:
        text = f.read()

    # output stage
    gate, stage = mux.output_stage(text)
    lines = stage.splitlines()
    c.check("the stage's input is r2", gate == "r2", gate)
    c.check("the two output transistors and the load on CKV, nothing else",
            len(lines) == 5 and lines[0] == ".subckt vco_out A CKV VDD VSS" and lines[-1] == ".ends vco_out"
            and lines[1].startswith("XOP CKV A VDD VDD") and lines[2].startswith("XON VSS A CKV VSS")
            and lines[3] == "Cwl CKV VSS 3f", f"{len(lines)} lines")
    c.check("continuations joined, comments dropped",
            "pd=20.58 ps=20.58" in lines[1] and "$" not in stage and "output" not in stage)
    small = text.replace("Cwl CKV VSS 3f", "Cwl CKV VSS 3f\nCw1 n3 CKV 0.9f")
    _, moved = mux.output_stage(small)
    c.check("a small coupling to a ring node goes to VSS", "Cw1 VSS CKV 0.9f" in moved.splitlines(), moved)
    for name, old, new in [
            ("a second driving node fails", "XON VSS r2 CKV", "XON VSS r1 CKV"),
            ("CKV coupled to another ring node with most of its load fails", "Cwl CKV VSS 3f", "Cwl CKV n3 3f"),
            ("a coupling just over a quarter fails", "Cwl CKV VSS 3f", "Cwl CKV VSS 3f\nCw1 n3 CKV 1.01f"),
            ("a capacitor without a value fails", "Cwl CKV VSS 3f", "Cwl CKV VSS"),
            ("a garbled capacitance fails", "Cwl CKV VSS 3f", "Cwl CKV VSS 3x"),
            ("a resistor on CKV fails", "Cwl CKV VSS 3f", "Rwl CKV VSS 30"),
            ("a gate on CKV fails", "XI3 n3 n2", "XI3 n3 CKV"),
            ("a netlist without the ring fails", ".subckt vco ", ".subckt ring ")]:
        c.raises(name, lambda: mux.output_stage(text.replace(old, new)), ERRORS)
    c.raises("a ring without its .ends fails", lambda: mux.output_stage(text.replace(".ends vco", "")), ERRORS)

    # record: one period from a rising crossing, its falling crossing, CKV's fall after it
    t, v, ckv = record()
    rep = mux.replay_record(t, v, ckv, VDD, 1e9)
    c.check("period 1 ns", abs(rep["period"] - 1 * NS) < 1e-15, f"{rep['period']:.6g}")
    c.check("input falls 0.45 ns after its rise, not 0.55", abs(rep["fall"] - 0.45 * NS) < 1e-14,
            f"{rep['fall']:.6g}")
    c.check("CKV falls 40 ps after the input rises", abs(rep["delay"] - 40e-12) < 1e-14, f"{rep['delay']:.6g}")
    c.check("the period starts and ends at half the supply",
            rep["t"][0] == 0 and abs(rep["t"][-1] - rep["period"]) < 1e-18
            and rep["v"][0] == VDD / 2 and rep["v"][-1] == VDD / 2)
    c.check("the period's points are the record's", np.all(np.diff(rep["t"]) > 0)
            and abs(np.interp(0.3 * NS, rep["t"], rep["v"]) - VDD) < 1e-9
            and abs(np.interp(0.7 * NS, rep["t"], rep["v"])) < 1e-9)
    t2, v2, ckv2 = record(period=2 * NS, high=0.9 * NS)
    c.check("2 ns reads 2 ns", abs(mux.replay_record(t2, v2, ckv2, VDD, 0.5e9)["period"] - 2 * NS) < 1e-15)
    c.raises("an empty record fails", lambda: mux.replay_record([], [], [], VDD, 1e9), ERRORS)
    c.raises("a missing CKV fails", lambda: mux.replay_record(t, v, None, VDD, 1e9), ERRORS)
    c.raises("a record of 3 periods fails",
             lambda: mux.replay_record(*record(cycles=3.5), VDD, 1e9), ERRORS)
    c.raises("a record at 1.01 GHz against 1.0 GHz fails", lambda: mux.replay_record(t, v, ckv, VDD, 1.01e9),
             ERRORS)
    bad = v.copy()
    bad[len(v) // 2] = np.nan
    c.raises("NaN in the record fails", lambda: mux.replay_record(t, bad, ckv, VDD, 1e9), ERRORS)
    c.raises("time and record of unequal length fail", lambda: mux.replay_record(t[:-5], v, ckv, VDD, 1e9),
             ERRORS)

    # not periodic: one period 2 ps longer, or the waveform growing by 5% of the supply
    late = t > 6.1 * NS
    tj = np.where(late, t + 2e-12, t)
    c.raises("a period 2 ps off fails", lambda: mux.replay_record(tj, v, ckv, VDD, 1e9), ERRORS)
    tj = np.where(late, t + 0.5e-12, t)
    c.check("a period 0.5 ps off passes", mux.replay_record(tj, v, ckv, VDD, 1e9)["period"] > 0)
    grow = v * np.where(t < 5.1 * NS, 0.95, 1.0)
    c.raises("a waveform 5% of the supply off fails", lambda: mux.replay_record(t, grow, ckv, VDD, 1e9), ERRORS)
    c.raises("a swing of 0.5 to 1.3 V fails",
             lambda: mux.replay_record(t, 0.5 + v * 0.8 / VDD, ckv, VDD, 1e9), ERRORS)

    # replay clock: runs with time, holds in the middle of CKV's half period at the level
    p, fall = rep["period"], rep["fall"]
    pts = mux.phase_points(rep, 100 * NS, 0.2 * NS, [(60 * NS, 80 * NS, 0), (20 * NS, 40 * NS, 1)])
    ts = [q[0] for q in pts]
    c.check("holds in time order, either order given", ts == sorted(ts) and len(pts) == 6)
    (t0, s0), (a1, s1), (b1, h1), (a2, s2), (b2, h2), (t3, s3) = pts
    c.check("runs with time from its start", t0 == 0 and s0 == 0.2 * NS and abs((s1 - s0) - a1) < 1e-18)
    c.check("CKV high: held with the input in the middle of its low half",
            abs((s1 % p) - (fall + p) / 2) < 1e-15 and 20 * NS <= a1 < 21 * NS and b1 == 40 * NS and h1 == s1)
    c.check("CKV low: held with the input in the middle of its high half",
            abs((s2 % p) - fall / 2) < 1e-15 and 60 * NS <= a2 < 61 * NS and b2 == 80 * NS and h2 == s2)
    c.check("after a hold it runs on from where it stopped", abs((s3 - h2) - (t3 - b2)) < 1e-18
            and t3 == 100 * NS)
    c.raises("overlapping holds fail",
             lambda: mux.phase_points(rep, 100 * NS, 0, [(20 * NS, 40 * NS, 1), (30 * NS, 50 * NS, 0)]), ERRORS)
    c.raises("a hold shorter than the wait for its level fails",
             lambda: mux.phase_points(rep, 100 * NS, 0, [(20 * NS, 20.0001 * NS, 1)]), ERRORS)
    c.raises("a run that ends in a hold fails",
             lambda: mux.phase_points(rep, 30 * NS, 0, [(20 * NS, 40 * NS, 1)]), ERRORS)

    # deck lines: the stage on CKV, the record read at the replay time modulo the period in ns
    mux.REPLAY.clear()
    mux.REPLAY.update(rep, stage=stage, node=gate)
    mux.STAND_IN["farad"] = 17e-15
    txt = mux.replay_lines(mux.REPLAY, 200 * NS, VDD)
    c.check("the ring's stage drives CKV from the replay", "xout rin ckv vddr 0 vco_out" in txt
            and ".subckt vco_out" in txt and "Cdiv ckv 0 1.7000e-14" in txt)
    c.check("the period in ns", "v(phase)-1.0000000*floor(v(phase)/1.0000000)" in txt)
    c.check("a fixed supply: no scale", "*v(vddr)" not in txt)
    c.check("a ramp: the replay follows the supply",
            mux.replay_lines(mux.REPLAY, 200 * NS, VDD, follow_supply=True).rstrip().count(")*v(vddr)/1.8") == 1)
    first = txt.split("Vphase phase 0 pwl(")[1].split()[:2]
    c.check("CKV low at t = 0: the input in the middle of its high half",
            float(first[0]) == 0 and abs(float(first[1]) - fall / 2 / NS) < 1e-6, " ".join(first))
    deck = mux.circuit({"vdd": VDD}, 11, 0.9, 200 * NS)
    c.check("the hand-over decks hold no ring", "xvco" not in deck and "xbias" not in deck and "xout" in deck)
    real = mux.circuit({"vdd": VDD}, 11, 0.9, 200 * NS, real=True)
    c.check("the comparison's real ring", "xvco" in real and "Breplay" not in real)
    c.raises("the real ring can't be held",
             lambda: mux.circuit({"vdd": VDD}, 11, 0.9, 200 * NS, holds=[(20 * NS, 40 * NS, 1)], real=True),
             ERRORS)

    # edges against the nearest of another train
    d = mux.edge_shift(np.array([1.0, 2.0, 3.0]), np.array([0.9, 2.2, 3.05, 9.0]))
    c.check("nearest edge differences -0.1, +0.2, +0.05", np.allclose(d, [-0.1, 0.2, 0.05]), str(d))

    c.finish()


if __name__ == "__main__":
    main()
