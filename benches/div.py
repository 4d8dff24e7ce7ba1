#!/usr/bin/env python3
"""Divider bench: every modulus and every change of modulus, at the highest input frequency and at the ring's floor"""
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

MODULI = list(range(5, 13))
LATENCY = 1              # FB periods from the write (after rising edge k) to the divided period
T_EARLY = 100e-12        # earliest change: this long after FB's rising edge, at the divider's pins
LEAD = 1.5               # latest change: this many CKV periods before FB's next rising edge
T_EDGE = 40e-12          # edges of the ideal sources ahead of the drivers
F_PHASE = 1.0e9          # CKV in the phase run
RATIO = 1.2              # the search starts at this multiple of the ring's top (divider_margin)
RATIO_TOP = 1.8          # and ends at this one
N_BISECT = 3
SCREEN = 20              # a probe divides this many values; the rest of the sequence runs only at
                         # the highest probe that divides them right (and lower ones if it fails there)
WARM = 4                 # FB periods at the first modulus before the first change
CHECK_EVERY = 2          # FB periods between a sequence run's checks of FB's place
OP_FILE = "phase_op.ic"  # the phase run's operating point (lower case: ngspice lowers its control lines)
MASH_VALUES = 13         # one period of the MASH at F = 1/2 (12 values) and its wrap
M_POWER = 10             # the phase run's second modulus, for the supply power at 1.0 GHz
PHASE_MOVE = 2.5         # a phase run made again moves P this many CKV periods after FB's rise WARM + 1,
                         # mid-way through FB's high time at modulus 5 (the move back then lands 7.5 CKV
                         # periods into an FB period at M_POWER, whose open latch is its last period)
TIME_TOL = 10e-12        # a change at the pins against its schedule
RING_STEP = 8e-12        # 50 steps a cycle at 2.5 GHz, above the ring's top at every corner
RING_CYCLES = 16         # the ring's run; the last 10 periods are measured (it runs steady from
                         # its second period)

LOW_TEMPS = (-40.0, 27.0, 125.0)   # coldest first: each floor run is sized from the one before
LOW_MARGIN = 1.2         # the low-end runs' CKV: the ring's floor divided by this
LOW_HOLD = 2             # FB periods at each modulus in a low-end run
LOW_CHANGE = 2.5         # a low-end change: this many CKV periods after FB's rising edge, a CKV
                         # period inside the window at modulus 5 (after the rise, 1.5 before the next)
LOW_STEPS = 25           # time steps a CKV period at most in a low-end run, whose source corners
                         # are breakpoints (the counts at 50 were the same at ff, 125 C, in 1.6 times
                         # the CPU)
FLOOR_VCTRL = 0.4        # the ring's floor: band 0 at this control voltage
FLOOR_STEPS = 50         # time steps a period in the floor run
FLOOR_CYCLES = 12        # the floor run's length in periods of the first run's
FLOOR_FIRST = ((0.1e-9, 20e-9), (0.5e-9, 120e-9), (2e-9, 600e-9))   # first floor runs (step,
                         # length), each for a slower ring than the one before: they give the period
                         # that the floor run steps by

# The CKV edge that FB's rising edge k0 = WARM follows depends on where the divider's count starts
# from its operating point, which moves by whole CKV periods with the frequency and with CKV's
# duty (ff: edge 25 at 1.0 GHz, 29 at 3.0 GHz), so a short run at the first modulus gives it at
# each frequency before that frequency's sequence run. FB's delay behind the edge grows with
# frequency (465 ps at 1.0 GHz, 21 ps more at 3.05 GHz, tt) and can exceed a CKV period, so the
# short run tells the edge from the delay interpolated between runs, and a run whose FB lands off
# its schedule runs once more with the start and delay it found.
LAG_OFF = 0.25           # a rise this many CKV periods off that delay behind every CKV edge is off its edge
START_LATE = 2           # the short run holds a start this many FB periods later than the phase run's
LAG_WAIT = 1.0           # and ends this many CKV periods after that latest place


def debruijn_pairs(symbols):
    """A sequence in which every ordered pair of symbols follows once (B(k,2) plus wrap)."""
    k = len(symbols)
    a = [0] * (k * 2)
    seq = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    seq = seq + seq[:1]
    return [symbols[i] for i in seq]


def mash11(nint, frac, n, acc1=0x2AAA, acc2=0xF000):
    """n moduli of the second-order MASH 1-1 with a 16-bit fraction, carries c1 and c2:
    M[n] = Nint + c1[n] + c2[n] - c2[n-1]. The start values make a short run reach all four."""
    out, c2p = [], 0
    for _ in range(n):
        s1 = acc1 + frac
        c1, acc1 = s1 >> 16, s1 & 0xFFFF
        s2 = acc2 + acc1
        c2, acc2 = s2 >> 16, s2 & 0xFFFF
        out.append(nint + c1 + c2 - c2p)
        c2p = c2
    return out


def sequence():
    """The de Bruijn sequence of the eight moduli, then one period of the MASH at N = 6.5, 7.5 and
    8.5. The MASH at F = 1/2 repeats every 12 values, so a longer run adds no change of its own."""
    seq = debruijn_pairs(MODULI)
    pairs = {(a, b) for a, b in zip(seq, seq[1:])}
    if len(pairs) != 64:
        raise spice.BenchError("the de Bruijn sequence does not cover the 64 ordered pairs")
    for nint in (6, 7, 8):
        part = mash11(nint, 0x8000, MASH_VALUES)
        longer = mash11(nint, 0x8000, 4 * MASH_VALUES)
        if {(a, b) for a, b in zip(part, part[1:])} != {(a, b) for a, b in zip(longer, longer[1:])}:
            raise spice.BenchError(f"MASH at N = {nint}.5: {MASH_VALUES} values miss a change")
        seq += part
    if min(seq) < 5 or max(seq) > 12:
        raise spice.BenchError("a modulus outside 5..12 in the sequence")
    return seq


def bits(m):
    return [(m >> b) & 1 for b in (3, 2, 1, 0)]


def pwl(points):
    """PWL text from (time, value) points, continuation lines of a few points each."""
    parts = [f"{t:.6e} {v:.4g}" for t, v in points]
    lines = []
    for i in range(0, len(parts), 6):
        lines.append("+ " + " ".join(parts[i:i + 6]))
    return "PWL(\n" + "\n".join(lines) + ")"


def fb_load(netlist, vdd):
    """The detector as FB's load, its ports taken by name from the netlist: REF held low, its
    own supply, every other port on a node of its own."""
    with open(netlist) as fh:
        for line in fh:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "pfd":
                ports = words[2:]
                break
        else:
            raise spice.BenchError("the netlist has no .subckt pfd: FB has no load")
    known = {"REF": "0", "FB": "fb", "VDD": "vddp", "VSS": "0"}
    missing = set(known) - {p.upper() for p in ports}
    if missing:
        raise spice.BenchError(f"pfd has no port {', '.join(sorted(missing))}")
    nodes = [known.get(p.upper(), f"pfd_{p.lower()}") for p in ports]
    return f"VDDP vddp 0 {vdd}\nxpfd {' '.join(nodes)} pfd\n"


def ckv_source(f, vdd, phase=False):
    """CKV's source ahead of the restorer: low for one period, then a clock rising (mid-level) at
    (k + 1) t + T_EDGE / 2 and falling half a period later, with edges of slope VDD / T_EDGE.

    The source is smooth except in the phase run and the low-end runs: a PULSE's four corners a
    cycle are simulator breakpoints, which add about 40% to a run's time points. The restorer gives
    CKV its edges either way, but the phase run's supply power needs the short steps that the
    corners bring (1% low without them at 1.0 GHz, tt, against a run at a quarter of the step), and
    at the ring's floor a step of a fiftieth of the period stepped over the smooth source's edges
    (wrong counts at ss, -40 C, 38 MHz that a 50 ps step and the PULSE both divided right)."""
    t = 1.0 / f
    if phase:
        return (f"VCK ckvs 0 PULSE(0 {vdd} {t:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
                f"{t / 2 - T_EDGE:.6e} {t:.6e})")
    sharp = 1.0 / (np.pi * f * T_EDGE)
    start = f"(1+tanh((time-{0.75 * t:.6e})/{0.05 * t:.6e}))/2"
    clock = f"(1+tanh({sharp:.5g}*sin({2 * np.pi * f:.8e}*(time-{t + T_EDGE / 2:.6e}))))/2"
    return f"BCK ckvs 0 V={vdd}*{start}*{clock}"


def div_deck(title, f, vdd, tstop, p_points, out, phase=False, checks=None, label="div"):
    """CKV at f through the restorer's stages, P3..P0 from PWL points through the logic's
    drivers, FB loaded by the detector; checks as in checkpoints(). The phase run writes its
    operating point (OP_FILE), which every later deck takes as its node set."""
    t = 1.0 / f
    lines = [spice.deck_head(title), ".option klu", spice.drivers(), *op_lines(phase),
             *divider_lines(f, vdd, p_points, phase)]
    write = ["set wr_singlescale", f"wrdata {out} v(ckv) v(fb) i(VDDD) v(p3) v(p2) v(p1) v(p0)", "quit"]
    lines += [f".tran {t / 20:.4e} {tstop:.6e} 0 {t / 25:.4e}", ".control"]
    if phase:
        # stop at the operating point (time 0) to write it, then run on
        lines += ["stop after 1", "run", f"wrnodev {OP_FILE}", "delete all", "resume"] + write
    else:
        lines += checkpoints(checks, vdd, write, label) + write
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_lines(f, vdd, p_points, pulse):
    """Supplies, CKV's source and the restorer's stages, the P sources and the logic's drivers,
    the divider and its load."""
    lines = [f"VDDD vddd 0 {vdd}",
             f"VDDC vddc 0 {vdd}",
             ckv_source(f, vdd, pulse),
             "xck ckvs ckv vddc 0 ckv_drv"]
    for name, pts in zip(("p3", "p2", "p1", "p0"), p_points):
        lines.append(f"V{name} {name}s 0 {pwl(pts)}")
        lines.append(f"xd{name} {name}s {name} vddc 0 ctl_drv")
    return lines + ["XD ckv p3 p2 p1 p0 fb vddd 0 div", fb_load(spice.env("NETLIST"), vdd)]


def low_deck(title, f, vdd, temp, tstop, p_points, out, checks):
    """A low-end run: the divider deck at temp, CKV from the PULSE, a step of at most a
    LOW_STEPS-th of the period, the deck's temperature read back as deck_temp, and checks as in
    checkpoints()."""
    t = 1.0 / f
    write = [*temperature_read(), "set wr_singlescale", f"wrdata {out} v(ckv) v(fb)", "quit"]
    lines = [spice.deck_head(title, temp=temp), ".option klu", spice.drivers(), *op_lines(False),
             *divider_lines(f, vdd, p_points, True), *temperature_probe(),
             f".tran {t / LOW_STEPS:.4e} {tstop:.6e} 0 {t / LOW_STEPS:.4e}", ".control",
             *checkpoints(checks, vdd, write, "div low end"), *write, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def temperature_probe():
    """A node of its own at the deck's temperature in degrees (read back by temperature_read)."""
    return ["* temperature read-back", "Btemp deck_temp 0 V=temper"]


def temperature_read():
    return ["meas tran deck_temp find v(deck_temp) at=0"]


def deck_temperature(log, temp):
    """The temperature that a deck ran at, from its log; a deck that ran at another one, or
    printed none, fails (the corner header sets its own)."""
    got = spice.measures(log, ["deck_temp"])["deck_temp"]
    if not np.isfinite(got) or abs(got - temp) > 0.01:
        raise spice.BenchError(f"a deck meant for {temp:g} C ran at {got:g} C: the temperature did not take")
    return got


def op_lines(phase_run):
    """The phase run's operating point as a node set for the later decks, which share it (same
    circuit, CKV's source and every P line at the same levels at t = 0).

    The divider's dynamic nodes float in an operating point, so each deck's went through gmin
    stepping (about 2 CPU-s); from the node set it is found at once, the same to a few uV."""
    if phase_run:
        return []
    path = os.path.join(spice.run_dir(), OP_FILE)
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise spice.BenchError(f"no operating point from the phase run ({path})") from e
    sets = [".nodeset " + ln[4:] for ln in text.splitlines() if ln.startswith(".ic v(")]
    if len(sets) < 20 or not any("v(fb)" in ln for ln in sets):
        raise spice.BenchError(f"{path}: not an operating point of the divider deck")
    return sets


def checkpoints(checks, vdd, write, label="div"):
    """Control lines that run the transient and stop it at the first of the times in checks at
    which FB is high; what ran so far is written, so a run that divides wrong ends early."""
    if not checks:
        return ["run"]
    if any(b <= a for a, b in zip(checks, checks[1:])):
        raise spice.BenchError("checkpoints out of order")
    out = [f"stop when time > {checks[0]:.6e}", "run"]
    for k, tc in enumerate(checks):
        out += ["let fbnow = v(fb)[length(v(fb)) - 1]",
                f"if fbnow > {vdd / 2:.4g}",
                f"echo progress {label}: FB high at {tc * 1e9:.3f} ns, where it should be low: stopped",
                *write,
                "end",
                "delete all"]
        if k + 1 < len(checks):
            out.append(f"stop when time > {checks[k + 1]:.6e}")
        out.append("resume")
    return out


def waves(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 10 or a.shape[1] != 8:
        raise spice.BenchError(f"{path}: no data")
    return a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4:8].T


def edge_after(t, v, level, rising, t0, t1):
    """The one crossing of v in (t0, t1); none or several fail."""
    e = measure.edges(t, v, level, rising=rising)
    e = e[(e > t0) & (e < t1)]
    if len(e) != 1:
        raise spice.BenchError(f"{len(e)} crossings where one was expected near {t0:.4g} s")
    return float(e[0])


def latch_open(t, fb, vdd, times, margin):
    """True where FB is low (the P latch open) within margin of any of the times."""
    for x in times:
        near = (t >= x - margin) & (t <= x + margin)
        if not np.any(near):
            raise spice.BenchError(f"no FB sample within {margin * 1e12:.0f} ps of {x:.4g} s")
        lo, hi = np.interp([x - margin, x + margin], t, fb)
        if min(lo, hi, np.min(fb[near])) < vdd / 2:
            return True
    return False


def phase_run(vdd, m0, label, t_move=None):
    """At F_PHASE: FB's first rising edges at the constant modulus m0 give the CKV edge that rise
    WARM follows and FB's delay behind it; every P bit then moves (m0 to M_POWER and back), which
    gives each pin's delay behind its source, and the supply power is taken at M_POWER. A pin that
    moves while the latch is open drives the latched node too and reads slow, and where FB's edges
    fall depends on the divider's start, so a run whose moves land in the open latch or come
    before rise WARM + 1 is made once more with the moves placed from its own FB rises."""
    f = F_PHASE
    t = 1.0 / f
    run = spice.run_dir()
    again = t_move is not None

    # first placement: clear of the open latch for a start on CKV edge 21 (tt and ss) or 25 (ff),
    # where a start on edge 23 had it 2.5 CKV periods earlier
    if not again:
        t_move = 2e-9 + (WARM + 3) * m0 * t + 2.5 * t
    t_back = t_move + 4 * M_POWER * t
    old, new = bits(m0), bits(M_POWER)
    if any(a == b for a, b in zip(old, new)):
        raise spice.BenchError(f"moduli {m0} and {M_POWER} share a bit: a pin's delay is not measured")
    pts = [[(0.0, vdd * a), (t_move, vdd * a), (t_move + T_EDGE, vdd * b),
            (t_back, vdd * b), (t_back + T_EDGE, vdd * a)] for a, b in zip(old, new)]
    tstop = t_back + 3e-9
    out = os.path.join(run, "phase.dat")
    print(f"{label}: phase run, {f / 1e9:.3f} GHz, modulus {m0} then {M_POWER}")
    spice.run(div_deck(f"div phase run {f / 1e9:.4f} GHz", f, vdd, tstop, pts, out, phase=True), "phase")
    tt, ck, fb, idd, pins = waves(out)
    os.remove(out)
    rises = measure.edges(tt, fb, vdd / 2)

    # P moved before rise WARM + 1: once more, placed from this run's rises
    first = rises[rises < t_move]
    if len(first) < WARM + 2:
        if again:
            raise spice.BenchError(f"phase run: only {len(first)} FB edges before P moves, twice")
        spice.note(f"phase run: P moved after {len(first)} FB rises; once more, placed from them")
        return phase_run(vdd, m0, label, phase_move(rises, t_move, t, m0))

    # the CKV edge under rise WARM: CKV's source falls (CKV rises) at (1.5 + j) t
    per = np.diff(first[WARM - 3:WARM + 1]) / t
    if np.any(np.abs(per - m0) > 0.25):
        raise spice.BenchError(f"phase run: no steady division by {m0} ({np.round(per, 2)})")
    r0 = first[WARM]
    j0 = int(np.floor((r0 - 1.5 * t) / t))
    lag = r0 - (1.5 + j0) * t
    if not 0.05 * t < lag < 0.95 * t:
        raise spice.BenchError(f"phase run: FB's delay {lag * 1e12:.0f} ps leaves its CKV edge unclear")

    # each pin's delay behind its source's mid-point, both ways, with the latch closed
    delay, crossings = {}, []
    for b in range(4):
        for ts, level in ((t_move, new[b]), (t_back, old[b])):
            at = edge_after(tt, pins[b], vdd / 2, bool(level), ts, ts + 2e-9)
            delay[(b, level)] = at - ts - T_EDGE / 2
            crossings.append(at)
    if min(delay.values()) <= 0:
        raise spice.BenchError("phase run: a pin moved before its source")
    if latch_open(tt, fb, vdd, crossings, 0.25 * t):
        if again:
            raise spice.BenchError("phase run: P moved while the latch was open, twice")
        spice.note(f"phase run: P moved while the latch was open; once more with the moves "
                   f"{PHASE_MOVE} CKV periods after FB's rise {WARM + 1}")
        return phase_run(vdd, m0, label, phase_move(rises, t_move, t, m0))

    # supply power at M_POWER, from the second FB period after the move on
    r = rises[(rises > t_move) & (rises < t_back)]
    if len(r) < 4:
        raise spice.BenchError(f"phase run: only {len(r)} FB edges at modulus {M_POWER}")
    r = r[1:]
    per = np.diff(r) / t
    if np.any(np.abs(per - M_POWER) > 0.25):
        raise spice.BenchError(f"phase run: no steady division by {M_POWER} ({np.round(per, 2)})")
    sel = (tt >= r[0]) & (tt <= r[-1])
    power = vdd * -np.trapezoid(idd[sel], tt[sel]) / (r[-1] - r[0])
    return dict(j0=j0, lags={f: lag}, starts={}, delay=delay, power=power)


def phase_move(rises, t_move, t, m0):
    """Where a phase run made again moves P: PHASE_MOVE CKV periods after FB's rise WARM + 1, from
    the rises before the first run's moves at t_move, counted on by m0 CKV periods a rise where
    fewer came. Garbled rises, or none before the moves, fail."""
    r = np.asarray(rises, dtype=float)
    if r.ndim != 1 or not np.all(np.isfinite(r)) or np.any(np.diff(r) <= 0):
        raise spice.BenchError("phase run: FB's rises garbled")
    r = r[r < t_move]
    if r.size == 0:
        raise spice.BenchError("phase run: FB did not rise before P moved")
    k = min(WARM + 1, r.size - 1)
    return float(r[k] + (WARM + 1 - k) * m0 * t + PHASE_MOVE * t)


def ckv_edge(j, t):
    """The time of CKV edge j as the bench counts them: CKV's source falls (CKV rises) at (1.5 + j) t."""
    return (1.5 + j) * t


def start_edge(rises, t, m0, lag):
    """The CKV edge that FB's rise WARM follows from the start at the constant modulus m0, and FB's
    delay behind it, told apart by the delay lag expected there: dict(edge, delay), or dict(why)
    where FB does not divide by m0 over the three periods before rise WARM or rises off every CKV
    edge. Garbled rises fail."""
    r = np.asarray(rises, dtype=float)
    if r.ndim != 1 or not np.all(np.isfinite(r)) or np.any(np.diff(r) <= 0):
        raise spice.BenchError("FB's rises garbled")
    if not (t > 0 and np.isfinite(lag)):
        raise spice.BenchError("no CKV period or no expected FB delay to find FB's start")
    if r.size < WARM + 1:
        return dict(why=f"FB rose {r.size} times where {WARM + 1} were due")
    per = np.diff(r[WARM - 3:WARM + 1]) / t
    if np.any(np.abs(per - m0) > 0.25):
        return dict(why=f"no steady division by {m0} from the start "
                        f"({', '.join(f'{p:.2f}' for p in per)} CKV periods)")
    edge = int(np.round((r[WARM] - ckv_edge(0, t) - lag) / t))
    delay = float(r[WARM] - ckv_edge(edge, t))
    if abs(delay - lag) > LAG_OFF * t:
        return dict(why=f"FB's rise {WARM} {(delay - lag) / t:+.2f} CKV periods off its delay "
                        f"behind CKV edge {edge}")
    return dict(edge=edge, delay=delay)


def start_run(f, m0, vdd, tag, label, ph):
    """FB's start and delay at f from a short run at the constant modulus m0, kept in ph for the
    sequence runs at f: None, or why the probe is wrong there."""
    t = 1.0 / f
    out = os.path.join(spice.run_dir(), f"{tag}.dat")
    lag = lag_at(ph, f)
    print(f"{label}: {f / 1e9:.3f} GHz, FB's start and delay at modulus {m0}")

    # long enough for a start START_LATE FB periods later than the phase run's
    tstop = ckv_edge(ph["j0"] + START_LATE * m0, t) + lag + LAG_WAIT * t
    spice.run(div_deck(f"div start run {f / 1e9:.4f} GHz", f, vdd, tstop, const_points(m0, vdd), out), tag)
    tt, _, fb, _, _ = waves(out)
    os.remove(out)
    st = start_edge(measure.edges(tt, fb, vdd / 2), t, m0, lag)
    if "why" in st:
        return st["why"]
    ph["starts"][f], ph["lags"][f] = st["edge"], st["delay"]
    spice.note(f"{f / 1e9:.3f} GHz: FB's rise {WARM} follows CKV edge {st['edge']}, "
               f"{st['delay'] * 1e12:.0f} ps later")
    return None


def sequence_schedule(seq, r0, t, vdd, delay):
    """P at the pins for the sequence from FB's rise at r0, each change after FB's rising edge by
    T_EARLY or LEAD CKV periods before the next one, by turns, each source ahead by its pin's delay:
    PWL points, the predicted rises, the modulus that each period from r0 on must count (latency
    LATENCY) and the moves as (change, late, time at the pins, bit, level)."""
    m0 = seq[0]
    exp = [m0] * LATENCY + list(seq)
    pred = [r0]
    for m in exp:
        pred.append(pred[-1] + m * t)
    pts = [[(0.0, vdd * b)] for b in bits(m0)]
    cur = bits(m0)
    moves = []
    for i in range(1, len(seq)):
        late = (i % 2 == 0)
        tc = (pred[i + 1] - LEAD * t) if late else (pred[i] + T_EARLY)
        new = bits(seq[i])
        for b in range(4):
            if new[b] != cur[b]:
                ts = tc - delay[(b, new[b])] - T_EDGE / 2
                pts[b].append((ts, vdd * cur[b]))
                pts[b].append((ts + T_EDGE, vdd * new[b]))
                moves.append((i, late, tc, b, new[b]))
        cur = new
    return pts, pred, exp, moves


def sequence_wrong(ckv_rises, rises, k0, moduli):
    """The wrong FB periods of a sequence run, period i from FB's rise k0 + i to the next holding
    moduli[i] CKV rising edges: the count of errors and the wrong periods as (index, modulus,
    count). Where FB stops rising, that period (count None) and every later one are errors.
    Garbled edges fail."""
    ck = np.asarray(ckv_rises, dtype=float)
    fb = np.asarray(rises, dtype=float)
    for name, e in (("CKV", ck), ("FB", fb)):
        if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise spice.BenchError(f"sequence run: {name}'s edges missing or garbled")
    errors, wrong = 0, []
    for i, m in enumerate(moduli):
        k = k0 + i
        if k + 1 >= fb.size:
            errors += len(moduli) - i
            wrong.append((i, m, None))
            break
        n = int(np.count_nonzero((ck >= fb[k]) & (ck < fb[k + 1])))
        if n != m:
            errors += 1
            wrong.append((i, m, n))
    return errors, wrong


def change_offsets(moves, crossings, rises, k0, t):
    """Each change at the pins against FB's real rises, change i early after rise k0 + i or late
    before rise k0 + i + 1: the early ones' delays, the late ones' leads and the largest offset
    from T_EARLY or LEAD CKV periods (seconds). A crossing missing or not a number, or a change
    with no rise to judge it by, fails."""
    if len(moves) != len(crossings):
        raise spice.BenchError(f"{len(moves)} changes and {len(crossings)} pin crossings")
    early, lead = [], []
    for (i, late, _, _, _), at in zip(moves, crossings):
        k = k0 + i + (1 if late else 0)
        if not np.isfinite(at) or k >= len(rises):
            raise spice.BenchError(f"change {i}: no crossing, or no FB rise to judge it by")
        if late:
            lead.append(float(rises[k] - at))
        else:
            early.append(float(at - rises[k]))
    off = max([abs(e - T_EARLY) for e in early] + [abs(x - LEAD * t) for x in lead], default=0.0)
    return early, lead, off


def run_at(f, seq, vdd, tag, label, ph):
    """Divide the sequence at CKV frequency f from the start that its short run found, each change
    at the pins on its schedule: after FB's rising edge by T_EARLY, or LEAD CKV periods before the
    next one, by turns. Returns a result dict (a wrong division is a result; a failed simulation
    or a change off its schedule raises; FB on another start or delay than the schedule's asks
    for the run once more)."""
    run = spice.run_dir()
    t = 1.0 / f
    m0 = seq[0]
    k0 = WARM
    print(f"{label}: {f / 1e9:.3f} GHz, {len(seq)} moduli")

    # FB's rising edges as they will be if every period divides right, and the P schedule
    start, lag = ph["starts"][f], lag_at(ph, f)
    r0 = ckv_edge(start, t) + lag
    pts, pred, exp, moves = sequence_schedule(seq, r0, t, vdd, ph["delay"])

    # FB is low for the last CKV period of each of its periods: low half a period ahead of each
    # second predicted rise, or some period divided wrong and the run stops there
    checks = [p - 0.5 * t for p in pred[2::CHECK_EVERY]]
    tstop = pred[-1] + 2.5 * t
    out = os.path.join(run, f"{tag}.dat")
    spice.run(div_deck(f"div sequence {f / 1e9:.4f} GHz", f, vdd, tstop, pts, out, checks=checks,
                       label=label), tag)
    tt, ck, fb, idd, pins = waves(out)
    os.remove(out)
    rises = measure.edges(tt, fb, vdd / 2)
    falls = measure.edges(tt, fb, vdd / 2, rising=False)
    ck_r = measure.edges(tt, ck, vdd / 2)
    res = dict(f=f, ok=False, errors=len(exp), periods=len(exp))

    # FB's start from the rises before the first change, against the schedule's
    st = start_edge(rises[rises < pred[1] + T_EARLY], t, m0, lag)
    if "why" in st:
        res["why"] = st["why"]
        return res
    ph["starts"][f], ph["lags"][f] = st["edge"], st["delay"]
    if st["edge"] != start:
        res["retry"] = f"FB's rise {k0} on CKV edge {st['edge']}, not {start}"
        return res
    if abs(st["delay"] - lag) > TIME_TOL / 2:
        res["retry"] = f"FB {(st['delay'] - lag) * 1e12:.0f} ps off its schedule"
        return res

    # CKV edges in periods k0 .. k0 + len(exp) - 1
    errors, wrong = sequence_wrong(ck_r, rises, k0, exp)
    res.update(errors=errors, ok=(errors == 0), wrong=wrong[:6])

    # every change up to the first wrong period on its schedule against FB's real edges
    last = wrong[0][0] if wrong else len(exp)
    judged = [mv for mv in moves if mv[0] + 1 < last]
    crossings = [edge_after(tt, pins[b], vdd / 2, bool(level), tc - 0.5 * t, tc + 0.5 * t)
                 for _, _, tc, b, level in judged]
    early, lead, off = change_offsets(judged, crossings, rises, k0, t)
    if early and lead:
        res["early_ps"] = (1e12 * min(early), 1e12 * max(early))
        res["lead_ckv"] = (min(lead) / t, max(lead) / t)
    if off > TIME_TOL:
        raise spice.BenchError(f"{tag}: a change reached the pins {off * 1e12:.0f} ps off its schedule")

    # FB high time and power over the sequence, from the first change on
    highs = [(r, w / t) for r, w in zip(rises[k0:], measure.high_times(rises[k0:], falls))]
    res["fb_high_min"] = measure.worst(highs, "min")[0]
    return res


def lag_at(ph, f):
    """FB's delay behind its CKV edge at f, linear in the CKV period between measured runs and
    flat beyond them."""
    known = sorted((1.0 / x, lag) for x, lag in ph["lags"].items())
    if not known or not all(np.isfinite(v) for k in known for v in k):
        raise spice.BenchError("no usable FB delay to predict from")
    periods, lags = zip(*known)
    return float(np.interp(1.0 / f, periods, lags))


def divide(f, seq, vdd, tag, label, ph):
    """run_at with FB's start and delay known at f: a short run first at a frequency that has
    none, and the sequence once more if FB lands off its schedule."""
    if f not in ph["starts"]:
        why = start_run(f, seq[0], vdd, tag + "_start", label, ph)
        if why:
            return dict(f=f, ok=False, errors=None, periods=0, why=why)
    r = run_at(f, seq, vdd, tag, label, ph)
    if "retry" in r:
        spice.note(f"{f / 1e9:.3f} GHz: {r['retry']}; once more")
        r = run_at(f, seq, vdd, tag + "_again", label, ph)
        if "retry" in r:
            raise spice.BenchError(f"{tag}: {r['retry']}, twice")
    return r


def rest_of(seq):
    """The sequence after a screen: its first value (FB's first rises are known for it alone),
    then the screen's last value, so that the change out of it is divided too. Each change keeps
    its place in the whole sequence's early and late turns."""
    if SCREEN % 2:
        raise spice.BenchError("an odd SCREEN moves every change of the rest to the other turn")
    return seq[:1] + seq[SCREEN - 1:]


def joined(first, rest):
    """One result from a screen and the run of rest_of(sequence) at the same frequency."""
    if first["f"] != rest["f"]:
        raise spice.BenchError("a screen and a rest run at different frequencies")
    if not first["ok"]:
        raise spice.BenchError("the rest of the sequence after a wrong screen")
    out = dict(rest)
    if "wrong" in rest:
        out["wrong"] = [(i + SCREEN - 2, m, n) for i, m, n in rest["wrong"]]
    if not rest["ok"]:
        return out
    out["periods"] = first["periods"] + rest["periods"]
    out["fb_high_min"] = min(first["fb_high_min"], rest["fb_high_min"])
    if "early_ps" in first and "early_ps" in rest:
        out["early_ps"] = (min(first["early_ps"][0], rest["early_ps"][0]),
                           max(first["early_ps"][1], rest["early_ps"][1]))
        out["lead_ckv"] = (min(first["lead_ckv"][0], rest["lead_ckv"][0]),
                           max(first["lead_ckv"][1], rest["lead_ckv"][1]))
    return out


def whole(f, seq, vdd, tag, label, ph, screens):
    """The whole sequence at f: after a right screen there, only the rest of it."""
    first = screens.get(f)
    if first is None or not first["ok"]:
        return divide(f, seq, vdd, tag, label, ph)
    return joined(first, divide(f, rest_of(seq), vdd, tag, label, ph))


def const_points(m, vdd):
    return [[(0.0, vdd * b)] for b in bits(m)]


def describe(r):
    """A probe's outcome for the log."""
    text = f"{r['f'] / 1e9:.3f} GHz: {'right' if r['ok'] else 'wrong'}"
    if not r["ok"]:
        text += f" ({r.get('why', str(r['errors']) + ' wrong of ' + str(r['periods']))} {r.get('wrong', '')})"
    if "lead_ckv" in r:
        text += (" ; P moved {:.0f} to {:.0f} ps after FB's rising edge, or {:.3f} to {:.3f} CKV periods "
                 "before the next".format(*r["early_ps"], *r["lead_ckv"]))
    return text


def ring_deck(title, vdd, vctrl, band, step, tstop, out, temp=None):
    """The ring with its bias at vctrl, every band pin on the node band, kicked from its DC point,
    CKV loaded by the divider and the mux; at temp, read back, where one is given."""
    lines = [spice.deck_head(title, temp=temp),
             f"VDDR vddr 0 {vdd}",
             f"VCT vctrl 0 {vctrl}",
             "XB ircp iref vddr 0 bias",
             f"XV vctrl {' '.join([band] * 5)} iref ckv vddr 0 vco",
             f".ic v(xv.n1)=0 v(xv.n2)={vdd}",
             "XD ckv vddr 0 vddr 0 fb vddr 0 div",
             "xmux 0 ckv 0 0 0 vddr ack out vddr 0 mux",
             "CL out 0 1p"]
    if temp is not None:
        lines += temperature_probe()
    lines += [f".tran {step:.3e} {tstop:.4e} 0 {step:.3e}", ".control", "run"]
    if temp is not None:
        lines += temperature_read()
    lines += ["set wr_singlescale", f"wrdata {out} v(ckv)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_top(vdd):
    """The ring's highest frequency: band 31, VCTRL = VDD - 0.4 V, IREF from the bias block, CKV
    loaded by its next stages as in the osc bench, the ring kicked as there."""
    run = spice.run_dir()
    out = os.path.join(run, "ring.dat")
    tstop = RING_CYCLES / 1.9e9
    deck = ring_deck("div bench: ring top (band 31, VCTRL = VDD - 0.4 V)", vdd, vdd - 0.4, "vddr",
                     RING_STEP, tstop, out)
    spice.run(deck, "ring")
    t, (v,) = spice.wrdata(out)
    os.remove(out)
    r = measure.edges(t, v, vdd / 2)
    if len(r) < RING_CYCLES - 4:
        raise spice.BenchError(f"ring run: only {len(r)} CKV edges; the ring did not run")
    r = r[-11:]
    per = np.diff(r)
    if np.std(per) > 0.02 * np.mean(per):
        raise spice.BenchError("ring run: CKV period not steady over its last 10 periods")
    return measure.frequency(r)


def floor_period(rises, count):
    """The ring's period from the rising edges of a first floor run: the median of the spacings
    after the first edge, with at least count edges; None with fewer."""
    rises = edge_times(rises)
    if rises.size < count:
        return None
    return float(np.median(np.diff(rises[1:])))


def floor_frequency(rises, count):
    """The slowest CKV from the second period on (the first carries the kick), with at least count
    edges: its frequency, the first and last of those periods and the shortest."""
    rises = edge_times(rises)
    if rises.size < count or count < 3:
        raise spice.BenchError(f"floor run: {rises.size} CKV edges where {count} were needed; the ring did not run")
    per = np.diff(rises)[1:]
    return 1.0 / float(np.max(per)), float(per[0]), float(per[-1]), float(np.min(per))


def edge_times(rises):
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise spice.BenchError("floor run: CKV's edges garbled")
    return rises


def ring_floor(vdd, temp, label, before=None):
    """The ring's slowest CKV at temp: band 0 at VCTRL = FLOOR_VCTRL, kicked as at the top. A first
    run gives the period; the floor run then steps at a FLOOR_STEPS-th of it for FLOOR_CYCLES, and
    its longest period from the second on is the floor. Hot, in band 0, the ring's period still
    shortens over the run (tt, 125 C: from 3.85 to 3.26 ns in 14 periods, 2.5 ns after 40), so the
    floor is the slowest CKV that the run gives rather than a steady one. With the period at a
    colder temperature before, the first runs start with the first one long enough for five of
    those periods (the floor rises with temperature at every corner)."""
    out = os.path.join(spice.run_dir(), "floor.dat")
    title = f"div bench: ring floor (band 0, VCTRL = {FLOOR_VCTRL} V) at {temp:g} C"
    period = None
    skip = 0
    if before is not None:
        skip = next((k for k, (_, tstop) in enumerate(FLOOR_FIRST) if tstop >= 5 * before), len(FLOOR_FIRST) - 1)
    for k, (step, tstop) in list(enumerate(FLOOR_FIRST))[skip:]:
        print(f"{label}: ring floor at {temp:g} C, first run {k + 1}, {tstop * 1e9:.0f} ns")
        log = spice.run(ring_deck(title, vdd, FLOOR_VCTRL, "0", step, tstop, out, temp), f"floor_first{k}")
        deck_temperature(log, temp)
        t, (v,) = spice.wrdata(out)
        os.remove(out)
        period = floor_period(measure.edges(t, v, vdd / 2), 4)
        if period is not None:
            break
    if period is None:
        raise spice.BenchError(f"ring floor at {temp:g} C: fewer than 4 CKV edges in "
                               f"{FLOOR_FIRST[-1][1] * 1e9:.0f} ns; the ring did not run")

    print(f"{label}: ring floor at {temp:g} C, {FLOOR_CYCLES} periods of about {period * 1e9:.2f} ns")
    log = spice.run(ring_deck(title, vdd, FLOOR_VCTRL, "0", period / FLOOR_STEPS, FLOOR_CYCLES * period,
                              out, temp), "floor")
    deck_temperature(log, temp)
    t, (v,) = spice.wrdata(out)
    os.remove(out)
    floor, first, last, shortest = floor_frequency(measure.edges(t, v, vdd / 2), FLOOR_CYCLES - 2)
    if shortest < 0.9 * period:
        raise spice.BenchError(f"ring floor at {temp:g} C: periods down to {shortest * 1e9:.3f} ns "
                               f"against {period * 1e9:.3f} from the first run, so the step was too coarse")
    return floor, first, last, period


def low_sequence():
    """The low-end run's moduli, one a FB period from the first change on: every modulus 5 to 12
    for LOW_HOLD periods, up and then back to 5 (7 to 8 and 12 to 5 park and unpark cell 3)."""
    return [m for m in MODULI + MODULI[:1] for _ in range(LOW_HOLD)]


def low_schedule(seq, r0, t, vdd, delay):
    """P at the pins for the sequence, each change LOW_CHANGE CKV periods after FB's rising edge
    as it falls if every period divides right from rise r0: PWL points, the predicted rises and
    the modulus that each period from r0 on must count (latency LATENCY)."""
    exp = [seq[0]] * LATENCY + list(seq)
    pred = [r0]
    for m in exp:
        pred.append(pred[-1] + m * t)
    pts = [[(0.0, vdd * b)] for b in bits(seq[0])]
    cur = bits(seq[0])
    for i in range(1, len(seq)):
        new = bits(seq[i])
        tc = pred[i] + LOW_CHANGE * t
        for b in range(4):
            if new[b] != cur[b]:
                ts = tc - delay[(b, new[b])] - T_EDGE / 2
                pts[b] += [(ts, vdd * cur[b]), (ts + T_EDGE, vdd * new[b])]
        cur = new
    return pts, pred, exp


def wrong_periods(ckv_rises, fb_rises, moduli):
    """The FB periods that do not hold exactly their modulus of CKV rising edges, as (index,
    modulus, count); count is None where FB did not rise again. Period i runs from fb_rises[i] to
    fb_rises[i + 1] and must hold moduli[i]. A record with no FB edge, garbled edges, or CKV edges
    that end before the last period could close fails."""
    ck = np.asarray(ckv_rises, dtype=float)
    fb = np.asarray(fb_rises, dtype=float)
    if len(moduli) == 0 or any(int(m) != m or m < 1 for m in moduli):
        raise spice.BenchError("low end: no moduli, or one that is not a count")
    for name, e in (("CKV", ck), ("FB", fb)):
        if e.ndim != 1 or e.size == 0:
            raise spice.BenchError(f"low end: no {name} edges in the record")
        if not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise spice.BenchError(f"low end: {name}'s edges garbled")
    if np.count_nonzero(ck >= fb[0]) < sum(moduli) + 1:
        raise spice.BenchError(f"low end: the record ends before the last of {len(moduli)} FB periods")
    wrong = []
    for i, m in enumerate(moduli):
        if i + 1 >= fb.size:
            wrong.append((i, m, None))
            continue
        n = int(np.count_nonzero((ck >= fb[i]) & (ck < fb[i + 1])))
        if n != m:
            wrong.append((i, m, n))
    return wrong


def low_end(f, vdd, temp, label, ph):
    """Every modulus and the changes between them at CKV f and temp: the wrong FB periods (up to
    three at the first modulus, then the sequence's) and how many were counted.

    The start from the operating point is the phase run's, but at another temperature FB may
    start on another CKV edge. A start a whole number of periods off leaves the schedule's phase
    right and is counted from the rise at its place. Any other start has FB high half a CKV period
    before that place, where the run stops, and runs again from the phase of FB's last rise."""
    t = 1.0 / f
    seq = low_sequence()
    m0 = seq[0]
    out = os.path.join(spice.run_dir(), "low.dat")
    j0 = ph["j0"]
    lag = lag_at(ph, F_PHASE)
    for attempt in range(3):
        r0 = (1.5 + j0) * t + lag
        pts, pred, exp = low_schedule(seq, r0, t, vdd, ph["delay"])
        tstop = pred[-1] + 2.5 * t
        print(f"{label}: low end at {temp:g} C, {f / 1e9:.4f} GHz, moduli {m0} to {max(seq)} and back")
        log = spice.run(low_deck(f"div low end {f / 1e9:.4f} GHz at {temp:g} C", f, vdd, temp, tstop, pts,
                                 out, [r0 - 0.5 * t]), f"low{temp:+.0f}")
        deck_temperature(log, temp)
        a = np.loadtxt(out)
        os.remove(out)
        if a.ndim != 2 or a.shape[0] < 10 or a.shape[1] != 3:
            raise spice.BenchError(f"low end at {temp:g} C: no data")
        ck_r = measure.edges(a[:, 0], a[:, 1], vdd / 2)
        rises = measure.edges(a[:, 0], a[:, 2], vdd / 2)

        # whole run: counted from the rise at r0, or wrong from the start
        if a[-1, 0] > tstop - t:
            k0 = first_rise(rises, r0, 0.25 * t)
            if k0 is None or k0 < 1:
                k0 = None
            break

        # stopped at the start: on from FB's last rise if it divided by m0 there
        if len(rises) < 2 or np.count_nonzero((ck_r >= rises[-2]) & (ck_r < rises[-1])) != m0:
            k0 = None
            break
        last = int(np.floor((rises[-1] - 1.5 * t) / t))
        j0 = last + m0 * int(np.ceil((j0 - last) / m0))
        spice.note(f"low end at {temp:g} C: FB on CKV edge {last} before its place; once more with rise "
                   f"{WARM} on edge {j0}")
    else:
        raise spice.BenchError(f"low end at {temp:g} C: FB's start not found in three runs")

    if k0 is None:
        moduli = [m0] * 3 + exp
        spice.note(f"low end at {temp:g} C: FB did not divide by {m0} from the operating point")
        return [(i, m, None) for i, m in enumerate(moduli)], len(moduli)
    warm = min(3, k0)
    moduli = [m0] * warm + exp
    return wrong_periods(ck_r, rises[k0 - warm:], moduli), len(moduli)


def first_rise(rises, at, within):
    """The index of the first FB rise closer than within to at, or None."""
    near = np.nonzero(np.abs(np.asarray(rises, dtype=float) - at) < within)[0]
    return int(near[0]) if near.size else None


def main():
    c = spice.corner()
    vdd = c["vdd"]
    seq = sequence()
    label = f"div {c['name']}"
    spice.note(f"{label}: {len(seq)} moduli, {len(seq) - 1} changes, latency {LATENCY}, changes "
               f"{T_EARLY * 1e12:.0f} ps after FB's rising edge or {LEAD} CKV periods before the next; "
               f"figures from {spice.netlists()}")

    print(f"{label}: ring top")
    fr = ring_top(vdd)
    spice.note(f"ring top (band 31, VCTRL {vdd - 0.4:.2f} V): {fr / 1e9:.4f} GHz")
    ph = phase_run(vdd, seq[0], label)
    spice.note("phase run: FB's rise {} follows CKV edge {}, {:.0f} ps later; pins {} ps behind their "
               "sources".format(WARM, ph["j0"], ph["lags"][F_PHASE] * 1e12,
                                ", ".join(f"P{3 - b}{'+' if v else '-'} {d * 1e12:.0f}"
                                          for (b, v), d in sorted(ph["delay"].items()))))

    # probes above the bar, each on the first SCREEN values
    f_req = RATIO * fr
    lo, hi = f_req, RATIO_TOP * fr
    right, screens = [], {}
    for n in range(N_BISECT):
        f = np.sqrt(lo * hi)
        r = screens[f] = divide(f, seq[:SCREEN], vdd, f"probe{n}", label, ph)
        spice.note(describe(r))
        if r["ok"]:
            lo = f
            right.append(f)
        else:
            hi = f

    # the whole sequence at the highest probe that was right, then lower ones, then the bar
    best = None
    for k, f in enumerate(sorted(right, reverse=True) + [f_req]):
        r = whole(f, seq, vdd, f"whole{k}", label, ph, screens)
        spice.note(describe(r))
        if r["ok"]:
            best = r
            break

    # wrong at the bar: the whole sequence at 1.0 GHz, then probes between
    if best is None:
        lo, hi = F_PHASE, f_req
        best = divide(lo, seq, vdd, "low", label, ph)
        spice.note(describe(best))
        if not best["ok"]:
            raise spice.BenchError("the divider fails at 1.0 GHz: no fmax to bisect")
        for n in range(N_BISECT):
            f = np.sqrt(lo * hi)
            r = screens[f] = divide(f, seq[:SCREEN], vdd, f"below{n}", label, ph)
            if r["ok"]:
                r = whole(f, seq, vdd, f"below{n}w", label, ph, screens)
            spice.note(describe(r))
            if r["ok"]:
                lo, best = f, r
            else:
                hi = f
    fmax = best["f"]
    if right and fmax == max(right) and len(right) == N_BISECT:
        spice.note("every probe was right: fmax is at least the highest one")

    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("fb_high_min_ckv", best["fb_high_min"])
    spice.figure("power_mw_1g", 1e3 * ph["power"])
    spice.figure("ring_top_ghz", fr / 1e9)
    spice.figure("fmax_ratio", fmax / fr)

    # low end: the ring's floor at each temperature, every modulus at the floor / LOW_MARGIN
    cpu_top = cpu_seconds()
    failures = 0
    before = None
    for temp in LOW_TEMPS:
        floor, first, last, before = ring_floor(vdd, temp, label, before)
        f = floor / LOW_MARGIN
        wrong, periods = low_end(f, vdd, temp, label, ph)
        failures += len(wrong)
        spice.note(f"low end at {temp:g} C: ring floor (band 0, VCTRL {FLOOR_VCTRL} V) {floor / 1e9:.4f} GHz "
                   f"(periods {first * 1e9:.3f} ns after the kick, {last * 1e9:.3f} ns at the end), "
                   f"CKV {f / 1e9:.4f} GHz, {len(wrong)} of {periods} FB periods wrong {wrong[:6]}")
    spice.figure("low_end_failures", failures)
    spice.note(f"low end CPU: {cpu_seconds() - cpu_top:.1f} s of the bench's {cpu_seconds():.1f} s")


def cpu_seconds():
    """CPU seconds of the bench and its simulations so far."""
    own, child = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime


if __name__ == "__main__":
    spice.main(main)
