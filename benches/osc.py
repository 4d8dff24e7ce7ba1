"""Ring oscillator bench: band map, range, overlap, gain and duty"""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

NB = 32
CYCLES = 24          # a point; the first ones are start-up, the last MEASURED are measured
MEASURED = 10
STEPS = 50           # a cycle, trap
DIV_MODULUS = 10     # the divider's static modulus while it loads CKV
CKV_STAND_IN = "20f" # the divider's and mux's clock inputs with their wires, in the map only

# start from the balance point: (band, VCTRL as lo, mid or hi)
START_POINTS = [(0, "lo"), (0, "mid"), (16, "lo"), (31, "lo"), (31, "hi")]
START_KICK = 0.5e-15     # C into the first ring node, about 8 mV: far below any .ic kick
START_AT = 2e-9
START_TIME = 300e-9
START_WINDOW = 100e-9    # CKV is judged over the last part of the run
START_EDGES = 5          # rising edges needed there (band 0 runs above 100 MHz at every corner)

# The map stands CKV's next stages in by a capacitor, because the divider and the mux in every one
# of its 96 points cost five times the ring's own CPU time. The range, gain and power points run
# with the real next stages, and load_shift_pct says how far the stand-in moves the ring there.


def circuit(vdd, loaded):
    """Bias, ring, band bits through the logic's drivers, and CKV loaded by its next stages
    (or, not loaded, by their stand-in)."""
    bits = "\n".join(f"VB{b} b{b}s 0 0\nxdb{b} b{b}s b{b} vddl 0 ctl_drv" for b in range(5))
    p = ["vddl" if DIV_MODULUS >> b & 1 else "0" for b in (3, 2, 1, 0)]
    return f"""VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
xbias ircp iref vddb 0 bias
{bits}
VCT vctl 0 {vdd / 2}
xvco vctl b4 b3 b2 b1 b0 iref ckv vddr 0 vco
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}
""" + (f"""* CKV's next stages, their static inputs tied: the divider at a fixed modulus, and the mux's
* clock pin with its CKV side held clear by POR as at power-up
xdiv ckv {' '.join(p)} fb vddl 0 div
xmux 0 ckv 0 0 0 vddl ack out vddl 0 mux
CL out 0 1p
""" if loaded else f"Cstand ckv 0 {CKV_STAND_IN}\n")


def point_cmds(vdd, band, vctl, fname):
    """Set the band and VCTRL, run one transient sized from the last period, write CKV and I(VDDR)."""
    c = [f"alter VB{b} dc={vdd if band >> b & 1 else 0}" for b in range(5)]
    c += [f"alter VCT dc={vctl:.4f}",
          f"let ts = $tp/{STEPS}",
          f"let tstop = $tp*{CYCLES}",
          "tran $&ts $&tstop",
          f"wrdata {fname} v(ckv) i(vddr)"]
    return c


def next_estimate(vdd):
    """Take the next point's period from cycles 4 to 6 of this run, once start-up is over."""
    return [f"meas tran tpn trig v(ckv) val={vdd / 2} rise=4 targ v(ckv) val={vdd / 2} rise=6",
            "let tpx = tpn/2",
            'set tp = "$&tpx"']


def analyse(path, vdd):
    """Frequency, duty at VDD/2 and ring supply power over the last whole cycles."""
    t, (v, i) = spice.wrdata(path)
    rises = measure.edges(t, v, vdd / 2, rising=True)
    falls = measure.edges(t, v, vdd / 2, rising=False)
    if len(rises) < MEASURED + 3:
        raise spice.BenchError(f"{path}: only {len(rises)} rising CKV edges (ring not running?)")
    rises = rises[-(MEASURED + 1):]
    f = measure.frequency(rises)
    duty = measure.duty(rises, falls)
    window = (t >= rises[0]) & (t <= rises[-1])
    power = vdd * np.trapezoid(-i[window], t[window]) / (rises[-1] - rises[0])
    if not power > 0:
        raise spice.BenchError(f"{path}: no supply power")
    return f, duty, power


def run_points(name, vdd, points, tp0, label, loaded=False, periods=None):
    """One deck over the points [(band, vctl)]; returns {(band, vctl): (f, duty, p)}. Each point's
    window comes from the last point's period, or from periods {(band, vctl): period} if given."""
    d = spice.run_dir()
    lines = [spice.deck_head(f"osc {name}: ring band map"), spice.drivers(), circuit(vdd, loaded),
             ".control", "set num_threads=1", f"set tp = {tp0 or 1e-9:.4e}"]

    # start-up run at the first point for the first period estimate
    if periods is None:
        lines += point_cmds(vdd, points[0][0], points[0][1], "none")[:-1]
        lines += next_estimate(vdd) + ["destroy all"]

    files = []
    for k, (b, vc) in enumerate(points):
        if k == 0 or b != points[k - 1][0]:
            lines.append(f"echo progress {label}: band {b} of {NB}")
        if periods is not None:
            lines.append(f"set tp = {periods[(b, vc)]:.4e}")
        fn = f"{name}_{k:03d}.dat"
        files.append(fn)
        lines += point_cmds(vdd, b, vc, fn) + next_estimate(vdd) + ["destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), name, timeout=60 * len(points) + 300)

    out = {}
    for (b, vc), fn in zip(points, files):
        out[(b, vc)] = analyse(os.path.join(d, fn), vdd)
        os.remove(os.path.join(d, fn))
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
    rises = measure.edges(t[m], v[m], vdd / 2, rising=True)
    return bool(len(rises) >= edges and v[m].min() < 0.1 * vdd and v[m].max() > 0.9 * vdd)


def start_checks(label, vdd, points):
    """Run the ring from its balance point at each (band, vctrl, frequency from the map), 50 steps
    of the mapped period; returns [(band, vctrl, ok)]."""
    text = noise.netlist_text()
    out = []
    for k, (band, vctl, freq) in enumerate(points):
        print(f"{label}: start from the balance point {k + 1} of {len(points)}, band {band}, "
              f"VCTRL {vctl:.3f} V", flush=True)
        kick = noise.kick_source(noise.RING_NODES[0], [START_AT], [START_KICK])
        body, _ = noise.ring_circuit(text, vdd, band, vctl, kick)
        name = f"start{k}"
        step = 1.0 / freq / STEPS
        deck = (spice.deck_head(f"osc: ring start from its balance point, band {band}") + body +
                f".control\nset num_threads=1\ntran {step:.4e} {START_TIME:g}\n"
                f"wrdata {name}.dat v(ckv)\nquit\n.endc\n.end\n")
        spice.run(deck, name)
        path = os.path.join(spice.run_dir(), name + ".dat")
        t, (v,) = spice.wrdata(path)
        os.remove(path)
        ok = running(t, v, vdd)
        spice.note(f"start band {band} VCTRL {vctl:.3f} V: {'runs' if ok else 'STOPPED'}")
        out.append((band, vctl, ok))
    return out


def mismatch_sample():
    """True under a mismatch sample (device mismatch switched on in the corner header). A seed
    without mismatch in the header can't be judged, so it fails."""
    with open(spice.env("HEADER")) as f:
        text = f.read().replace(" ", "").lower()
    on = "mc_mm_switch=1" in text
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    if seed != "none" and not on:
        raise spice.BenchError(f"seed {seed} given but the corner header has no device mismatch")
    return on


def overlap_only(label, vdd, lo, hi):
    """A mismatch sample: the band map and its overlap, nothing else (no loaded, gain or start
    runs). The map keeps its mid points, because each point's window is sized from the point
    before it and a jump from one edge of the window to the other left too few cycles."""
    mid = round(vdd / 2, 4)
    points = []
    for b in range(NB):
        points += [(b, v) for v in ((lo, mid, hi) if b % 2 == 0 else (hi, mid, lo))]
    m = run_points("map", vdd, points, 10e-9, label)
    f = {k: v[0] for k, v in m.items()}
    span = [f[(b, hi)] - f[(b, lo)] for b in range(NB)]
    if min(span) <= 0:
        raise spice.BenchError("a band's frequency does not rise with VCTRL")
    overlap = [(b, (f[(b, hi)] - f[(b + 1, lo)]) / min(span[b], span[b + 1])) for b in range(NB - 1)]
    overlap_min, overlap_at = measure.worst(overlap, "min")
    spice.note(f"overlap smallest between bands {overlap_at} and {overlap_at + 1}")
    spice.figure("overlap_min_pct", 100.0 * overlap_min)


def main():
    c = spice.corner()
    vdd = c["vdd"]
    label = f"osc {c['name']} {c['temp']:g} C"
    spice.note(f"{label}: vdd {vdd} V; figures from the schematic (transistors with wire loads)")

    # map every band at the window's edges and at mid, in a serpentine so each estimate is close
    lo, mid, hi = 0.4, round(vdd / 2, 4), round(vdd - 0.4, 4)
    if mismatch_sample():
        spice.note(f"{label}: mismatch sample (seed {os.environ.get('SIGNOFF_SEED')}): band overlap only")
        overlap_only(label, vdd, lo, hi)
        return
    points = []
    for b in range(NB):
        points += [(b, v) for v in ((lo, mid, hi) if b % 2 == 0 else (hi, mid, lo))]
    m = run_points("map", vdd, points, 10e-9, label)
    f = {k: v[0] for k, v in m.items()}

    # range, overlap and step against the smaller span of two neighbours
    span = [f[(b, hi)] - f[(b, lo)] for b in range(NB)]
    if min(span) <= 0:
        raise spice.BenchError("a band's frequency does not rise with VCTRL")
    overlap = [(b, (f[(b, hi)] - f[(b + 1, lo)]) / min(span[b], span[b + 1])) for b in range(NB - 1)]
    step = [(b, (f[(b + 1, mid)] - f[(b, mid)]) / min(span[b], span[b + 1])) for b in range(NB - 1)]
    overlap_min, overlap_at = measure.worst(overlap, "min")
    step_max, step_at = measure.worst(step, "max")

    # range ends, gain and power with the real next stages; gain in the band nearest 1.0 GHz at mid
    b1 = min(range(NB), key=lambda b: abs(f[(b, mid)] - 1e9))
    print(f"{label}: range, gain and power with the next stages (band {b1} for the gain)")
    ends = [(0, lo), (NB - 1, hi), (b1, mid)]
    gain = [(b1, round(mid - 0.1, 4)), (b1, round(mid + 0.1, 4))]
    periods = {key: 1.0 / f[key] for key in ends}
    periods.update({key: 1.0 / f[(b1, mid)] for key in gain})
    k = run_points("loaded", vdd, ends + gain, None, label, loaded=True, periods=periods)
    kvco = (k[gain[1]][0] - k[gain[0]][0]) / (gain[1][1] - gain[0][1])
    shift = [(key, 100.0 * abs(k[key][0] / f[key] - 1)) for key in ends]
    shift_max, shift_at = measure.worst(shift, "max")

    # duty over every point inside the output range
    inside = [((b, v), 100.0 * m[(b, v)][1]) for (b, v) in m if 0.6e9 <= f[(b, v)] <= 1.0e9]
    if not inside:
        raise spice.BenchError("no point of the map lies inside 0.6 to 1.0 GHz")
    duty_min, duty_min_at = measure.worst(inside, "min")
    duty_max, duty_max_at = measure.worst(inside, "max")

    # band map for the tuning plot
    with open(os.path.join(spice.run_dir(), "band_map.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["# osc band map (schematic)", c["name"], f"vdd {vdd} V", f"temp {c['temp']} C"])
        w.writerow(["band", "vctrl_v", "f_ghz", "duty_pct", "p_mw"])
        for b in range(NB):
            for v in (lo, mid, hi):
                fr, du, p = m[(b, v)]
                w.writerow([b, v, f"{fr / 1e9:.5f}", f"{100 * du:.2f}", f"{p * 1e3:.4f}"])

    spice.note(f"band {b1} is nearest 1.0 GHz at mid ({f[(b1, mid)] / 1e9:.4f} GHz)")
    spice.note(f"the stand-in moves the ring most at band {shift_at[0]}, {shift_at[1]} V")
    spice.note(f"overlap smallest between bands {overlap_at} and {overlap_at + 1}, "
               f"step largest between {step_at} and {step_at + 1}")
    spice.note(f"duty lowest at band {duty_min_at[0]} {duty_min_at[1]} V, "
               f"highest at band {duty_max_at[0]} {duty_max_at[1]} V")
    spice.note("band  f(0.4V)  f(mid)  f(VDD-0.4)  GHz")
    for b in range(NB):
        spice.note(f"{b:4d}  {f[(b, lo)] / 1e9:.4f}  {f[(b, mid)] / 1e9:.4f}  {f[(b, hi)] / 1e9:.4f}")

    spice.figure("f_low_ghz", k[(0, lo)][0] / 1e9)
    spice.figure("f_high_ghz", k[(NB - 1, hi)][0] / 1e9)
    spice.figure("overlap_min_pct", 100.0 * overlap_min)
    spice.figure("step_span_max", step_max)
    spice.figure("kvco_mhz_v", kvco / 1e6)
    spice.figure("duty_min_pct", duty_min)
    spice.figure("duty_max_pct", duty_max)
    # the vco block's own supply: ring, DAC, starver bias and restorer, not the bias block
    spice.figure("power_mw_1g", k[(b1, mid)][2] * 1e3)
    spice.figure("load_shift_pct", shift_max)

    # start from the balance point, no initial condition. A ring that stays put is a design fault
    # listed apart: the figures above come from kicked runs and stand as measured.
    level = {"lo": lo, "mid": mid, "hi": hi}
    starts = start_checks(label, vdd, [(b, level[v], f[(b, level[v])]) for b, v in START_POINTS])
    stopped = [(b, v) for b, v, ok in starts if not ok]
    for b, v in stopped:
        spice.note(f"{label}: the ring does not start from its balance point at band {b}, VCTRL {v:.3f} V")
    spice.figure("start_stopped", len(stopped))


if __name__ == "__main__":
    spice.main(main)
