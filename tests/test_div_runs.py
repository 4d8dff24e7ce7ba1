"""Divider bench runs: CKV's smooth source, the rest after a screen, a screen and its rest joined"""
import os
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import div  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402


def source_wave(f, vdd, t):
    """The smooth source's expression evaluated at times t."""
    line = div.ckv_source(f, vdd)
    name, plus, minus, expr = line.split(maxsplit=3)
    if not (name == "BCK" and expr.startswith("V=")):
        raise spice.BenchError(f"not a B source: {line}")
    return eval(expr[2:], {"tanh": np.tanh, "sin": np.sin, "time": t})


def result(f, ok=True, high=4.1, early=(100.0, 104.0), lead=(1.49, 1.51), wrong=None):
    r = dict(f=f, ok=ok, errors=0 if ok else 1, periods=21, fb_high_min=high,
             early_ps=early, lead_ckv=lead)
    if wrong is not None:
        r["wrong"] = wrong
    return r


def main():
    c = Checks("div runs")

    # the smooth source: low for a period, then mid-level rises at (k + 1) t + 20 ps, falls t/2 later
    print("div runs: CKV's smooth source at 3 GHz and 1 GHz")
    for f in (3e9, 1e9):
        t = 1.0 / f
        tt = np.arange(0.0, 12 * t, t / 2000)
        v = source_wave(f, 1.8, tt)
        rises = measure.edges(tt, v, 0.9, rising=True)
        falls = measure.edges(tt, v, 0.9, rising=False)
        want = (np.arange(1, 12) * t + div.T_EDGE / 2)[:len(rises)]
        c.check(f"{f / 1e9:.0f} GHz: rises on the PULSE's mid-level times",
                len(rises) == 11 and np.max(np.abs(rises - want)) < 0.2e-12,
                f"({len(rises)} rises, first at {rises[0] * 1e12:.1f} ps)")
        c.check(f"{f / 1e9:.0f} GHz: falls half a period after the rises",
                len(falls) == 11 and np.max(np.abs(falls - rises - t / 2)) < 0.2e-12)
        first = v[tt < t - div.T_EDGE]
        c.check(f"{f / 1e9:.0f} GHz: low through the first period", np.max(first) < 0.02 * 1.8,
                f"(at most {np.max(first):.3f} V)")
        k = np.argmin(np.abs(tt - want[3]))
        slope = (v[k + 1] - v[k - 1]) / (tt[k + 1] - tt[k - 1])
        c.check(f"{f / 1e9:.0f} GHz: slope VDD / T_EDGE at mid-level", abs(slope * div.T_EDGE / 1.8 - 1) < 0.02,
                f"({slope * 1e-9:.1f} V/ns)")
        c.check(f"{f / 1e9:.0f} GHz: swings rail to rail", v.min() > -1e-6 and abs(v.max() - 1.8) < 0.01)
    c.check("the phase run keeps the PULSE", div.ckv_source(1e9, 1.8, phase=True).startswith("VCK ckvs 0 PULSE("))

    # checkpoints: a stop at each time in order, FB tested against half the supply, then run on
    print("div runs: checkpoints of a sequence run")
    write = ["wrdata x.dat v(fb)", "quit"]
    lines = div.checkpoints([10e-9, 20e-9], 1.8, write)
    stops = [ln for ln in lines if ln.startswith("stop when time > ")]
    c.check("two checks: stops at 10 and 20 ns, in order",
            [float(ln.split()[-1]) for ln in stops] == [10e-9, 20e-9]
            and lines.index(stops[0]) < lines.index("run") < lines.index(stops[1]))
    c.check("FB high at a check writes the run and quits",
            lines.count("if fbnow > 0.9") == 2 and lines.count("quit") == 2 and lines.count("resume") == 2)
    c.check("the last resume runs with no stop left", lines[-2:] == ["delete all", "resume"])
    c.check("no checks: one plain run", div.checkpoints([], 1.8, write) == ["run"])
    c.raises("checks out of order fail", lambda: div.checkpoints([20e-9, 10e-9], 1.8, write), spice.BenchError)

    # the phase run's operating point as the later decks' node set; none or a garbled one fails
    print("div runs: the operating point as a node set")
    with tempfile.TemporaryDirectory() as d:
        os.environ["SIGNOFF_DIR"] = d
        path = os.path.join(d, div.OP_FILE)
        c.raises("no operating point fails", lambda: div.op_lines(False), spice.BenchError)
        nodes = ["vddd", "ckv", "fb"] + [f"xd.n{k}" for k in range(30)]
        with open(path, "w") as fh:
            fh.write("* Intermediate Transient Solution\n")
            fh.writelines(f".ic v({n}) = {0.9 + k * 1e-3:g}\n" for k, n in enumerate(nodes))
        got = div.op_lines(False)
        c.check("every node a .nodeset of its value", len(got) == len(nodes) and got[2] == ".nodeset v(fb) = 0.902")
        c.check("the phase run takes none", div.op_lines(True) == [])
        with open(path, "w") as fh:
            fh.writelines(f".ic v({n}) = 0.9\n" for n in nodes if n != "fb")
        c.raises("an operating point without FB fails", lambda: div.op_lines(False), spice.BenchError)

    # the rest of the sequence: every change of the whole sequence, each in its own turn
    print("div runs: the rest after a screen")
    seq = div.sequence()
    rest = div.rest_of(seq)
    screen_pairs = {(a, b) for a, b in zip(seq[:div.SCREEN], seq[1:div.SCREEN])}
    rest_pairs = {(a, b) for a, b in zip(rest[1:], rest[2:])}
    c.check("screen and rest divide every change of the sequence",
            screen_pairs | rest_pairs == {(a, b) for a, b in zip(seq, seq[1:])})
    c.check("the rest starts at the sequence's first modulus", rest[0] == seq[0])
    turns = all((j % 2) == ((j + div.SCREEN - 2) % 2) for j in range(2, len(rest)))
    c.check("each change of the rest keeps its early or late turn",
            turns and rest[2:] == seq[div.SCREEN:] and rest[1] == seq[div.SCREEN - 1])
    keep = div.SCREEN
    div.SCREEN = 21
    c.raises("an odd screen length fails", lambda: div.rest_of(seq), spice.BenchError)
    div.SCREEN = keep

    # a screen and its rest joined: the smaller FB high time and the wider schedule, both orders
    print("div runs: a screen and its rest joined")
    for a, b in ((4.05, 4.12), (4.12, 4.05)):
        j = div.joined(result(3e9, high=a, early=(99.0, 103.0)), result(3e9, high=b, lead=(1.48, 1.52)))
        c.check(f"FB high {a} then {b}: {min(a, b)}", j["ok"] and j["fb_high_min"] == min(a, b))
        c.check(f"FB high {a} then {b}: schedule ranges joined",
                j["early_ps"] == (99.0, 104.0) and j["lead_ckv"] == (1.48, 1.52) and j["periods"] == 42)
    j = div.joined(result(3e9), result(3e9, ok=False, wrong=[(5, 7, 6)]))
    c.check("a wrong rest is wrong, its period counted in the whole sequence",
            not j["ok"] and j["wrong"] == [(5 + div.SCREEN - 2, 7, 6)])
    c.raises("a wrong screen fails", lambda: div.joined(result(3e9, ok=False), result(3e9)), spice.BenchError)
    c.raises("another frequency fails", lambda: div.joined(result(3e9), result(3.1e9)), spice.BenchError)
    c.raises("a garbled rest fails", lambda: div.joined(result(3e9), dict(f=3e9, ok=True)), KeyError)
    c.finish()


if __name__ == "__main__":
    main()
