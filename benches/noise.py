"""Noise estimate of the ring, the pump and the filter resistor."""
import math
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

K_BOLTZMANN = 1.380649e-23

# operating point of the jitter row: N = 9.99 from 100 MHz
F_TARGET = 999.0e6
FREQ_TOL = 0.5e-3          # relative, VCTRL trim
FREQ_CYCLES = 30           # a frequency run: start-up, then the last 12 cycles
FREQ_MEASURED = 12
FREQ_STEPS = 50            # per cycle, trap
KVCO_DV = 0.02             # VCTRL +- this for Kvco
TEST_CURRENT = 2e-6        # into a gate line, for its frequency sensitivity
CKV_LOAD = "20f"           # divider and mux clock inputs with their wires, as in the osc bench

# kicks: one transient a ring node, the same kick times in each so the phases line up
KICKS = 24
KICK_CYCLES = 3            # a kick every 3 cycles
KICK_SETTLE = 1            # cycles after a kick whose edges are dropped (amplitude recovery)
KICK_START = 12            # cycles of start-up before the first kick
KICK_LEAD = 4              # cycles before the first kick whose edges are used (the rest is start-up)
KICK_WIDTH = 10e-12        # triangle of this base width, charge KICK_CHARGE
KICK_CHARGE = 1e-15
KICK_STEPS = 200           # per cycle, trap (jitter accuracy)

# .noise sweep: covers the jitter band (10 kHz to 50 MHz)
NOISE_FSTART, NOISE_FSTOP, NOISE_PER_DECADE = 1e3, 1e8, 5
FEED_HENRY = 1e6           # DC feed of a held node: a short at DC, open in the noise sweep

# ring nodes and gate lines of the vco subcircuit, by name
RING_NODES = ["n1", "n2", "n3"]
GATE_LINES = ["PB", "NB"]

# the loop's pump code at N = 9.99 (Icp 100 uA)
PUMP_CODE = 9
REF_PERIOD = 10e-9
REF_EDGE = 100e-12
RESET_STEP = 5e-12         # largest step of the reset-pulse transient

# every block's ports to bench nets, by port name; a port missing here stops the bench
NETS = {
    "bias": {"IREF_CP": "iref_cp", "IREF_VCO": "iref_vco", "VDD": "vdd", "VSS": "0"},
    "vco": {"VCTRL": "vctrl", "BAND4": "band4", "BAND3": "band3", "BAND2": "band2", "BAND1": "band1",
            "BAND0": "band0", "IREF": "iref_vco", "CKV": "ckv", "VDD": "vdd", "VSS": "0"},
    "cp": {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "ICP3": "icp3", "ICP2": "icp2",
           "ICP1": "icp1", "ICP0": "icp0", "FRZ": "frz", "PRE1": "pre1", "PRE0": "pre0",
           "IREF": "iref_cp", "VCTRL": "vctrl", "VZ": "vz", "VHI": "vhi", "VLO": "vlo",
           "VDD": "vdd", "VSS": "0"},
    "pfd": {"REF": "ref", "FB": "fb", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
            "RLOST": "rlost", "VDD": "vdd", "VSS": "0"},
    "lf": {"VCTRL": "vctrl", "VZ": "vz", "VSS": "0"},
}


# ---------------------------------------------------------------- netlist

def element_nodes(line):
    """Nodes of one element line (kit devices as X lines, wire-load C lines)."""
    t = line.split()
    kind = t[0][0].upper()
    if kind == "X":
        words = [w for w in t[1:] if "=" not in w]
        return words[:-1]
    if kind in "CRL":
        return t[1:3]
    raise spice.BenchError(f"netlist: element {t[0]} is not a device this bench knows")


def internal_nodes(text, name):
    """Nodes of a subcircuit that are not its ports, in order of appearance."""
    ports, body = spice.subckt(text, name)
    up = {p.upper() for p in ports}
    seen = []
    for line in body:
        for n in element_nodes(line):
            if n.upper() not in up and n != "0" and n not in seen:
                seen.append(n)
    return seen


def instance(text, inst, name, nets=None, rename=None, extra=()):
    """Instance line of subcircuit name with its ports wired by name from NETS (or nets),
    then the nets in extra (the inner-node ports of a probe copy)."""
    ports, _ = spice.subckt(text, name)
    table = nets if nets is not None else NETS[name]
    missing = [p for p in ports if p not in table]
    if missing:
        raise spice.BenchError(f"{name}: port(s) {', '.join(missing)} have no net in this bench")
    return f"{inst} {' '.join([table[p] for p in ports] + list(extra))} {rename or name}"


def probe_subckt(text, name, nodes):
    """A copy of subcircuit name, renamed name_probe, with the given inner nodes as extra ports.

    The device lines are copied unchanged; only the header grows, so a bench can hold or kick
    inner nodes from the top level."""
    ports, body = spice.subckt(text, name)
    inner = internal_nodes(text, name)
    lost = [n for n in nodes if n not in inner]
    if lost:
        raise spice.BenchError(f"{name}: no inner node(s) {', '.join(lost)}")
    return "\n".join([f".subckt {name}_probe {' '.join(ports + list(nodes))}"] + body +
                     [f".ends {name}_probe", ""])


def netlist_text():
    with open(spice.env("NETLIST")) as f:
        return f.read()


def cpu_seconds():
    """CPU seconds of this process and its finished children (the ngspice runs)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


# ---------------------------------------------------------------- ring circuit

def ring_circuit(text, vdd, band, vctrl, sources=""):
    """Bias, drivers and the vco with every inner node brought out as net i_NODE.

    The band bits reach the vco through the bench's logic drivers; VCTRL is a source (the ring
    alone, no filter). sources adds the caller's kick, test or hold elements."""
    inner = internal_nodes(text, "vco")
    lines = [spice.drivers(), probe_subckt(text, "vco", inner),
             f"Vdd vdd 0 {vdd}",
             f"Vct vctrl 0 {vctrl:.5f}",
             instance(text, "Xbias", "bias")]
    for b in range(5):
        lines += [f"Vbs{b} bs{b} 0 {vdd if band >> b & 1 else 0}",
                  f"Xdb{b} bs{b} band{b} vdd 0 ctl_drv"]
    lines += [instance(text, "Xvco", "vco", rename="vco_probe", extra=["i_" + n for n in inner]),
              f"Cl ckv 0 {CKV_LOAD}",
              sources]
    return "\n".join(lines) + "\n", inner


def start_ic(vdd):
    """Initial conditions that start the ring at once."""
    return f".ic v(i_{RING_NODES[0]})=0 v(i_{RING_NODES[1]})={vdd}\n"


# ---------------------------------------------------------------- ring frequency

def ring_frequencies(text, vdd, points, period, name):
    """Frequencies (Hz) of the ring at points [(band, vctrl, i_pb, i_nb)] in one deck.

    i_pb and i_nb are test currents (A) into the gate lines PB and NB. Each point is a transient
    of FREQ_CYCLES cycles at FREQ_STEPS steps a cycle (trap); the frequency comes from the last
    FREQ_MEASURED rising edges of the first ring node. With period None, a coarse 40 ns run
    first estimates the period of each point (for the band search, where it is not known)."""
    body, _ = ring_circuit(text, vdd, points[0][0], points[0][1],
                           f"Ipb 0 i_{GATE_LINES[0]} 0\nInb 0 i_{GATE_LINES[1]} 0\n")
    node = f"v(i_{RING_NODES[0]})"
    cmds = [f"set tp = {period or 1e-9:.6e}"]
    for k, (band, vctrl, ipb, inb) in enumerate(points):
        cmds += [f"alter Vbs{b} dc={vdd if band >> b & 1 else 0}" for b in range(5)]
        cmds += [f"alter Vct dc={vctrl:.5f}", f"alter Ipb dc={ipb:.6e}", f"alter Inb dc={inb:.6e}"]
        if period is None:
            cmds += ["tran 20p 40n",
                     f"meas tran est{k} trig {node} val={vdd / 2} rise=3 targ {node} val={vdd / 2} rise=5",
                     f"let tpx = est{k}/2", 'set tp = "$&tpx"', "destroy all"]
        cmds += [f"let ts = $tp/{FREQ_STEPS}", f"let tstop = $tp*{FREQ_CYCLES}",
                 "tran $&ts $&tstop",
                 f"meas tran span{k} trig {node} val={vdd / 2} rise={FREQ_CYCLES - FREQ_MEASURED - 4} "
                 f"targ {node} val={vdd / 2} rise={FREQ_CYCLES - 4}",
                 "destroy all"]
    deck = (spice.deck_head(f"noise: ring frequency ({name})") + body + start_ic(vdd) +
            ".control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n")
    log = spice.run(deck, name)
    m = spice.measures(log, [f"span{k}" for k in range(len(points))])
    out = []
    for k in range(len(points)):
        span = m[f"span{k}"]
        if not span > 0:
            raise spice.BenchError(f"{name}: point {k} has no valid period")
        out.append(FREQ_MEASURED / span)
    return out


def ring_operating_point(text, vdd, target=F_TARGET, start=None):
    """Band, VCTRL and frequency (Hz) that give target at the corner.

    Bisection over the band code with VCTRL at mid-supply (frequency rises with the code), the
    nearer of the two bands that bracket the target, then a secant trim of VCTRL within the
    control window to FREQ_TOL. start (band, VCTRL), when the caller already knows the band and
    a VCTRL near the target, replaces the bisection and starts the trim there. Returns a dict
    (band, vctrl_v, f_hz, runs)."""
    mid = vdd / 2
    lo_b, hi_b = 0, 31
    f = {}

    def at(band, vctrl, tag):
        key = (band, round(vctrl, 5))
        if key not in f:
            print(f"noise: ring run {tag}: band {band}, VCTRL {vctrl:.4f} V", flush=True)
            f[key] = ring_frequencies(text, vdd, [(band, vctrl, 0.0, 0.0)], period,
                                      f"freq{len(f):02d}")[0]
            print(f"noise: ring run {tag}: {f[key] / 1e6:.2f} MHz", flush=True)
        return f[key]

    if start is not None:
        period = 1.0 / target
        band, guess = start[0], min(max(round(start[1], 4), 0.4), vdd - 0.4)
        if abs(at(band, guess, "trim") / target - 1) < FREQ_TOL:
            return dict(band=band, vctrl_v=guess, f_hz=f[(band, round(guess, 5))], runs=len(f))
        v0, v1 = guess, guess + (0.01 if f[(band, round(guess, 5))] < target else -0.01)
        return _trim(at, band, v0, v1, target, vdd, f)

    # band bisection at mid-supply; the ends are not run (the trim fails if the target is outside)
    period = None
    for _ in range(6):
        if hi_b - lo_b <= 1:
            break
        b = (lo_b + hi_b) // 2
        if at(b, mid, "band") < target:
            lo_b = b
        else:
            hi_b = b
    if hi_b - lo_b != 1:
        raise spice.BenchError("band bisection did not converge in 6 runs")
    band = min((lo_b, hi_b), key=lambda b: abs(at(b, mid, "band") - target))
    period = 1.0 / target
    v0, v1 = mid, mid + (0.05 if at(band, mid, "trim") < target else -0.05)
    return _trim(at, band, v0, v1, target, vdd, f)


def _trim(at, band, v0, v1, target, vdd, f):
    """Secant trim of VCTRL from v0 and v1 to FREQ_TOL of target, six runs at most."""
    for _ in range(6):
        f0, f1 = at(band, v0, "trim"), at(band, v1, "trim")
        if abs(f1 / target - 1) < FREQ_TOL:
            break
        if f1 == f0:
            raise spice.BenchError("VCTRL trim: frequency does not move with VCTRL")
        v0, v1 = v1, min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), 0.4), vdd - 0.4)
    else:
        raise spice.BenchError(f"VCTRL trim did not reach {target / 1e6:.1f} MHz in 6 runs")
    return dict(band=band, vctrl_v=v1, f_hz=f[(band, round(v1, 5))], runs=len(f))


def ring_sensitivities(text, vdd, band, vctrl, f_hz):
    """Kvco (Hz/V) and the frequency's sensitivity (Hz/A) to a current into each gate line.

    One deck of six runs at the operating point: VCTRL +- KVCO_DV, then TEST_CURRENT into each
    gate line (PB, NB) and out of it. Returns (kvco_hz_v, {line: Hz/A})."""
    points = [(band, vctrl - KVCO_DV, 0.0, 0.0), (band, vctrl + KVCO_DV, 0.0, 0.0),
              (band, vctrl, TEST_CURRENT, 0.0), (band, vctrl, -TEST_CURRENT, 0.0),
              (band, vctrl, 0.0, TEST_CURRENT), (band, vctrl, 0.0, -TEST_CURRENT)]
    print("noise: Kvco and gate-line sensitivities (6 ring runs)", flush=True)
    f = ring_frequencies(text, vdd, points, 1.0 / f_hz, "sens")
    kvco = (f[1] - f[0]) / (2 * KVCO_DV)
    lines = {GATE_LINES[0]: (f[2] - f[3]) / (2 * TEST_CURRENT),
             GATE_LINES[1]: (f[4] - f[5]) / (2 * TEST_CURRENT)}
    return kvco, lines


# ---------------------------------------------------------------- impulse sensitivity

def kick_times(period, kicks=KICKS):
    """Kick times (s) of one transient: after KICK_START cycles, one every KICK_CYCLES cycles,
    stepping through the cycle in kicks equal parts of a period."""
    return np.array([(KICK_START + j * KICK_CYCLES + j / kicks) * period for j in range(kicks)])


def kick_shifts(series, kicks, period_guess, settle):
    """Settled phase shift of each kick from edge times of one transient.

    series is a list of arrays of edge times, one per edge kind (a node's rising or falling
    crossings), kicks the kick times (s), settle the time (s) after a kick during which edges are
    not used. Every series is fitted at once by least squares: edge i of series s lies at
    a_s + i T + sum of the delays d_j of the kicks before it. Returns (T, d, x): the period (s),
    each kick's delay of later edges (s; a positive delay is a phase lag) and its phase in the
    cycle (0 to 1, from the first series' edges, the delays of earlier kicks accounted for).
    Raises if there are too few edges around a kick or the fit is poor."""
    kicks = np.asarray(kicks, float)
    if len(series) == 0 or len(kicks) == 0 or not np.all(np.diff(kicks) > 0):
        raise spice.BenchError("kick shifts: no edges, no kicks or kicks out of order")
    rows, rhs = [], []
    ns, nk = len(series), len(kicks)
    for s, edges in enumerate(series):
        edges = np.asarray(edges, float)
        if len(edges) < 4 or not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
            raise spice.BenchError(f"kick shifts: edge series {s} is short, not finite or out of order")
        gaps = np.diff(edges)
        if np.max(gaps) > 1.5 * period_guess or np.min(gaps) < 0.5 * period_guess:
            raise spice.BenchError(f"kick shifts: edge series {s} misses or doubles an edge")
        for i, e in enumerate(edges):
            before = kicks < e
            recent = (e - kicks[before]) < settle
            if np.any(recent):
                continue
            r = np.zeros(ns + 1 + nk)
            r[s] = 1.0
            r[ns] = i
            r[ns + 1:] = before
            rows.append(r)
            rhs.append(e)
    a = np.array(rows)
    y = np.array(rhs)
    used = a[:, ns + 1:]
    for j in range(nk):
        after = used[:, j] > 0
        nxt = used[:, j + 1] > 0 if j + 1 < nk else np.zeros(len(y), bool)
        if np.sum(after & ~nxt) < 2 or np.sum(~after) < 2:
            raise spice.BenchError(f"kick shifts: kick {j} has too few settled edges around it")
    sol, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise spice.BenchError("kick shifts: the edge fit is singular")
    resid = y - a @ sol
    period, delays = sol[ns], sol[ns + 1:]
    if not (0.5 * period_guess < period < 1.5 * period_guess):
        raise spice.BenchError(f"kick shifts: fitted period {period:.4g} s is far from {period_guess:.4g} s")
    if np.max(np.abs(resid)) > 0.02 * period:
        raise spice.BenchError(f"kick shifts: edge fit residual {np.max(np.abs(resid)):.3g} s too large")
    lag = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    phase = np.mod((kicks - sol[0] - lag) / period, 1.0)
    return period, delays, phase


def kick_source(node, times, charges, width=KICK_WIDTH):
    """A current source of triangle pulses of the given charges (C) into a node at times (s)."""
    pts = ["0 0"]
    for t, q in zip(times, charges):
        pts += [f"{t:.6e} 0", f"{t + width / 2:.6e} {2 * q / width:.6e}", f"{t + width:.6e} 0"]
    return f"Ik_{node} 0 i_{node} pwl({' '.join(pts)})\n"


def ring_isf(text, vdd, band, vctrl, period, kicks=KICKS, charge=KICK_CHARGE):
    """Impulse sensitivity of each ring node from charge kicks, and the waveform of one cycle.

    One transient a ring node (KICK_STEPS steps a cycle, trap) with kicks of charge C, alternately
    positive and negative so the phase lags do not pile up, at spread phases of the cycle; kick_shifts turns the rising and falling edges of every ring node into
    each kick's settled delay. Returns a dict: period_s, and for each ring node phase (0 to 1,
    from the first ring node's rising edge at VDD/2) and isf (rad/C, phase advance per charge
    injected into the node); wave (phases and inner-node voltages of one unkicked cycle, for the
    bias points)."""
    times = kick_times(period, kicks)
    charges = charge * (1 - 2 * (np.arange(kicks) % 2))
    tstop = times[-1] + (KICK_CYCLES + 1) * period
    out = {"charge_c": charge}
    for k, node in enumerate(RING_NODES):
        body, inner = ring_circuit(text, vdd, band, vctrl, kick_source(node, times, charges))
        vecs = " ".join(f"v(i_{n})" for n in (RING_NODES if k else inner))
        name = f"kick_{node}"
        deck = (spice.deck_head(f"noise: charge kicks into {node}") + body + start_ic(vdd) +
                f".control\nset num_threads=1\ntran {period / KICK_STEPS:.4e} {tstop:.4e}\n"
                f"wrdata {name}.dat {vecs}\nquit\n.endc\n.end\n")
        print(f"noise: kicks into {node} ({k + 1} of {len(RING_NODES)}), {kicks} kicks", flush=True)
        spice.run(deck, name)
        path = os.path.join(spice.run_dir(), name + ".dat")
        t, ys = spice.wrdata(path)
        os.remove(path)
        cols = dict(zip(RING_NODES if k else inner, ys))
        series = []
        for n in RING_NODES:
            for rising in (True, False):
                series.append(spice.crossings(t, cols[n], vdd / 2, rising))
        # drop the start-up: its period is still settling and would bias the fit
        lead = [e[e > times[0] - KICK_LEAD * period] for e in series]
        per, delays, phase = kick_shifts(lead, times, period, KICK_SETTLE * period)
        out[node] = dict(phase=phase, isf=isf_from_delays(delays, per, charges))
        out["period_s"] = per
        if k == 0:
            out["wave"] = one_cycle(t, cols, series[0], times[0], per, kicks)
    return out


def isf_from_delays(delays, period, charges):
    """Impulse sensitivity (rad/C) from each kick's delay of later edges (s): a delay is a phase
    lag, so isf = -2 pi delay / (period charge)."""
    charges = np.asarray(charges, float)
    if np.any(charges == 0) or not period > 0:
        raise spice.BenchError("isf: a kick of no charge or no period")
    return -2 * math.pi * np.asarray(delays, float) / period / charges


def one_cycle(t, cols, rises, first_kick, period, points):
    """Inner-node voltages at points equal phases of the last whole cycle before first_kick,
    phase 0 at a rising edge of the first ring node."""
    start = rises[rises < first_kick - period]
    if len(start) < 2:
        raise spice.BenchError("no whole unkicked cycle before the first kick")
    e0 = start[-1]
    phase = np.arange(points) / points
    at = e0 + phase * period
    return dict(phase=phase, nodes={n: np.interp(at, t, v) for n, v in cols.items()})


# ---------------------------------------------------------------- .noise at held bias points

def read_raw(path):
    """Plots of an ngspice ASCII raw file: a list of {name: array}."""
    plots = []
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        if not lines[i].startswith("Plotname:"):
            i += 1
            continue
        nvar = npts = None
        while not lines[i].startswith("Variables:"):
            if lines[i].startswith("No. Variables:"):
                nvar = int(lines[i].split(":")[1])
            elif lines[i].startswith("No. Points:"):
                npts = int(lines[i].split(":")[1])
            i += 1
        if not nvar or not npts:
            raise spice.BenchError(f"{path}: a plot without variables or points")
        names = [lines[i + 1 + v].split()[1] for v in range(nvar)]
        i += 1 + nvar
        if not lines[i].startswith("Values:"):
            raise spice.BenchError(f"{path}: no values after the variables")
        i += 1
        vals = []
        while len(vals) < nvar * npts:
            if i >= len(lines):
                raise spice.BenchError(f"{path}: values cut short")
            w = lines[i].split()
            i += 1
            if w:
                vals.append(float(w[-1]))
        a = np.array(vals).reshape(npts, nvar)
        plots.append({n: a[:, k] for k, n in enumerate(names)})
    return plots


def instance_of(vector):
    """Instance a noise vector belongs to: onoise.m.xvco.xps1.msky130_... gives xvco.xps1."""
    dev = re.sub(r"^onoise[._]", "", vector)
    dev = re.sub(r"[._]1overf$", "", dev)
    parts = dev.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else dev


def split_noise(plot):
    """White and flicker current noise (A^2/Hz) by instance from one noise plot, output through a
    1 Ohm sense (V^2/Hz reads as A^2/Hz). Returns (freq, {instance: (white, flicker)})."""
    freq = plot["frequency"]
    flicker = {v[:-len(".1overf")]: plot[v] ** 2 for v in plot if v.startswith("onoise") and
               v.endswith("1overf")}
    out = {}
    for dev, fl in flicker.items():
        if dev not in plot:
            raise spice.BenchError(f"noise: no total for {dev}")
        white = np.maximum(plot[dev] ** 2 - fl, 0.0)
        inst = instance_of(dev)
        w0, f0 = out.get(inst, (0.0, 0.0))
        out[inst] = (w0 + white, f0 + fl)
    total = plot["onoise_spectrum"] ** 2
    named = sum(w + f for w, f in out.values())
    rest = total - named
    if np.any(rest < -1e-3 * total):
        raise spice.BenchError("noise: instances add up to more than the total")
    out["other"] = (np.maximum(rest, 0.0), np.zeros_like(rest))
    return freq, out


def held_noise(text, vdd, band, vctrl, wave):
    """Noise current into each ring node and gate line at bias points held from the waveform.

    Every inner node of the vco is held at its voltage at each phase of wave: the ring nodes and
    gate lines by sources whose current is the .noise output (short circuit, through a 1 Ohm
    current-controlled source), every other inner node through a DC feed (FEED_HENRY) that is a
    short for the operating point and open in the noise sweep. One .noise per sensed node and
    bias point (NOISE_FSTART to NOISE_FSTOP, NOISE_PER_DECADE a decade), in one deck, on the
    default sparse solver. Returns (freq, {node: [per bias point {instance: (white, flicker)}]})
    in A^2/Hz."""
    sensed = RING_NODES + GATE_LINES

    # take the sensed nodes' own spelling: Magic's extraction writes pb and nb in lower case
    spelling = {n.lower(): n for n in sensed}
    nodes = {spelling.get(n.lower(), n): v for n, v in wave["nodes"].items()}
    src = ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    for n, v in nodes.items():
        if n in sensed:
            src += [f"Vh_{n} i_{n} 0 dc {v[0]:.6f}", f"Hs_{n} s_{n} 0 Vh_{n} 1"]
        else:
            src += [f"Vf_{n} f_{n} 0 dc {v[0]:.6f}", f"Lf_{n} f_{n} i_{n} {FEED_HENRY:g}"]
    missing = [n for n in sensed if n not in nodes]
    if missing:
        raise spice.BenchError(f"held noise: no waveform for {', '.join(missing)}")
    body, _ = ring_circuit(text, vdd, band, vctrl, "\n".join(src) + "\n")
    cmds = ["set filetype=ascii", "set appendwrite"]
    npts = len(wave["phase"])
    for j in range(npts):
        cmds += [f"alter {'Vh' if n in sensed else 'Vf'}_{n} dc={v[j]:.6f}" for n, v in nodes.items()]
        for n in sensed:
            cmds += [f"noise v(s_{n}) Vnin dec {NOISE_PER_DECADE} {NOISE_FSTART:g} {NOISE_FSTOP:g} 1",
                     "setplot noise1", "write held.raw", "destroy all"]
    path = os.path.join(spice.run_dir(), "held.raw")
    if os.path.exists(path):
        os.remove(path)
    deck = (spice.deck_head("noise: ring noise at held bias points") + body +
            ".control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n")
    print(f"noise: .noise at {npts} bias points, {len(sensed)} nodes each", flush=True)
    spice.run(deck, "held")
    plots = read_raw(path)
    os.remove(path)
    if len(plots) != npts * len(sensed):
        raise spice.BenchError(f"held noise: {len(plots)} noise plots, expected {npts * len(sensed)}")
    out = {n: [] for n in sensed}
    freq = None
    for j in range(npts):
        for k, n in enumerate(sensed):
            f, parts = split_noise(plots[j * len(sensed) + k])
            if freq is not None and not np.allclose(f, freq):
                raise spice.BenchError("held noise: the sweeps differ")
            freq = f
            out[n].append(parts)
    return freq, out


# ---------------------------------------------------------------- phase noise arithmetic

def periodic_interp(phase, values, grid):
    """Values of a periodic function (period 1) sampled at phase, at the grid phases."""
    phase = np.mod(np.asarray(phase, float), 1.0)
    values = np.asarray(values, float)
    if len(phase) < 3 or len(phase) != len(values) or not np.all(np.isfinite(values)):
        raise spice.BenchError("periodic interpolation: too few, unequal or non-finite samples")
    order = np.argsort(phase)
    p, v = phase[order], values[order]
    if np.any(np.diff(p) <= 0):
        raise spice.BenchError("periodic interpolation: two samples at the same phase")
    return np.interp(np.mod(grid, 1.0), p, v, period=1.0)


def isf_white(isf, white, freq):
    """L(f) (1/Hz, linear) of white sources through an impulse sensitivity function.

    isf (rad/C) and white (single-sided current noise, A^2/Hz) are arrays [node, point] on the
    same uniform phase grid of one cycle; a source is cyclostationary through its value at each
    point. After Hajimiri and Lee, L = sum over nodes of mean(isf^2 white) / (2 (2 pi f)^2),
    which for a stationary source is Gamma_rms^2 i^2 / (2 qmax^2 w^2) with isf = Gamma / qmax."""
    isf, white = np.atleast_2d(isf), np.atleast_2d(white)
    if isf.shape != white.shape:
        raise spice.BenchError("isf_white: sensitivity and noise grids differ")
    w = 2 * math.pi * np.asarray(freq, float)
    return np.sum(np.mean(isf ** 2 * white, axis=1)) / (2 * w ** 2)


def isf_flicker(isf, flicker, freq):
    """L(f) (1/Hz, linear) of one device's flicker noise through an impulse sensitivity function.

    flicker is [node, point, frequency] (A^2/Hz at each offset in freq). The slow noise is one
    process modulated over the cycle, so it converts through the dc of isf x sqrt(flicker):
    L = sum over nodes of mean(isf sqrt(flicker))^2 / (2 (2 pi f)^2), which for a stationary
    source is Gamma_dc^2 i^2(f) / (2 qmax^2 w^2) (c0 = 2 Gamma_dc in Hajimiri and Lee)."""
    isf = np.atleast_2d(isf)
    flicker = np.asarray(flicker, float)
    if flicker.ndim != 3 or flicker.shape[:2] != isf.shape or flicker.shape[2] != len(freq):
        raise spice.BenchError("isf_flicker: sensitivity, noise and frequency grids differ")
    if np.any(flicker < 0):
        raise spice.BenchError("isf_flicker: negative noise density")
    w = 2 * math.pi * np.asarray(freq, float)
    eff = np.mean(isf[:, :, None] * np.sqrt(flicker), axis=1)
    return np.sum(eff ** 2, axis=0) / (2 * w ** 2)


def fm_noise(sensitivity, current, freq):
    """L(f) (1/Hz, linear) of a slow current noise that moves the frequency.

    sensitivity in Hz/A, current the source's single-sided noise (A^2/Hz) at each offset in freq:
    the frequency noise sensitivity^2 current (Hz^2/Hz) is a phase noise of that over f^2, and
    L is half the phase noise."""
    return sensitivity ** 2 * np.asarray(current, float) / (2 * np.asarray(freq, float) ** 2)


def fit_slopes(freq, white_l, flicker_l, band=(1e4, 5e7)):
    """Coefficients of L(f) = a2 / f^2 + a3 / f^3 (linear) over the band, and the flicker corner.

    a2 is the mean of white_l f^2 and a3 the geometric mean of flicker_l f^3 over the offsets in
    band; corner_hz = a3 / a2. slope is the fitted log-log slope of flicker_l (about -3), and
    fit_error_db the largest difference between the fit and white_l + flicker_l over the band."""
    freq = np.asarray(freq, float)
    sel = (freq >= band[0]) & (freq <= band[1])
    if np.sum(sel) < 3:
        raise spice.BenchError("fit: fewer than 3 offsets in the band")
    a2 = float(np.mean(np.asarray(white_l)[sel] * freq[sel] ** 2))
    fl = np.asarray(flicker_l)[sel]
    if a2 <= 0 or np.any(fl <= 0):
        raise spice.BenchError("fit: no white or no flicker noise")
    a3 = float(np.exp(np.mean(np.log(fl * freq[sel] ** 3))))
    slope = float(np.polyfit(np.log(freq[sel]), np.log(fl), 1)[0])
    model = a2 / freq[sel] ** 2 + a3 / freq[sel] ** 3
    error = float(np.max(np.abs(10 * np.log10(model / (np.asarray(white_l)[sel] + fl)))))
    return dict(a2=a2, a3=a3, corner_hz=a3 / a2, slope=slope, fit_error_db=error)


def l_dbc(a2, a3):
    """L(f) in dBc/Hz as a function of offset f (Hz) from the coefficients of fit_slopes."""
    return lambda f: 10 * np.log10(a2 / np.asarray(f, float) ** 2 + a3 / np.asarray(f, float) ** 3)


def l_function(freq, lin, a2, a3):
    """L(f) in dBc/Hz: log-log interpolation of the computed lin (1/Hz) on freq inside the sweep,
    the coefficients a2 and a3 outside it."""
    lf, ll, fit = np.log10(freq), 10 * np.log10(lin), l_dbc(a2, a3)

    def level(f):
        f = np.asarray(f, float)
        inside = (f >= freq[0]) & (f <= freq[-1])
        return np.where(inside, np.interp(np.log10(f), lf, ll), fit(f))
    return level


# ---------------------------------------------------------------- ring

def ring_contributions(freq, isf, held, sensitivity):
    """L(f) (1/Hz, linear) of each noisy instance of the ring run: {instance: (white, flicker)}.

    isf [node, point] (rad/C) for the ring nodes on the bias-point grid; held from held_noise;
    sensitivity {gate line: Hz/A} from ring_sensitivities. Ring nodes go through the impulse
    sensitivity (isf_white at each offset, isf_flicker); gate lines move the frequency
    (fm_noise, white averaged over the cycle and flicker as the square of the mean root)."""
    freq = np.asarray(freq, float)
    npts = isf.shape[1]
    names = sorted({i for n in held for p in held[n] for i in p})
    out = {}
    for inst in names:
        w = np.zeros((len(RING_NODES), npts, len(freq)))
        fl = np.zeros_like(w)
        for k, node in enumerate(RING_NODES):
            for j, parts in enumerate(held[node]):
                if inst in parts:
                    w[k, j], fl[k, j] = parts[inst]
        white = np.array([isf_white(isf, w[:, :, i], f) for i, f in enumerate(freq)])
        flick = isf_flicker(isf, fl, freq)
        for line in GATE_LINES:
            lw = np.array([p[inst][0] if inst in p else np.zeros(len(freq)) for p in held[line]])
            lf = np.array([p[inst][1] if inst in p else np.zeros(len(freq)) for p in held[line]])
            white = white + fm_noise(sensitivity[line], lw.mean(axis=0), freq)
            flick = flick + fm_noise(sensitivity[line], np.mean(np.sqrt(lf), axis=0) ** 2, freq)
        out[inst] = (white, flick)
    return out


def group_of(inst):
    """Contribution group of an instance: the ring's own devices, the bias block, or the rest
    (the bench's band drivers and unnamed sources)."""
    if inst.lower().startswith("xvco."):
        return "own"
    if inst.lower().startswith("xbias."):
        return "bias_line"
    return "other"


def ring_noise(corner=None, target=F_TARGET, start=None):
    """Phase noise of the ring at the frequency of the jitter row, from its schematic, after "A
    General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State
    Circuits, 1998).

    Input: the corner (spice.corner(), default from signoff's environment; the decks include the
    run's header and netlist) and the target frequency (Hz, default 999 MHz). Method: band and
    VCTRL for the target (ring_operating_point), Kvco and the gate lines' frequency sensitivity
    (ring_sensitivities), the impulse sensitivity of each ring node from charge kicks (ring_isf),
    the device noise at bias points held from the waveform (held_noise), then L(f)
    (ring_contributions); start (band, VCTRL) skips the band search (ring_operating_point).
    ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
    estimate from simulated sensitivities and device noise.
    Returns a dict:
      f_hz, band, vctrl_v, kvco_hz_v, gate_hz_a {PB, NB}   operating point and sensitivities
      freq_hz; own, bias_line, other, total: {white_l, flicker_l (1/Hz, linear, on freq_hz),
        a2, a3 (L = a2/f^2 + a3/f^3, linear), corner_hz, slope}   own is the vco's devices,
        bias_line the bias block's line to the ring, other the bench's band drivers
      L: function of offset (Hz) giving the total in dBc/Hz (the computed values inside the
        .noise sweep, 1 kHz to 100 MHz, a2 and a3 outside; fit_error_db says how well they fit)
      bias_line_ratio: bias line over own at 1 MHz; bias_line_significant: ratio above 0.1
      isf {node: phase, isf (rad/C), rms, dc}; devices {instance: L at 1 MHz}; cpu_s."""
    c = corner or spice.corner()
    vdd = c["vdd"]
    text = netlist_text()
    cpu0 = cpu_seconds()
    op = ring_operating_point(text, vdd, target, start)
    print(f"noise: ring at band {op['band']}, VCTRL {op['vctrl_v']:.4f} V, "
          f"{op['f_hz'] / 1e6:.2f} MHz", flush=True)
    kvco, gate = ring_sensitivities(text, vdd, op["band"], op["vctrl_v"], op["f_hz"])
    kicks = ring_isf(text, vdd, op["band"], op["vctrl_v"], 1.0 / op["f_hz"])
    wave = kicks["wave"]
    isf = np.array([periodic_interp(kicks[n]["phase"], kicks[n]["isf"], wave["phase"])
                    for n in RING_NODES])
    freq, held = held_noise(text, vdd, op["band"], op["vctrl_v"], wave)
    parts = ring_contributions(freq, isf, held, gate)

    out = dict(f_hz=op["f_hz"], band=op["band"], vctrl_v=op["vctrl_v"], kvco_hz_v=kvco,
               gate_hz_a=gate, freq_hz=freq)
    groups = {"own": [], "bias_line": [], "other": []}
    for inst, wf in parts.items():
        groups[group_of(inst)].append(wf)
    for g, items in list(groups.items()) + [("total", list(parts.values()))]:
        white = sum(w for w, _ in items) if items else np.zeros(len(freq))
        flick = sum(f for _, f in items) if items else np.zeros(len(freq))
        entry = dict(white_l=white, flicker_l=flick)
        if g in ("own", "total"):
            entry.update(fit_slopes(freq, white, flick))
        out[g] = entry
    total = out["total"]
    out["L"] = l_function(freq, total["white_l"] + total["flicker_l"], total["a2"], total["a3"])

    def at_1m(entry):
        return float(np.interp(6.0, np.log10(freq), entry["white_l"] + entry["flicker_l"]))

    out["bias_line_ratio"] = at_1m(out["bias_line"]) / at_1m(out["own"])
    out["bias_line_significant"] = out["bias_line_ratio"] > 0.1
    out["isf"] = {n: dict(phase=kicks[n]["phase"], isf=kicks[n]["isf"],
                          rms=float(np.sqrt(np.mean(isf[k] ** 2))), dc=float(np.mean(isf[k])))
                  for k, n in enumerate(RING_NODES)}
    out["devices"] = {i: float(np.interp(6.0, np.log10(freq), w + f)) for i, (w, f) in parts.items()}
    out["cpu_s"] = cpu_seconds() - cpu0
    return out


# ---------------------------------------------------------------- pump and filter resistor

def psd_fit(freq, white, flicker, band=(1e4, 5e7)):
    """A current or voltage noise density as white + k / f over the band: white is the mean of the
    white part, k the geometric mean of flicker x f; slope is the flicker's log-log slope."""
    freq = np.asarray(freq, float)
    sel = (freq >= band[0]) & (freq <= band[1])
    if np.sum(sel) < 3:
        raise spice.BenchError("psd fit: fewer than 3 offsets in the band")
    fl = np.asarray(flicker, float)[sel]
    out = dict(white=float(np.mean(np.asarray(white, float)[sel])), k=0.0, slope=float("nan"))
    if np.all(fl > 0):
        out["k"] = float(np.exp(np.mean(np.log(fl * freq[sel]))))
        out["slope"] = float(np.polyfit(np.log(freq[sel]), np.log(fl), 1)[0])
    return out


def logic_drivers(levels, vdd):
    """Logic lines driven through the bench's drivers: {net: 0 or 1} to deck lines."""
    lines = []
    for net, level in levels.items():
        lines += [f"Vl_{net} l_{net} 0 {vdd * level}", f"Xl_{net} l_{net} {net} vdd 0 ctl_drv"]
    return "\n".join(lines) + "\n"


def pump_states(code):
    """Logic levels of the pump for each noise state: both currents on, UP alone, DN alone."""
    bits = {f"icp{i}": (code >> i) & 1 for i in range(4)}
    rest = dict(frz=0, pre1=0, pre0=0, **bits)
    return {"both_on": dict(up=1, upb=0, dn=1, dnb=0, **rest),
            "up_only": dict(up=1, upb=0, dn=0, dnb=1, **rest),
            "dn_only": dict(up=0, upb=1, dn=1, dnb=0, **rest)}


def reset_pulse(text, vdd, code):
    """Time (s) UP and DN are both high when REF and FB rise together at 100 MHz.

    pfd into cp (code) into lf, REF and FB through the bench's reference drivers, one cycle to
    settle and one measured (a third agreed within 0.2 ps)."""
    t0, cycles = 2e-9, 2
    edge = (f"pulse(0 {vdd} {t0:g} {REF_EDGE:g} {REF_EDGE:g} {REF_PERIOD / 2 - REF_EDGE:g} "
            f"{REF_PERIOD:g})")
    states = pump_states(code)["both_on"]
    deck = (spice.deck_head("noise: detector reset pulse") + spice.drivers() +
            f"Vdd vdd 0 {vdd}\n" + instance(text, "Xbias", "bias") + "\n" +
            f"Vref refs 0 {edge}\nXrefd refs ref vdd 0 ref_drv\n"
            f"Vfb fbs 0 {edge}\nXfbd fbs fb vdd 0 ref_drv\n" +
            logic_drivers({k: v for k, v in states.items() if k.startswith(("icp", "frz", "pre"))}, vdd) +
            instance(text, "Xpfd", "pfd") + "\n" + instance(text, "Xcp", "cp") + "\n" +
            instance(text, "Xlf", "lf") + "\n" +
            f".ic v(vctrl)={vdd / 2}\n.control\nset num_threads=1\n"
            f"tran {RESET_STEP:g} {t0 + cycles * REF_PERIOD:g}\nwrdata reset.dat v(up) v(dn)\nquit\n.endc\n.end\n")
    print("noise: detector reset pulse (one transient)", flush=True)
    spice.run(deck, "reset")
    path = os.path.join(spice.run_dir(), "reset.dat")
    t, (up, dn) = spice.wrdata(path)
    os.remove(path)
    h = vdd / 2
    widths = []
    for k in range(1, cycles):
        a, b = t0 + k * REF_PERIOD - 1e-9, t0 + k * REF_PERIOD + 5e-9
        sel = (t > a) & (t < b)
        ur, uf = spice.crossings(t[sel], up[sel], h, True), spice.crossings(t[sel], up[sel], h, False)
        dr, df = spice.crossings(t[sel], dn[sel], h, True), spice.crossings(t[sel], dn[sel], h, False)
        if not (len(ur) == len(uf) == len(dr) == len(df) == 1):
            raise spice.BenchError(f"reset pulse: cycle {k} has no single UP and DN pulse")
        widths.append(min(uf[0], df[0]) - max(ur[0], dr[0]))
    if min(widths) <= 0:
        raise spice.BenchError("reset pulse: UP and DN do not overlap")
    return float(np.mean(widths))


def pump_noise(corner=None, code=PUMP_CODE):
    """Output current noise of the charge pump into VCTRL at lock, from its schematic.

    Input: the corner (default from signoff's environment) and the pump code (default 9, 100 uA).
    Method: the cp with the bias block, its switches held by the bench's logic drivers, VCTRL held
    at mid-supply by a source whose current is the .noise output (short circuit); one .noise with
    both currents on, one with UP alone and one with DN alone. At lock both are on for the
    detector's reset pulse (reset_pulse) each reference period, so the average density is the
    on-state white part times duty = reset / period, and its flicker part times duty^2 (a slow
    source gated by a periodic window keeps duty x its value below the reference rate).
    Returns a dict: code, icp_a (UP alone, A), reset_s, duty, freq_hz; both_on, up_only,
    dn_only: {white_a2hz, flicker_a2hz (arrays), white (A^2/Hz), k (A^2, flicker = k/f),
    slope}; average: {white (A^2/Hz), k (A^2)}; devices {instance: A^2/Hz at 1 MHz, both on};
    cpu_s. An estimate from device noise; the MASH's extra on-time is the model's to add."""
    c = corner or spice.corner()
    vdd = c["vdd"]
    text = netlist_text()
    cpu0 = cpu_seconds()
    reset = reset_pulse(text, vdd, code)
    states = pump_states(code)
    head = (spice.drivers() + f"Vdd vdd 0 {vdd}\n" + instance(text, "Xbias", "bias") + "\n" +
            instance(text, "Xcp", "cp") + "\n" +
            f"Vh_vctrl vctrl 0 dc {vdd / 2}\nHs_vctrl s_vctrl 0 Vh_vctrl 1\n"
            f"Vz vz 0 dc {vdd / 2}\nVnin nin 0 dc 0 ac 1\nRnin nin 0 1k\n")
    out = dict(code=code, reset_s=reset, duty=reset / REF_PERIOD)
    path = os.path.join(spice.run_dir(), "pump.raw")
    if os.path.exists(path):
        os.remove(path)
    first = states["both_on"]
    cmds = ["set filetype=ascii", "set appendwrite"]
    for name, levels in states.items():
        cmds += [f"alter Vl_{n} dc={vdd * v}" for n, v in levels.items()]
        if name == "up_only":
            cmds += ["op", 'echo "icp_up $&i(vh_vctrl)"', "destroy all"]
        cmds += [f"noise v(s_vctrl) Vnin dec {NOISE_PER_DECADE} {NOISE_FSTART:g} {NOISE_FSTOP:g} 1",
                 "setplot noise1", "write pump.raw", "destroy all"]
    deck = (spice.deck_head("noise: pump output current noise") + head + logic_drivers(first, vdd) +
            ".control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n")
    print(f"noise: pump code {code}, .noise in {len(states)} states", flush=True)
    log = spice.run(deck, "pump")
    m = re.search(r"^icp_up\s+(\S+)", log, re.M)
    if not m:
        raise spice.BenchError("pump: no UP current in the log")
    out["icp_a"] = float(m.group(1))
    if not out["icp_a"] > 0:
        raise spice.BenchError(f"pump: UP alone gives {out['icp_a']:.3g} A into VCTRL (wrong sign or off)")
    plots = read_raw(path)
    os.remove(path)
    if len(plots) != len(states):
        raise spice.BenchError(f"pump: {len(plots)} noise plots, expected {len(states)}")
    for (name, _), plot in zip(states.items(), plots):
        freq, parts = split_noise(plot)
        white = sum(w for w, _ in parts.values())
        flick = sum(f for _, f in parts.values())
        out[name] = dict(white_a2hz=white, flicker_a2hz=flick, **psd_fit(freq, white, flick))
        if name == "both_on":
            out["devices"] = {i: float(np.interp(6.0, np.log10(freq), w + f))
                              for i, (w, f) in parts.items()}
    out["freq_hz"] = freq
    d = out["duty"]
    out["average"] = dict(white=out["both_on"]["white"] * d, k=out["both_on"]["k"] * d ** 2)
    out["cpu_s"] = cpu_seconds() - cpu0
    return out


def resistor_noise(corner=None):
    """Voltage noise of the loop filter's resistor(s), from the kit's res_high_po in .noise.

    Input: the corner (default from signoff's environment). Method: every res_high_po instance of
    the lf subcircuit is copied with its own size between two held nodes at mid-supply (the
    filter carries no DC current at lock); the short-circuit current noise from .noise times R^2
    (R from a 10 mV operating point) is its voltage noise, so excess noise shows if the kit's
    model has any. Returns a dict: freq_hz; resistors {instance: r_ohm, white_v2hz, k_v2 (flicker
    = k/f), thermal_v2hz (4kTR at the corner's temperature)}; total: the sums (V^2/Hz, for the
    resistors in series, as the filter uses them); cpu_s."""
    c = corner or spice.corner()
    vdd = c["vdd"]
    text = netlist_text()
    cpu0 = cpu_seconds()
    ports, body = spice.subckt(text, "lf")
    lines = [l for l in body if "res_high_po" in l.lower()]
    if not lines:
        raise spice.BenchError("lf: no res_high_po in the filter")
    out = dict(resistors={})
    for k, line in enumerate(lines):
        words = line.split()
        nodes = element_nodes(line)
        nets = ["ra", "rb"]
        for n in nodes[2:]:
            if n not in ports:
                raise spice.BenchError(f"lf: {words[0]} has an inner node {n} beyond its two ends")
            nets.append(NETS["lf"][n])
        copy = " ".join([words[0]] + nets + words[1 + len(nodes):])
        mid = vdd / 2
        deck = (spice.deck_head(f"noise: filter resistor {words[0]}") + copy + "\n" +
                f"Vh_ra ra 0 dc {mid}\nHs_ra s_ra 0 Vh_ra 1\nVb rb 0 dc {mid}\n"
                "Vnin nin 0 dc 0 ac 1\nRnin nin 0 1k\n.control\nset num_threads=1\n"
                "set filetype=ascii\n"
                f"alter Vb dc={mid - 0.01}\nop\n"
                'echo "rcur $&i(vh_ra)"\ndestroy all\n'
                f"alter Vb dc={mid}\n"
                f"noise v(s_ra) Vnin dec {NOISE_PER_DECADE} {NOISE_FSTART:g} {NOISE_FSTOP:g} 1\n"
                f"setplot noise1\nwrite res{k}.raw\nquit\n.endc\n.end\n")
        print(f"noise: filter resistor {words[0]} ({k + 1} of {len(lines)})", flush=True)
        log = spice.run(deck, f"res{k}")
        m = re.search(r"^rcur\s+(\S+)", log, re.M)
        if not m or float(m.group(1)) == 0:
            raise spice.BenchError(f"lf: no current through {words[0]}")
        r = abs(0.01 / float(m.group(1)))
        path = os.path.join(spice.run_dir(), f"res{k}.raw")
        plots = read_raw(path)
        os.remove(path)
        if len(plots) != 1:
            raise spice.BenchError(f"lf: {len(plots)} noise plots for {words[0]}")
        freq, parts = split_noise(plots[0])
        white = sum(w for w, _ in parts.values()) * r ** 2
        flick = sum(f for _, f in parts.values()) * r ** 2
        fit = psd_fit(freq, white, flick)
        out["resistors"][words[0]] = dict(r_ohm=r, white_v2hz=fit["white"], k_v2=fit["k"],
                                         thermal_v2hz=4 * K_BOLTZMANN * (c["temp"] + 273.15) * r)
        out["freq_hz"] = freq
    res = out["resistors"].values()
    out["total"] = dict(r_ohm=sum(x["r_ohm"] for x in res), white_v2hz=sum(x["white_v2hz"] for x in res),
                        k_v2=sum(x["k_v2"] for x in res), thermal_v2hz=sum(x["thermal_v2hz"] for x in res))
    out["cpu_s"] = cpu_seconds() - cpu0
    return out


# ---------------------------------------------------------------- bench

def main():
    c = spice.corner()
    name = c["name"]
    spice.note(f"corner {name}: vdd {c['vdd']} V, {c['temp']} C")
    spice.note(f"every figure below is from {spice.netlists()}: an estimate from simulated sensitivities "
               "(charge kicks) and device noise (.noise at held bias points), not a noise simulation")

    ring = ring_noise(c)
    for f in (1e5, 1e6, 1e7):
        spice.figure(f"ring_l_{int(f / 1e3)}k_dbc_hz", float(ring["L"](f)))
    own = ring["own"]
    own_l = l_function(ring["freq_hz"], own["white_l"] + own["flicker_l"], own["a2"], own["a3"])
    for f in (1e5, 1e6, 1e7):
        spice.figure(f"ring_own_l_{int(f / 1e3)}k_dbc_hz", float(own_l(f)))
    spice.figure("ring_fit_error_db", ring["total"]["fit_error_db"])
    spice.figure("ring_own_fit_error_db", own["fit_error_db"])
    spice.figure("ring_corner_mhz", ring["total"]["corner_hz"] / 1e6)
    spice.figure("ring_own_corner_mhz", ring["own"]["corner_hz"] / 1e6)
    spice.figure("ring_bias_line_ratio", ring["bias_line_ratio"])
    spice.figure("ring_f_mhz", ring["f_hz"] / 1e6)
    spice.figure("ring_kvco_mhz_v", ring["kvco_hz_v"] / 1e6)
    for n, v in ring["isf"].items():
        spice.figure(f"isf_rms_{n}_rad_fc", v["rms"] * 1e-15)
        spice.figure(f"isf_dc_{n}_rad_fc", v["dc"] * 1e-15)
    top = sorted(ring["devices"].items(), key=lambda kv: -kv[1])[:8]
    spice.note("largest at 1 MHz (dBc/Hz): " + ", ".join(f"{i} {10 * np.log10(v):.1f}" for i, v in top))
    spice.figure("ring_cpu_s", ring["cpu_s"])

    pump = pump_noise(c)
    spice.figure("pump_reset_ps", pump["reset_s"] * 1e12)
    spice.figure("pump_icp_ua", pump["icp_a"] * 1e6)
    for s in ("both_on", "up_only", "dn_only"):
        spice.figure(f"pump_{s}_white_pa_rthz", math.sqrt(pump[s]["white"]) * 1e12)
        spice.figure(f"pump_{s}_1m_pa_rthz",
                     math.sqrt(float(np.interp(6.0, np.log10(pump["freq_hz"]),
                                               pump[s]["white_a2hz"] + pump[s]["flicker_a2hz"]))) * 1e12)
    spice.figure("pump_avg_white_pa_rthz", math.sqrt(pump["average"]["white"]) * 1e12)
    top = sorted(pump["devices"].items(), key=lambda kv: -kv[1])[:5]
    spice.note("pump, both on, at 1 MHz (pA/rtHz): " +
               ", ".join(f"{i} {math.sqrt(v) * 1e12:.2f}" for i, v in top))
    spice.figure("pump_cpu_s", pump["cpu_s"])

    res = resistor_noise(c)
    spice.figure("lf_r_kohm", res["total"]["r_ohm"] / 1e3)
    spice.figure("lf_r_nv_rthz", math.sqrt(res["total"]["white_v2hz"]) * 1e9)
    spice.figure("lf_r_excess_ratio", res["total"]["white_v2hz"] / res["total"]["thermal_v2hz"])
    if res["total"]["k_v2"] == 0:
        spice.note("the kit's res_high_po model has no flicker term: thermal noise only")
    else:
        spice.figure("lf_r_flicker_nv_rthz_1m", math.sqrt(res["total"]["k_v2"] / 1e6) * 1e9)
    spice.figure("lf_cpu_s", res["cpu_s"])


if __name__ == "__main__":
    spice.main(main)
