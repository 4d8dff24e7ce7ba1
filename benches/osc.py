"""Bench osc: the ring's band map f(band, VCTRL) at one corner and one temperature.

Cells vco and bias (the real IREF line). One deck measures every band 0..31 at the two edges of
the control window (VCTRL = 0.4 V and VDD - 0.4 V) and at mid (VDD/2): a .control loop alters the
band and VCTRL sources and runs a transient of about 24 cycles at 50 steps a cycle (trap), each
step sized from the period just measured; the points run in a serpentine (low, mid, high, then
high, mid, low) so that each estimate is close. CKV, the ring's supply current and nothing else
are written per point; the period, duty and power come from the last 10 whole cycles.
A second deck takes Kvco at mid +- 0.1 V in the band nearest 1.0 GHz at mid.
A third deck starts the ring from its balance point: at each start point the transient begins at the
operating point (every ring node at the same voltage, no .ic), a charge of START_KICK is put on the
first ring node, and CKV must swing rail to rail at the end of the run.

Figures:
  f_low_ghz        band 0 at VCTRL = 0.4 V
  f_high_ghz       band 31 at VCTRL = VDD - 0.4 V
  overlap_min_pct  min over b of (f_hi(b) - f_lo(b+1)) / min(span(b), span(b+1)), in %
  step_span_max    max over b of (f_mid(b+1) - f_mid(b)) / min(span(b), span(b+1))
  kvco_mhz_v       band nearest 1.0 GHz at mid, slope at mid (+-0.1 V)
  duty_min_pct, duty_max_pct   CKV duty at VDD/2 over every point inside 0.6 to 1.0 GHz
  power_mw_1g      the vco block's supply (ring, DAC, starver bias, restorer; not the bias block)
                   at the band nearest 1.0 GHz, mid
  start_stopped    start points whose ring did not run from its balance point; any makes the
                   bench fail, after the other figures are printed
The whole map is written to $SIGNOFF_DIR/band_map.csv (band, vctrl_v, f_ghz, duty_pct, p_mw).
CKV drives 20 fF here: the divider's and the mux's clock inputs with their wires.
"""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise  # noqa: E402
import spice  # noqa: E402

NB = 32
CKV_LOAD = "20f"
CYCLES = 24          # per point; the first ones are start-up, the last 10 are measured
MEASURED = 10
STEPS = 50           # per cycle, trap

# start from the balance point: (band, VCTRL as lo, mid or hi)
START_POINTS = [(0, "lo"), (0, "mid"), (16, "lo"), (31, "lo"), (31, "hi")]
START_KICK = 0.5e-15     # C into the first ring node, about 8 mV: far below any .ic kick
START_AT = 2e-9
START_TIME = 300e-9
START_STEP = 20e-12
START_WINDOW = 100e-9    # CKV is judged over the last part of the run
START_EDGES = 5          # rising edges needed there (band 0 runs above 100 MHz at every corner)


def circuit(vdd):
    return f"""VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
xbias ircp iref vddb 0 bias
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VCT vctl 0 {vdd / 2}
xvco vctl b4 b3 b2 b1 b0 iref ckv vddr 0 vco
CL ckv 0 {CKV_LOAD}
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}
"""


def point_cmds(vdd, band, vctl, fname):
    """Alter the sources, run one transient sized from the last period, write CKV and I(VDDR)."""
    c = [f"alter VB{b} dc={vdd if band >> b & 1 else 0}" for b in range(5)]
    c += [f"alter VCT dc={vctl:.4f}",
          f"let ts = $tp/{STEPS}",
          f"let tstop = $tp*{CYCLES}",
          "tran $&ts $&tstop",
          f"wrdata {fname} v(ckv) i(vddr)",
          # next estimate: a period from cycles 4..6 of this run (start-up is over by then)
          f"meas tran tpn trig v(ckv) val={vdd / 2} rise=4 targ v(ckv) val={vdd / 2} rise=6",
          "let tpx = tpn/2",
          'set tp = "$&tpx"']
    return c


def analyse(path, vdd):
    """Frequency, duty at VDD/2 and ring supply power over the last whole cycles."""
    t, (v, i) = spice.wrdata(path)
    r = spice.crossings(t, v, vdd / 2, rising=True)
    fl = spice.crossings(t, v, vdd / 2, rising=False)
    if len(r) < MEASURED + 3:
        raise spice.BenchError(f"{path}: only {len(r)} rising CKV edges (ring not running?)")
    r = r[-(MEASURED + 1):]
    per = np.diff(r)
    f = 1.0 / per.mean()
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        x = fl[(fl > a) & (fl < b)]
        if len(x) != 1:
            raise spice.BenchError(f"{path}: CKV has {len(x)} falling edges in a cycle")
        highs.append(x[0] - a)
    duty = 100.0 * np.sum(highs) / (r[-1] - r[0])
    m = (t >= r[0]) & (t <= r[-1])
    q = np.trapezoid(-i[m], t[m])
    p = vdd * q / (r[-1] - r[0])
    if not (np.isfinite(f) and f > 0 and p > 0):
        raise spice.BenchError(f"{path}: no valid frequency or power")
    return f, duty, p


def run_points(name, vdd, points, tp0):
    """One deck over the points [(band, vctl)]; returns {(band, vctl): (f, duty, p)}."""
    d = spice.run_dir()
    lines = [spice.deck_head(f"osc {name}: ring band map"), circuit(vdd),
             ".control", "set num_threads=1", f"set tp = {tp0:.4e}"]
    # a coarse start-up run at the first point sets the first estimate of the period
    lines += point_cmds(vdd, points[0][0], points[0][1], "none")[:-4]
    lines += [f"meas tran tpn trig v(ckv) val={vdd / 2} rise=4 targ v(ckv) val={vdd / 2} rise=6",
              "let tpx = tpn/2", 'set tp = "$&tpx"', "destroy all"]
    files = []
    for k, (b, vc) in enumerate(points):
        fn = f"{name}_{k:03d}.dat"
        files.append(fn)
        lines += point_cmds(vdd, b, vc, fn)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), name)
    out = {}
    for (b, vc), fn in zip(points, files):
        out[(b, vc)] = analyse(os.path.join(d, fn), vdd)
        os.remove(os.path.join(d, fn))   # waveforms are not kept
    return out


def running(t, v, vdd, window=START_WINDOW, edges=START_EDGES):
    """True if v swings rail to rail over the last window: at least edges rising crossings of
    VDD/2, and lows under 10% and highs over 90% of VDD."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.diff(t) > 0):
        raise spice.BenchError("start check: no usable CKV record")
    if t[-1] - t[0] < window:
        raise spice.BenchError("start check: CKV record shorter than the judged window")
    m = t >= t[-1] - window
    rises = spice.crossings(t[m], v[m], vdd / 2, rising=True)
    return bool(len(rises) >= edges and v[m].min() < 0.1 * vdd and v[m].max() > 0.9 * vdd)


def start_checks(corner, vdd, points):
    """Run the ring from its balance point at each (band, vctrl); returns [(band, vctrl, ok)]."""
    text = noise.netlist_text()
    out = []
    for k, (band, vctl) in enumerate(points):
        print(f"osc {corner}: start from the balance point {k + 1} of {len(points)}, band {band}, "
              f"VCTRL {vctl:.3f} V", flush=True)
        kick = noise.kick_source(noise.RING_NODES[0], [START_AT], [START_KICK])
        body, _ = noise.ring_circuit(text, vdd, band, vctl, kick)
        name = f"start{k}"
        deck = (spice.deck_head(f"osc: ring start from its balance point, band {band}") + body +
                f".control\nset num_threads=1\ntran {START_STEP:g} {START_TIME:g}\n"
                f"wrdata {name}.dat v(ckv)\nquit\n.endc\n.end\n")
        spice.run(deck, name)
        path = os.path.join(spice.run_dir(), name + ".dat")
        t, (v,) = spice.wrdata(path)
        os.remove(path)
        ok = running(t, v, vdd)
        spice.note(f"start band {band} VCTRL {vctl:.3f} V: {'runs' if ok else 'STOPPED'}")
        out.append((band, vctl, ok))
    return out


def main():
    c = spice.corner()
    vdd = c["vdd"]
    lo, mid, hi = 0.4, round(vdd / 2, 4), round(vdd - 0.4, 4)
    pts = []
    for b in range(NB):
        seq = (lo, mid, hi) if b % 2 == 0 else (hi, mid, lo)
        pts += [(b, v) for v in seq]
    m = run_points("map", vdd, pts, 10e-9)

    f = {k: v[0] for k, v in m.items()}
    span = [f[(b, hi)] - f[(b, lo)] for b in range(NB)]
    if min(span) <= 0:
        raise spice.BenchError("a band's frequency does not rise with VCTRL")
    ov = [(f[(b, hi)] - f[(b + 1, lo)]) / min(span[b], span[b + 1]) for b in range(NB - 1)]
    st = [(f[(b + 1, mid)] - f[(b, mid)]) / min(span[b], span[b + 1]) for b in range(NB - 1)]

    # band nearest 1.0 GHz at mid: Kvco and power there
    b1 = min(range(NB), key=lambda b: abs(f[(b, mid)] - 1e9))
    k = run_points("kvco", vdd, [(b1, mid - 0.1), (b1, mid + 0.1)], 1.0 / f[(b1, mid)])
    kvco = (k[(b1, mid + 0.1)][0] - k[(b1, mid - 0.1)][0]) / 0.2

    inr = [v[1] for (key, v) in m.items() if 0.6e9 <= v[0] <= 1.0e9]
    if not inr:
        raise spice.BenchError("no point of the map lies inside 0.6 to 1.0 GHz")

    with open(os.path.join(spice.run_dir(), "band_map.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["# osc band map", c["name"], f"vdd {vdd} V", f"temp {c['temp']} C",
                    f"dir {spice.run_dir()}"])
        w.writerow(["band", "vctrl_v", "f_ghz", "duty_pct", "p_mw"])
        for b in range(NB):
            for v in (lo, mid, hi):
                fr, du, p = m[(b, v)]
                w.writerow([b, v, f"{fr / 1e9:.5f}", f"{du:.2f}", f"{p * 1e3:.4f}"])

    spice.note(f"corner {c['name']} vdd {vdd} V temp {c['temp']} C")
    spice.note(f"band {b1} is nearest 1.0 GHz at mid ({f[(b1, mid)] / 1e9:.4f} GHz)")
    spice.note("band  f(0.4V)  f(mid)  f(VDD-0.4)  GHz")
    for b in range(NB):
        spice.note(f"{b:4d}  {f[(b, lo)] / 1e9:.4f}  {f[(b, mid)] / 1e9:.4f}  {f[(b, hi)] / 1e9:.4f}")

    spice.figure("f_low_ghz", f[(0, lo)] / 1e9)
    spice.figure("f_high_ghz", f[(NB - 1, hi)] / 1e9)
    spice.figure("overlap_min_pct", 100.0 * min(ov))
    spice.figure("step_span_max", max(st))
    spice.figure("kvco_mhz_v", kvco / 1e6)
    spice.figure("duty_min_pct", min(inr))
    spice.figure("duty_max_pct", max(inr))
    spice.figure("power_mw_1g", m[(b1, mid)][2] * 1e3)

    # start from the balance point, no initial condition
    level = {"lo": lo, "mid": mid, "hi": hi}
    starts = start_checks(c["name"], vdd, [(b, level[v]) for b, v in START_POINTS])
    stopped = [(b, v) for b, v, ok in starts if not ok]
    spice.figure("start_stopped", len(stopped))
    if stopped:
        raise spice.BenchError("the ring does not start from its balance point at " +
                               ", ".join(f"band {b} VCTRL {v:.3f} V" for b, v in stopped))


if __name__ == "__main__":
    spice.main(main)
