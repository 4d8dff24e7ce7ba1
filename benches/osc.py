"""Ring oscillator bench: band map, range, overlap, gain and duty"""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise  # noqa: E402
import phase  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

NB = 32
STEPS = 50           # a cycle, trap
MAP_CYCLES = 6       # a map point: one cycle off the initial condition, MAP_MEASURED, margin
MAP_MEASURED = 3
OVERLAP_CYCLES = 5   # a mismatch sample's point: ring edges only, no CKV cycles to wait for
DIV_MODULUS = 10     # the divider's static modulus while it loads CKV
LOADED_MEASURED = DIV_MODULUS  # one whole divider cycle, whose load changes from cycle to cycle
LOADED_CYCLES = 13.5  # CKV follows from the second ring cycle after the kick
CKV_STAND_IN = "20f" # the divider's and mux's clock inputs with their wires, in the map only
RING_NODE = "xvco.n1"

# period estimates of the map; a point that gets too few cycles or steps runs again
STEP_MARGIN = 0.98   # steps a little under a fiftieth of the estimate
GUESS = 1e-9         # band 31 at 0.4 V runs between 1.0 and 3.0 GHz at every corner
GUESS_RUN = 8e-9
ESTIMATE_SPREAD = 1.15  # an estimate run holds 50 steps and four cycles within this of its basis
ESTIMATE_CYCLES = 4

# start from the balance point, every band at 0.4 V and at mid
START_KICK = 1e-3        # V on the first ring node; an ac run at the deck's first point gives its capacitance
KICK_EDGE = 5e-12        # the kick's triangle rises and falls in this
CAP_FREQ = 100e9         # the node is a capacitance here (63 fF at 10 and 100 GHz, tt, band 0)
START_AT = 1e-9
START_CYCLES = 30        # mapped periods after the kick
START_JUDGED = 8         # the last of them, where CKV must swing rail to rail
START_EDGES = 6          # rising edges needed there, so a start at 0.75 of the mapped rate counts
# A start run gives a verdict, not a frequency, so it steps at half the map's rate. On the extraction
# 25 steps a cycle gave the same verdicts as 50 at every point of tt and ss at -40, 27 and 125 C
# (every band started), at a little over half the CPU.
START_STEPS = 25

# band steps at mid through the logic's drivers: (from, to)
BAND_STEPS = [(16, 8), (0, 16), (0, 13), (15, 16)]
STEP_BEFORE = 5          # mapped periods of the first band before the change
STEP_DELAY = 40e-9       # the frequency is read this long after the change
STEP_MEASURED = 3        # whole ring cycles read there
STEP_EDGE = 100e-12      # the bits' source edges into the drivers

# The map stands CKV's next stages in by a capacitor, because the divider and the mux in every one
# of its 96 points cost five times the ring's own CPU time. The range, gain and power points run
# with the real next stages, and load_shift_pct says how far the stand-in moves the ring there.

# Frequencies come from the first ring node, whose edges 50 steps a cycle resolve several times
# better than CKV's restored ones, and whose period is CKV's. Duty and power come from CKV.


def circuit(vdd, loaded, stepped=False):
    """Bias, ring, band bits through the logic's drivers, and CKV loaded by its next stages
    (or, not loaded, by their stand-in). stepped makes the bits' sources pulses, so that a run can
    change the band."""
    source = "pulse(0 0 1 1p 1p 1 2)" if stepped else "0"
    bits = "\n".join(f"VB{b} b{b}s 0 {source}\nxdb{b} b{b}s b{b} vddl 0 ctl_drv" for b in range(5))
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


def point_cmds(vdd, band, vctl, fname, est, short=1.0, cycles=MAP_CYCLES):
    """Set the band and VCTRL and run one transient from the period estimate est (a number, or
    an expression of deck variables): steps from est shortened by short, length cycles of est."""
    c = [f"alter VB{b} dc={vdd if band >> b & 1 else 0}" for b in range(5)]
    c += [f"alter VCT dc={vctl:.4f}",
          f"let est = {est}",
          f"let ts = est*{STEP_MARGIN / short:.6g}/{STEPS}",
          f"let tstop = est*{cycles}",
          "tran $&ts $&tstop"]
    if fname:
        c.append(f"wrdata {fname} v(ckv) i(vddr) v({RING_NODE})")
    return c


def measure_cmds(vdd, rises, into):
    """Period over ring rises 2 to 2 + rises into the deck variable into. A failed meas leaves
    it at 0, so the next transient stops the deck."""
    level = vdd / 2
    return ["let tpn = 0",
            f"meas tran tpn trig v({RING_NODE}) val={level} rise=2 "
            f"targ v({RING_NODE}) val={level} rise={2 + rises}",
            f"let tpx = tpn/{rises}",
            f'set {into} = "$&tpx"']


def estimate_cmds(vdd, band, vctl, basis):
    """A short run that measures the point's period into tpe from a basis within ESTIMATE_SPREAD
    of it."""
    return (point_cmds(vdd, band, vctl, None, basis, short=ESTIMATE_SPREAD * STEP_MARGIN,
                       cycles=ESTIMATE_SPREAD * (ESTIMATE_CYCLES + 0.5))
            + measure_cmds(vdd, ESTIMATE_CYCLES - 2, "tpe") + ["destroy all"])


def map_order(levels):
    """Map points [(band, vctl, basis)], each VCTRL level from band 31 down. Bands 31 and 30 have
    an estimate run first, from the basis (deck variables: band 31 of the level before, or the
    point before); the others extrapolate the periods of the two points before."""
    out = []
    for k, v in enumerate(levels):
        for b in range(NB - 1, -1, -1):
            if b == NB - 1:
                basis = "$tp1" if k == 0 else "$tlevel"
            else:
                basis = "$tp1" if b == NB - 2 else None
            out.append((b, v, basis))
    return out


class ShortRun(spice.BenchError):
    """A point's run held too few cycles or too few steps a cycle; period is its estimate."""

    def __init__(self, text, period=None):
        super().__init__(text)
        self.period = period


def point_figures(t, ckv, ring, supply, vdd, measured):
    """Frequency (ring node rises), duty and supply power (CKV) over the last measured whole
    cycles of a run, and the steps a cycle there; with ckv None, duty and power are None. Raises
    ShortRun if either wave has fewer than measured + 2 rises or the window had fewer than STEPS
    steps a cycle."""
    t = np.asarray(t, float)
    ring_rises = measure.edges(t, ring, vdd / 2, rising=True)
    rises = measure.edges(t, ckv, vdd / 2, rising=True) if ckv is not None else None
    period = measure.period(ring_rises[-3:]) if len(ring_rises) >= 3 else None
    if len(ring_rises) < measured + 2:
        raise ShortRun(f"{len(ring_rises)} ring rises, {measured + 2} needed (ring not running?)", period)
    if rises is not None and len(rises) < measured + 2:
        raise ShortRun(f"{len(rises)} CKV rises, {measured + 2} needed", period)
    ring_rises = ring_rises[-(measured + 1):]
    steps = np.count_nonzero((t > ring_rises[0]) & (t < ring_rises[-1])) + 1
    if steps < STEPS * measured:
        raise ShortRun(f"{steps} steps over {measured} cycles, {STEPS} a cycle needed", period)
    f = measure.frequency(ring_rises)
    if ckv is None:
        return f, None, None, steps / measured
    rises = rises[-(measured + 1):]
    duty = measure.duty(rises, measure.edges(t, ckv, vdd / 2, rising=False))

    # power with the window's ends interpolated: the supply current peaks at the CKV edges there
    try:
        power = -vdd * phase.mean_between(t, supply, rises[0], rises[-1])
    except phase.PhaseError as e:
        raise spice.BenchError(f"supply power: {e}") from None
    if not power > 0:
        raise spice.BenchError("no supply power")
    return f, duty, power, steps / measured


def analyse(path, vdd, measured, ckv=True):
    t, (v, i, ring) = spice.wrdata(path)
    try:
        return point_figures(t, v if ckv else None, ring, i, vdd, measured)
    except ShortRun as e:
        raise ShortRun(f"{path}: {e}", e.period) from None
    except spice.BenchError as e:
        raise spice.BenchError(f"{path}: {e}") from None


def deck(name, vdd, loaded, cmds):
    return "\n".join([spice.deck_head(f"osc {name}: ring band map"), spice.drivers(), circuit(vdd, loaded),
                      ".control", "set num_threads=1"] + cmds + ["quit", ".endc", ".end", ""])


def collect(name, points, files, vdd, measured, ckv=True):
    """Figures of each point's file; points whose run came out short are returned apart with
    their period."""
    d = spice.run_dir()
    out, short = {}, {}
    for key, fn in zip(points, files):
        path = os.path.join(d, fn)
        try:
            out[key] = analyse(path, vdd, measured, ckv)
        except ShortRun as e:
            if e.period is None:
                raise
            spice.note(f"{name}: band {key[0]} at {key[1]} V again ({e})")
            short[key] = e.period
        os.remove(path)
    if out:
        steps = [v[3] for v in out.values()]
        spice.note(f"{name}: {min(steps):.1f} to {max(steps):.1f} steps a cycle")
    return out, short


def run_map(vdd, levels, label, cycles=MAP_CYCLES, ckv=True):
    """The band map over levels of VCTRL, one deck; returns {(band, vctl): (f, duty, p, steps)},
    duty and p None without ckv. Each point's steps and length come from a period estimate
    (map_order)."""
    order = map_order(levels)

    # coarse run at the first point, from a guess
    band, vctl, _ = order[0]
    cmds = [f"echo progress {label}: period estimate at band {band}"]
    cmds += point_cmds(vdd, band, vctl, None, f"{GUESS:.4e}", cycles=GUESS_RUN / GUESS)
    cmds += measure_cmds(vdd, 2, "tp1") + ["destroy all"]

    points, files = [], []
    for k, (band, vctl, basis) in enumerate(order):
        cmds.append(f"echo progress {label}: band {band} of {NB} at {vctl:g} V")
        if basis:
            cmds += estimate_cmds(vdd, band, vctl, basis)
        fn = f"map_{k:03d}.dat"
        cmds += point_cmds(vdd, band, vctl, fn, "$tpe" if basis else "$tp1*$tp1/$tp2", cycles=cycles)
        cmds += ['set tp2 = "$tp1"'] + measure_cmds(vdd, 3, "tp1")
        if band == NB - 1:
            cmds.append('set tlevel = "$tp1"')
        cmds.append("destroy all")
        points.append((band, vctl))
        files.append(fn)
    spice.run(deck("map", vdd, False, cmds), "map", timeout=60 * len(points) + 300)
    out, short = collect("map", points, files, vdd, MAP_MEASURED, ckv)
    if short:
        out.update(run_points("map_again", vdd, short, label, cycles=cycles, ckv=ckv, again=False))
    return out


def run_points(name, vdd, periods, label, loaded=False, cycles=MAP_CYCLES, measured=MAP_MEASURED,
               ckv=True, again=True):
    """One deck over the points of periods {(band, vctl): period estimate}; returns
    {(band, vctl): (f, duty, p, steps)}. A point that comes out short runs once more from its
    own period."""
    points = list(periods)
    cmds, files = [], []
    for k, (band, vctl) in enumerate(points):
        cmds.append(f"echo progress {label}: band {band} of {NB} at {vctl:g} V")
        fn = f"{name}_{k:03d}.dat"
        files.append(fn)
        cmds += point_cmds(vdd, band, vctl, fn, f"{periods[(band, vctl)]:.6e}", cycles=cycles)
        cmds.append("destroy all")
    spice.run(deck(name, vdd, loaded, cmds), name, timeout=60 * len(points) + 300)
    out, short = collect(name, points, files, vdd, measured, ckv)
    if short and not again:
        raise spice.BenchError(f"{name}: too short again at {sorted(short)}")
    if short:
        out.update(run_points(name + "_again", vdd, short, label, loaded, cycles, measured, ckv, False))
    return out


def running(t, v, vdd, period, judged=START_JUDGED, edges=START_EDGES):
    """True if v swings rail to rail over its last judged periods: at least edges rising
    crossings of VDD/2 there, lows under 10% and highs over 90% of VDD."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.diff(t) > 0):
        raise spice.BenchError("start check: no usable CKV record")
    if not period > 0:
        raise spice.BenchError(f"start check: no mapped period ({period})")
    window = judged * period
    if t[-1] - t[0] < window:
        raise spice.BenchError("start check: CKV record shorter than the judged window")
    m = t >= t[-1] - window
    rises = measure.edges(t[m], v[m], vdd / 2, rising=True)
    return bool(len(rises) >= edges and v[m].min() < 0.1 * vdd and v[m].max() > 0.9 * vdd)


def start_cmds(vdd, k, band, vctl, period, fname, label="osc"):
    """One start point: a kick of START_KICK on the first ring node at START_AT, then START_CYCLES
    periods. The deck's first point also measures the node's capacitance by an ac run at CAP_FREQ
    and sizes the kick's charge from it; the node moves by only a few fF from band to band."""
    node = f"i_{noise.RING_NODES[0]}"
    c = [f"echo progress {label}: start, band {band} of {NB} at {vctl:.3f} V"]
    c += [f"alter Vbs{b} dc={vdd if band >> b & 1 else 0}" for b in range(5)]
    c += [f"alter Vct dc={vctl:.5f}"]
    if k == 0:
        c += [f"ac lin 1 {CAP_FREQ:.4g} {CAP_FREQ:.4g}",
              f"let cnode = imag(1/v({node}))/(2*pi*{CAP_FREQ:.4g})",
              f"let peak = cnode*{START_KICK:.4g}/{KICK_EDGE:.4g}",
              f"echo start_cap {k} $&cnode",
              'set peak = "$&peak"',
              "destroy all"]
    c += [f"alter @Ikick[pulse] = [ 0 $peak {START_AT:.4e} {KICK_EDGE:.4g} {KICK_EDGE:.4g} 1f 1 ]",
          f"tran {period / START_STEPS:.4e} {START_AT + START_CYCLES * period:.4e}",
          f"wrdata {fname} v(ckv)",
          "destroy all"]
    return c


def start_checks(label, vdd, points):
    """Run the ring from its balance point at each (band, vctrl, frequency from the map), one deck;
    returns [(band, vctrl, ok)].

    Each tran without uic finds its own DC point: in ngspice 45 a tran at band 0 after one at
    band 31 whose ring ran starts from exactly the operating point that op gives at band 0, so
    no point inherits the ring's motion of the one before."""
    text = noise.netlist_text()

    # give the kick a width of 1 fs, since a pulse of zero width holds its peak to the run's end
    edge = f"{KICK_EDGE:.4g}"
    kick = f"Ikick 0 i_{noise.RING_NODES[0]} dc 0 ac 1 pulse(0 0 {START_AT:.4e} {edge} {edge} 1f 1)\n"
    body, _ = noise.ring_circuit(text, vdd, points[0][0], points[0][1], kick)
    cmds, files = [], []
    for k, (band, vctl, freq) in enumerate(points):
        if not freq > 0:
            raise spice.BenchError(f"start check: no mapped frequency at band {band}, {vctl:.3f} V")
        files.append(f"start_{k:03d}.dat")
        cmds += start_cmds(vdd, k, band, vctl, 1.0 / freq, files[-1], label)
    deck = (spice.deck_head("osc: ring start from its balance point") + body +
            ".control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n")
    log = spice.run(deck, "start", timeout=60 * len(points) + 300)

    caps = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "start_cap":
            caps[int(w[1])] = float(w[2])
    if sorted(caps) != [0] or not caps[0] > 0:
        raise spice.BenchError("start check: the first point's node capacitance is missing or not positive")
    spice.note(f"{label}: start kick {START_KICK * 1e3:g} mV on {noise.RING_NODES[0]}, node capacitance "
               f"{caps[0] * 1e15:.1f} fF at the first point ({caps[0] * START_KICK * 1e18:.0f} aC at every point)")

    out = []
    for (band, vctl, freq), fn in zip(points, files):
        path = os.path.join(spice.run_dir(), fn)
        t, (v,) = spice.wrdata(path)
        os.remove(path)
        out.append((band, vctl, running(t, v, vdd, 1.0 / freq)))
    return out


def step_frequency(t, v, vdd, change, delay=STEP_DELAY, cycles=STEP_MEASURED):
    """Ring frequency over the first cycles whole cycles that start at or after change + delay."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.diff(t) > 0):
        raise spice.BenchError("band step: no usable ring record")
    if not t[0] <= change < t[-1]:
        raise spice.BenchError(f"band step: the change at {change:.4g} s is outside the record")
    rises = measure.edges(t, v, vdd / 2, rising=True)
    later = rises[rises >= change + delay]
    if len(later) < cycles + 1:
        raise spice.BenchError(f"band step: {len(later)} ring rises from {delay * 1e9:g} ns after "
                               f"the change, {cycles + 1} needed (record too short)")
    return cycles / (later[cycles] - later[0])


def step_error(measured, settled):
    """Signed relative error of a frequency against the settled one."""
    if not (measured > 0 and settled > 0):
        raise spice.BenchError(f"band step: frequency {measured} against {settled}")
    return measured / settled - 1


def worst_step(errors):
    """The signed error of largest magnitude of {(from, to): error}, and its step."""
    _, at = measure.worst([(key, abs(e)) for key, e in dict(errors).items()], "max")
    return errors[at], at


def band_steps(label, vdd, vctl, f):
    """Ring frequency after each band step at VCTRL vctl, one deck; returns {(from, to): frequency}.

    Each run starts in its first band from the DC point with the ring started by the .ic, and
    the bits change through the drivers after STEP_BEFORE periods."""
    cmds, files, changes = [], [], []
    for k, (first, second) in enumerate(BAND_STEPS):
        p1, p2 = 1.0 / f[(first, vctl)], 1.0 / f[(second, vctl)]
        change = STEP_BEFORE * p1
        stop = change + STEP_DELAY + (STEP_MEASURED + 1.5) * p2
        cmds.append(f"echo progress {label}: band step {first} to {second}")
        for b in range(5):
            v0, v1 = (vdd if band >> b & 1 else 0 for band in (first, second))
            cmds.append(f"alter @VB{b}[pulse] = [ {v0} {v1} {change - STEP_EDGE / 2:.4e} "
                        f"{STEP_EDGE:.4g} {STEP_EDGE:.4g} 1 2 ]")
        files.append(f"step_{k}.dat")
        cmds += [f"alter VCT dc={vctl:.4f}",
                 f"tran {min(p1, p2) * STEP_MARGIN / STEPS:.4e} {stop:.4e}",
                 f"wrdata {files[-1]} v({RING_NODE})",
                 "destroy all"]
        changes.append(change)
    deck = "\n".join([spice.deck_head("osc: band steps at mid-supply"), spice.drivers(),
                      circuit(vdd, False, stepped=True), ".control", "set num_threads=1"] + cmds +
                     ["quit", ".endc", ".end", ""])
    spice.run(deck, "steps", timeout=120 * len(BAND_STEPS) + 300)
    out = {}
    for step, fn, change in zip(BAND_STEPS, files, changes):
        path = os.path.join(spice.run_dir(), fn)
        t, (v,) = spice.wrdata(path)
        os.remove(path)
        out[step] = step_frequency(t, v, vdd, change)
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


def band_overlap(f, lo, hi):
    """Smallest overlap of adjacent bands over the smaller of their two spans, and the lower band
    where it lies."""
    span = [f[(b, hi)] - f[(b, lo)] for b in range(NB)]
    if min(span) <= 0:
        raise spice.BenchError("a band's frequency does not rise with VCTRL")
    overlap = [(b, (f[(b, hi)] - f[(b + 1, lo)]) / min(span[b], span[b + 1])) for b in range(NB - 1)]
    return measure.worst(overlap, "min"), span


def overlap_only(label, vdd, lo, hi):
    """A mismatch sample: the band map at the window's edges and its overlap, nothing else (no
    mid, loaded, gain or start runs)."""
    m = run_map(vdd, [lo, hi], label, cycles=OVERLAP_CYCLES, ckv=False)
    (overlap_min, overlap_at), _ = band_overlap({k: v[0] for k, v in m.items()}, lo, hi)
    spice.note(f"overlap smallest between bands {overlap_at} and {overlap_at + 1}")
    spice.figure("overlap_min_pct", 100.0 * overlap_min)


def main():
    c = spice.corner()
    vdd = c["vdd"]
    label = f"osc {c['name']} {c['temp']:g} C"
    with open(spice.env("NETLIST")) as f:
        kind = ring.netlist_kind(f.read())
    spice.note(f"{label}: vdd {vdd} V; figures from the {kind} of the vco, the schematic of the others")

    # map every band at the window's edges and at mid
    lo, mid, hi = 0.4, round(vdd / 2, 4), round(vdd - 0.4, 4)
    if mismatch_sample():
        spice.note(f"{label}: mismatch sample (seed {os.environ.get('SIGNOFF_SEED')}): band overlap only")
        overlap_only(label, vdd, lo, hi)
        return
    m = run_map(vdd, [lo, mid, hi], label)
    f = {k: v[0] for k, v in m.items()}

    # range, overlap and step against the smaller span of two neighbours
    (overlap_min, overlap_at), span = band_overlap(f, lo, hi)
    step = [(b, (f[(b + 1, mid)] - f[(b, mid)]) / min(span[b], span[b + 1])) for b in range(NB - 1)]
    step_max, step_at = measure.worst(step, "max")

    # range ends, gain and power with the real next stages; gain in the band nearest 1.0 GHz at mid
    b1 = min(range(NB), key=lambda b: abs(f[(b, mid)] - 1e9))
    print(f"{label}: range, gain and power with the next stages (band {b1} for the gain)")
    ends = [(0, lo), (NB - 1, hi), (b1, mid)]
    gain = [(b1, round(mid - 0.1, 4)), (b1, round(mid + 0.1, 4))]
    periods = {key: 1.0 / f[key] for key in ends}

    # the gain points' periods from a parabola through the band's three mapped points
    curve = np.polyfit([lo, mid, hi], [f[(b1, v)] for v in (lo, mid, hi)], 2)
    periods.update({key: 1.0 / np.polyval(curve, key[1]) for key in gain})
    k = run_points("loaded", vdd, periods, label, loaded=True, cycles=LOADED_CYCLES,
                   measured=LOADED_MEASURED)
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
        w.writerow([f"# osc band map (vco: {kind})", c["name"], f"vdd {vdd} V", f"temp {c['temp']} C"])
        w.writerow(["band", "vctrl_v", "f_ghz", "duty_pct", "p_mw"])
        for b in range(NB):
            for v in (lo, mid, hi):
                fr, du, p = m[(b, v)][:3]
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

    # band steps against the map's settled points at mid
    cpu = noise.cpu_seconds()
    after = band_steps(label, vdd, mid, f)
    spice.note(f"{label}: band steps {noise.cpu_seconds() - cpu:.1f} CPU-s")
    errors = {key: step_error(after[key], f[(key[1], mid)]) for key in BAND_STEPS}
    for (first, second), e in errors.items():
        spice.note(f"{label}: band {first} to {second} at mid reads {after[(first, second)] / 1e9:.4f} GHz "
                   f"{STEP_DELAY * 1e9:g} ns after the change, settled {f[(second, mid)] / 1e9:.4f} GHz "
                   f"({100 * e:+.2f}%)")
    worst, _ = worst_step(errors)
    spice.figure("band_step_error_pct", 100.0 * abs(worst))

    # start from the balance point, no initial condition. A ring that stays put is a design fault
    # listed apart: the figures above come from kicked runs and stand as measured.
    points = [(b, v, f[(b, v)]) for v in (lo, mid) for b in range(NB)]
    cpu = noise.cpu_seconds()
    starts = start_checks(label, vdd, points)
    spice.note(f"{label}: start runs {noise.cpu_seconds() - cpu:.1f} CPU-s")
    stopped = [(b, v) for b, v, ok in starts if not ok]
    for b, v in stopped:
        spice.note(f"{label}: the ring does not start from its balance point at band {b}, VCTRL {v:.3f} V")
    spice.figure("start_stopped", len(stopped))


if __name__ == "__main__":
    spice.main(main)
