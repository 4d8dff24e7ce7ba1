# plumsa model bench

import math
import os
import re
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import spice  # noqa: E402
import noise  # noqa: E402
import pll_model as model  # noqa: E402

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

CKV_LOAD = "20f"        # divider and mux clock inputs with their wires, as in the osc bench
RING_FROM, RING_TO = 2, 6       # rising edges measured
RING_SPAN = 7.5         # a ring point: this many estimated periods
RING_STEPS = 72         # steps an estimated period
CALIBRATE_SPAN = 24     # the first guess's run: this many guessed periods, for a slow band 0
OUTPUT = (0.6e9, 1.0e9)
N_JITTER = (9, 0xFD71)  # N = 9.99
F_JITTER = 999.0e6
RATIOS_DR6 = 4001       # N = 6.000 to 10.000 by 0.001
RATIOS_LOCK = 81        # N = 6.00 to 10.00 by 0.05 for the cold start


def progress(text):
    print(f"model {os.environ.get('SIGNOFF_CORNER', '?')}: {text}", flush=True)


def cpu_seconds():
    own, child = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime


# ---------------------------------------------------------------- netlist

def netlist_text():
    path = spice.env("NETLIST")
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise spice.BenchError(f"netlist {path} can't be read") from e


def ports(text, name):
    """Ports of subcircuit name, from its .subckt line (with continuations)."""
    m = re.search(rf"^\s*\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.I | re.M)
    if not m:
        raise spice.BenchError(f"netlist: no subcircuit {name}")
    words = m.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def instance(text, inst, name):
    """Instance line of a block with its ports wired by name from NETS."""
    table = NETS[name]
    have = ports(text, name)
    missing = [p for p in have if p.upper() not in table]
    if missing:
        raise spice.BenchError(f"{name}: port(s) {', '.join(missing)} have no net in this bench")
    return f"{inst} {' '.join(table[p.upper()] for p in have)} {name}"


def has_port(text, name, port):
    return port in [p.upper() for p in ports(text, name)]


def driven(vdd, nets, levels):
    """Static control lines through the bench's logic drivers: a source and a ctl_drv each."""
    lines = []
    for net, level in zip(nets, levels):
        lines += [f"V{net}_s {net}_s 0 {vdd * level}", f"X{net}_d {net}_s {net} vdd 0 ctl_drv"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- ring: f(band, VCTRL)

def ring_points(text, vdd, points, estimates, name, calibrate=None):
    """CKV frequency at each (band, vctrl) in one deck.

    estimates[k] is point k's period before it runs, an ngspice expression that may use the
    periods already measured in this deck ($p0, $p1, ...) and, with calibrate (a first guess),
    $tp from a short run before the first point. A point lasts RING_SPAN estimated periods at
    RING_STEPS steps each, so one up to 1.2 times slower than its estimate still shows edge RING_TO
    and one up to 1.44 times faster still has 50 steps a period; a faster one is run again in a
    second deck from its measured period."""
    freq, used = _ring_deck(text, vdd, points, estimates, name, calibrate)
    fast = too_fast(freq, used)
    if fast:
        progress(f"{name}: {len(fast)} points faster than their estimate, run again")
        again, _ = _ring_deck(text, vdd, [points[k] for k in fast], [f"{1 / freq[k]:.6e}" for k in fast],
                              name + "_again")
        for j, k in enumerate(fast):
            freq[k] = again[j]
    return {point: freq[k] for k, point in enumerate(points)}


def too_fast(freq, used, least=50):
    """Points that ran with fewer than least steps a period: frequencies (Hz) against the
    estimated periods (s) their runs were sized from."""
    freq, used = np.asarray(freq, float), np.asarray(used, float)
    if freq.shape != used.shape or not (np.all(freq > 0) and np.all(used > 0)):
        raise spice.BenchError("ring points: frequencies and estimates differ in number or are not positive")
    return [int(k) for k in np.nonzero(RING_STEPS / (used * freq) < least)[0]]


def _ring_deck(text, vdd, points, estimates, name, calibrate=None):
    """One deck of ring points: frequencies and the estimated periods used, each a list."""
    body = [spice.drivers(), f"Vdd vdd 0 {vdd}", instance(text, "Xbias", "bias"),
            f"Vct vctrl 0 {vdd / 2}", driven(vdd, [f"band{b}" for b in range(5)], [0] * 5),
            instance(text, "Xvco", "vco"), f"Cl ckv 0 {CKV_LOAD}",
            f".ic v(xvco.n1)=0 v(xvco.n2)={vdd}"]
    half = vdd / 2
    cmds = []
    if calibrate:
        band, vctrl = points[0]
        cmds += [f"alter Vband{b}_s dc={vdd if band >> b & 1 else 0}" for b in range(5)]
        cmds += [f"alter Vct dc={vctrl:.4f}", f"tran {calibrate / 20:.4e} {calibrate * CALIBRATE_SPAN:.4e}",
                 f"meas tran first trig v(ckv) val={half} rise=3 targ v(ckv) val={half} rise=5",
                 "let tpx = first/2", 'set tp = "$&tpx"', "destroy all"]
    for k, (band, vctrl) in enumerate(points):
        cmds += [f"alter Vband{b}_s dc={vdd if band >> b & 1 else 0}" for b in range(5)]
        cmds += [f"alter Vct dc={vctrl:.4f}", f"let tpe = {estimates[k]}", f'echo "used{k} = $&tpe"',
                 f"let ts = tpe/{RING_STEPS}", f"let tstop = tpe*{RING_SPAN}", "tran $&ts $&tstop",
                 f"meas tran span{k} trig v(ckv) val={half} rise={RING_FROM} "
                 f"targ v(ckv) val={half} rise={RING_TO}",
                 f"let tpx = span{k}/{RING_TO - RING_FROM}", f'set p{k} = "$&tpx"', "destroy all"]
    deck = spice.deck_head(f"model: ring frequency ({name})") + "\n".join(body) + \
        "\n.control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n"
    log = spice.run(deck, name)
    m = spice.measures(log, [f"span{k}" for k in range(len(points))] + [f"used{k}" for k in range(len(points))])
    freq, used = [], []
    for k, point in enumerate(points):
        if not (m[f"span{k}"] > 0 and m[f"used{k}"] > 0):
            raise spice.BenchError(f"{name}: point {point} has no valid period")
        freq.append((RING_TO - RING_FROM) / m[f"span{k}"])
        used.append(m[f"used{k}"])
    return freq, used


def ratio_estimates(reference, first, offset=0):
    """Period estimates that carry the ratio to a reference period from one point to the next:
    point k is expected at reference[k] times the measured over reference period of the point
    before it, the first at first. offset is the deck's index of the first point."""
    out = [first]
    for k in range(1, len(reference)):
        out.append(f"{reference[k]:.6e}*$p{offset + k - 1}/{reference[k - 1]:.6e}")
    return out


def ring_map(text, vdd):
    """Each band's curve in VCTRL: every band at 0.4 V and mid; the bands that can serve 0.6 to
    1.0 GHz, and their neighbours, also half-way to mid, at mid + 0.4 V and at VDD - 0.4 V.

    Each point's run is sized from an estimate of its period: at mid from the two bands below it
    (the bands rise evenly), elsewhere from the band's period at mid and the ratio that the band
    below showed at the same VCTRL."""
    low, mid, high = 0.4, round(vdd / 2, 4), round(vdd - 0.4, 4)
    progress("ring map: 32 bands at mid")
    guess = ["$tp", "$p0/1.2"] + [f"$p{k - 1}*$p{k - 1}/$p{k - 2}" for k in range(2, 32)]
    f = ring_points(text, vdd, [(b, mid) for b in range(32)], guess, "model_ring_mid", calibrate=3e-9)
    progress("ring map: 32 bands at 0.4 V")
    f.update(ring_points(text, vdd, [(b, low) for b in range(32)],
                         ratio_estimates([1 / f[(b, mid)] for b in range(32)], "$tp"), "model_ring_low",
                         calibrate=1.5 / f[(0, mid)]))
    serve = [b for b in range(32) if f[(b, low)] <= OUTPUT[1] and 2 * f[(b, mid)] - f[(b, low)] >= OUTPUT[0]]
    if not serve:
        raise spice.BenchError("no band reaches 0.6 to 1.0 GHz")
    fine = sorted(set(b + d for b in serve for d in (-1, 0, 1) if 0 <= b + d <= 31))
    extra = [round((low + mid) / 2, 4), round(vdd / 2 + 0.4, 4), high]

    # one VCTRL at a time across the bands; each level's first point from the line through the
    # band's two known points, corrected by what the level before it showed
    points, guess, start = [], [], None
    for v in extra:
        line = f[(fine[0], mid)] + (f[(fine[0], mid)] - f[(fine[0], low)]) * (v - mid) / (mid - low)
        carry = f"{1 / line:.6e}" if start is None else f"{1 / line:.6e}*$p{start[0]}/{start[1]:.6e}"
        start = (len(points), 1 / line)
        points += [(b, v) for b in fine]
        guess += ratio_estimates([1 / f[(b, mid)] for b in fine], carry, offset=len(points) - len(fine))
    progress(f"ring map: bands {fine[0]} to {fine[-1]} at {len(extra)} more points")
    f.update(ring_points(text, vdd, points, guess, "model_ring_fine"))
    curves = []
    for b in range(32):
        volts = sorted(v for (band, v) in f if band == b)
        freqs = [f[(b, v)] for v in volts]
        if np.any(np.diff(freqs) <= 0):
            raise spice.BenchError(f"band {b}: frequency does not rise with VCTRL")
        curves.append(np.polyfit(volts, freqs, min(3, len(volts) - 1)))
    width = max(len(c) for c in curves)
    curves = np.array([np.r_[np.zeros(width - len(c)), c] for c in curves])
    return curves, (low, high), f


# ---------------------------------------------------------------- pump, preset, detector, filter

def pump_deck(text, vdd, title, control, ports_forced):
    """The pump alone, IREF from the bias block, VCTRL (and VZ) forced by sources."""
    body = [spice.drivers(), f"Vdd vdd 0 {vdd}", instance(text, "Xbias", "bias"),
            driven(vdd, ["up", "upb", "dn", "dnb", "icp3", "icp2", "icp1", "icp0", "frz", "pre1", "pre0"],
                   [0, 1, 0, 1, 0, 0, 0, 0, 1, 0, 0]),
            instance(text, "Xcp", "cp")]
    body += [f"V{p} {p} 0 {vdd / 2}" for p in ports_forced]

    # Most of these operating points fail plain Newton (the off pump half leaves its mirror diode in
    # subthreshold) and fall back to gmin stepping, so they go there at once: the same solutions
    # in about three quarters of the time.
    body += [".option noopiter"]
    return spice.deck_head(f"model: {title}") + "\n".join(body) + \
        "\n.control\nset num_threads=1\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"


def pump_currents(text, vdd, codes=range(16)):
    """Up and down current of each code at VCTRL = VDD/2, the pump's switches held."""
    codes = list(codes)
    forced = ["vctrl"] + (["vz"] if has_port(text, "cp", "VZ") else [])
    cmds = []
    for code in codes:
        cmds += [f"alter Vicp{i}_s dc={vdd if code >> i & 1 else 0}" for i in range(4)]
        cmds += ["alter Vfrz_s dc=0", f"alter Vup_s dc={vdd}", "alter Vupb_s dc=0",
                 "alter Vdn_s dc=0", f"alter Vdnb_s dc={vdd}", "op", f"let up{code} = i(vvctrl)",
                 f'echo "up{code} = $&up{code}"',
                 "alter Vup_s dc=0", f"alter Vupb_s dc={vdd}", f"alter Vdn_s dc={vdd}", "alter Vdnb_s dc=0",
                 "op", f"let dn{code} = -i(vvctrl)", f'echo "dn{code} = $&dn{code}"']
    log = spice.run(pump_deck(text, vdd, "pump currents", cmds, forced), "model_icp")
    m = spice.measures(log, [f"up{c}" for c in codes] + [f"dn{c}" for c in codes])
    up = np.array([m[f"up{c}"] for c in codes])
    dn = np.array([m[f"dn{c}"] for c in codes])
    if np.any(up <= 0) or np.any(dn <= 0) or np.any(np.diff(up) <= 0) or np.any(np.diff(dn) <= 0):
        raise spice.BenchError("pump currents are not positive and rising with the code")
    return up, dn


def preset_network(text, vdd):
    """The preset (PRE 01 and 11, FRZ on) at the filter's nodes, linear about 0.9 and 1.3 V:
    currents into (VZ, VCTRL) = offset + slope @ v, from the node currents at three points."""
    vz = has_port(text, "cp", "VZ")
    forced = ["vctrl"] + (["vz"] if vz else [])
    delta = 0.02
    out = {}
    cmds = []
    for key, pre1, level in (("mid", 0, vdd / 2), ("high", 1, vdd / 2 + 0.4)):
        cmds += [f"alter Vpre0_s dc={vdd}", f"alter Vpre1_s dc={vdd * pre1}"]
        for tag, dz, dc in (("a", 0, 0), ("b", delta, 0), ("c", 0, delta)):
            cmds += [f"alter Vvctrl dc={level + dc:.4f}"]
            if vz:
                cmds += [f"alter Vvz dc={level + dz:.4f}"]
            cmds += ["op", f"let {key}{tag}c = i(vvctrl)", f'echo "{key}{tag}c = $&{key}{tag}c"']
            if vz:
                cmds += [f"let {key}{tag}z = i(vvz)", f'echo "{key}{tag}z = $&{key}{tag}z"']
    log = spice.run(pump_deck(text, vdd, "preset", cmds, forced), "model_preset")
    for key, level in (("mid", vdd / 2), ("high", vdd / 2 + 0.4)):
        names = [f"{key}{t}c" for t in "abc"] + ([f"{key}{t}z" for t in "abc"] if vz else [])
        m = spice.measures(log, names)
        at = np.array([m[f"{key}az"] if vz else 0.0, m[f"{key}ac"]])
        dz = np.array([m[f"{key}bz"] - m[f"{key}az"], m[f"{key}bc"] - m[f"{key}ac"]]) / delta if vz \
            else np.zeros(2)
        dc = np.array([m[f"{key}cz"] - m[f"{key}az"] if vz else 0.0, m[f"{key}cc"] - m[f"{key}ac"]]) / delta
        slope = np.column_stack([dz, dc])
        if slope[1, 1] >= 0 or (vz and slope[0, 0] > 0):
            raise spice.BenchError(f"preset {key}: the pump does not pull VCTRL back to its level")
        offset = at - slope @ np.array([level, level])
        out[key] = (offset, slope)
    return out


FLAG_COARSE, FLAG_FINE = 0.01, 0.002      # threshold sweeps: the whole span, then the step found


def comparator_levels(text, vdd):
    """VLO and VHI thresholds: VCTRL swept through each with VZ at mid, the pump frozen; first in
    10 mV steps over the whole span, where each must switch once with the right sense, then in
    2 mV steps over the 10 mV step that holds the switch."""
    forced = ["vctrl"] + (["vz"] if has_port(text, "cp", "VZ") else [])
    mid = vdd / 2
    spans = {"vhi": (mid + 0.2, mid + 0.5, True), "vlo": (mid - 0.5, mid - 0.2, False)}
    cmds = []
    for name, (start, stop, _) in spans.items():
        cmds += [f"dc Vvctrl {start:.3f} {stop:.3f} {FLAG_COARSE}", f"wrdata model_{name}_coarse.txt v({name})"]
    spice.run(pump_deck(text, vdd, "comparator thresholds, coarse", cmds, forced), "model_flags")
    steps = {}
    for name, (start, stop, rising) in spans.items():
        v, out = spice.wrdata(os.path.join(spice.run_dir(), f"model_{name}_coarse.txt"))
        steps[name] = switch_step(v, out[0], vdd / 2, rising, name.upper())
    cmds = []
    for name, (a, b) in steps.items():
        cmds += [f"dc Vvctrl {a:.3f} {b:.3f} {FLAG_FINE}", f"wrdata model_{name}.txt v({name})"]
    spice.run(pump_deck(text, vdd, "comparator thresholds, fine", cmds, forced), "model_flags_fine")
    levels = []
    for name in ("vlo", "vhi"):
        v, out = spice.wrdata(os.path.join(spice.run_dir(), f"model_{name}.txt"))
        switch_step(v, out[0], vdd / 2, spans[name][2], name.upper())
        levels.append(float(spice.crossings(v, out[0], vdd / 2, spans[name][2])[0]))
    return tuple(levels)


def switch_step(v, out, level, rising, name):
    """The sweep step (v[k], v[k + 1]) over which out crosses level; out must cross it once, in
    the sense given, from a start on the other side."""
    v, out = np.asarray(v, float), np.asarray(out, float)
    if v.shape != out.shape or len(v) < 2 or np.any(np.diff(v) <= 0) or not np.all(np.isfinite(out)):
        raise spice.BenchError(f"{name}: the sweep's points are garbled")
    cross = spice.crossings(v, out, level, rising)
    if len(cross) != 1 or (out[0] > level) == rising or (out[-1] > level) != rising:
        raise spice.BenchError(f"{name} does not switch once, with the right sense, over its sweep")
    k = int(np.nonzero((out[1:] > level) != (out[:-1] > level))[0][0])
    return float(v[k]), float(v[k + 1])


def reset_pulse(text, vdd):
    """UP and DN both high when REF and FB rise together (the pump and filter loading them): one
    cycle to settle, then one measured (a third agreed within 0.2 ps at every corner)."""
    t0, period, cycles = 2e-9, 10e-9, 2
    src = []
    for net in ("ref", "fb"):
        src += [f"V{net}_s {net}_s 0 pulse(0 {vdd} {t0:g} 100p 100p {period / 2 - 100e-12:g} {period:g})",
                f"X{net}_d {net}_s {net} vdd 0 ref_drv"]
    body = [spice.drivers(), f"Vdd vdd 0 {vdd}", instance(text, "Xbias", "bias")] + src + \
        [instance(text, "Xpfd", "pfd"),
         driven(vdd, ["icp3", "icp2", "icp1", "icp0", "frz", "pre1", "pre0"], [1, 0, 0, 1, 0, 0, 0]),
         instance(text, "Xcp", "cp"), instance(text, "Xlf", "lf"),
         f".ic v(vctrl)={vdd / 2}" + (f" v(vz)={vdd / 2}" if has_port(text, "lf", "VZ") else "")]
    cmds = [f"tran 10p {t0 + cycles * period:g}", "wrdata model_reset.txt v(up) v(dn)"]
    deck = spice.deck_head("model: detector reset pulse") + "\n".join(body) + \
        "\n.control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n"
    spice.run(deck, "model_reset")
    t, (up, dn) = spice.wrdata(os.path.join(spice.run_dir(), "model_reset.txt"))
    pulses = []
    for k in range(1, cycles):
        edge = t0 + k * period
        window = (t > edge - 1e-9) & (t < edge + period / 2)
        tw, uw, dw = t[window], up[window], dn[window]
        rises = [spice.crossings(tw, v, vdd / 2, True) for v in (uw, dw)]
        falls = [spice.crossings(tw, v, vdd / 2, False) for v in (uw, dw)]
        if any(len(x) != 1 for x in rises + falls):
            raise spice.BenchError(f"reset: cycle {k} has no single UP and DN pulse")
        pulses.append(min(falls[0][0], falls[1][0]) - max(rises[0][0], rises[1][0]))
    if min(pulses) <= 0 or max(pulses) > period / 2:
        raise spice.BenchError(f"reset pulse out of range: {pulses}")
    return float(np.mean(pulses))


def filter_values(text, vdd):
    """R, C1 and C2 from the filter's admittance at VCTRL (AC, 10 kHz to 100 MHz).

    Y = jw C2 + jw C1 / (1 + jw R C1), which is linear in C1 + C2, R C1 C2 and R C1 once multiplied
    by 1 + jw R C1 (fit_filter)."""
    body = [f"Vt vctrl 0 dc {vdd / 2} ac 1", instance(text, "Xlf", "lf")]
    deck = spice.deck_head("model: loop filter admittance") + "\n".join(body) + \
        "\n.control\nset num_threads=1\nac dec 10 10k 100meg\nwrdata model_lf.txt i(vt)\nquit\n.endc\n.end\n"
    spice.run(deck, "model_lf")
    data = np.loadtxt(os.path.join(spice.run_dir(), "model_lf.txt"))
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 20:
        raise spice.BenchError("lf: no AC data")
    return fit_filter(data[:, 0], -(data[:, 1] + 1j * data[:, 2]))


def fit_filter(f, y):
    """R, C1, C2 and the largest relative misfit from the admittance y (S) at frequencies f."""
    f, y = np.asarray(f, float), np.asarray(y, complex)
    if f.shape != y.shape or len(f) < 5 or not np.all(np.isfinite(y)) or np.any(f <= 0):
        raise spice.BenchError("lf: admittance and frequencies differ in length or are not finite")
    w = 2 * np.pi * f

    # solve Y = jw (C1 + C2) - w^2 R C1 C2 - jw R C1 Y for (C1 + C2, R C1 C2, R C1), each row
    # weighted by 1/|Y| so every frequency counts by its relative error
    rows = np.column_stack([1j * w, -w ** 2 + 0j, -1j * w * y]) / np.abs(y)[:, None]
    rhs = y / np.abs(y)
    a = np.vstack([rows.real, rows.imag])
    b = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(a, axis=0)
    solution, *_ = np.linalg.lstsq(a / scale, b, rcond=None)
    total, product, time_constant = solution / scale
    if not (total > 0 and product > 0 and time_constant > 0):
        raise spice.BenchError("lf: the admittance is not that of R-C1 with C2 across")
    c2 = product / time_constant
    c1 = total - c2
    r = time_constant / c1 if c1 > 0 else -1.0
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise spice.BenchError(f"lf fit failed: R {r}, C1 {c1}, C2 {c2}")
    fit = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)
    error = float(np.max(np.abs(fit - y) / np.abs(y)))
    if error > 0.05:
        raise spice.BenchError(f"lf: R-C1 || C2 fits the admittance only within {error:.1%}")
    return r, c1, c2, error


# ---------------------------------------------------------------- the fit

def fit():
    """Measure every block at the corner (this run's header and netlist) and return the model's
    Corner, with the raw ring points and the filter fit's error as attributes."""
    c = spice.corner()
    vdd = c["vdd"]
    text = netlist_text()
    progress(f"corner {c['name']}: vdd {vdd} V, {c['temp']} C")
    ring, window, points = ring_map(text, vdd)
    progress("pump currents, 16 codes each way")
    up, dn = pump_currents(text, vdd)
    progress("preset at mid and mid + 0.4 V")
    preset = preset_network(text, vdd)
    progress("VLO and VHI thresholds")
    comparators = comparator_levels(text, vdd)
    progress("detector reset pulse")
    reset = reset_pulse(text, vdd)
    progress("loop filter admittance")
    r, c1, c2, error = filter_values(text, vdd)
    corner = model.Corner(ring=ring, window=window, up=up, dn=dn, reset=reset, r=r, c1=c1, c2=c2,
                          preset=preset, vdd=vdd, temp=c["temp"], comparators=comparators)
    corner.points, corner.filter_error, corner.name = points, error, c["name"]
    return corner


def nearest_band(at, target, bands=32):
    """The band whose frequency at(band) is nearest target: a bisection for the lowest band at or
    above it, then its lower neighbour, so the bands must rise with their code."""
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if at(middle) >= target:
            high = middle
        else:
            low = middle + 1
    pair = (low - 1, low) if low > 0 else (0, 1)
    if not at(pair[0]) < at(pair[1]):
        raise spice.BenchError(f"band {pair[1]} runs no faster than band {pair[0]} at mid-supply")
    return min((low - 1, low) if low > 0 else (0,), key=lambda b: abs(at(b) - target))


def band_nearest(text, vdd, target):
    """The band whose CKV at mid-supply is nearest target, and its frequency there (the bands
    rise with their code at mid-supply, as the ring map shows at every corner). Each band's run
    is sized from the bands measured before it."""
    mid = round(vdd / 2, 4)
    known = {}

    def at(band):
        if band not in known:
            below = [b for b in known if b < band]
            above = [b for b in known if b > band]
            if below and above:
                b0, b1 = max(below), min(above)
                guess = known[b0] + (known[b1] - known[b0]) * (band - b0) / (b1 - b0)
            elif known:
                # a band's frequency at mid-supply runs roughly as its code plus 6
                b0 = max(below) if below else min(above)
                guess = known[b0] * (band + 6) / (b0 + 6)
            else:
                guess = 1e9
            progress(f"band {band} at mid-supply")
            known[band] = ring_points(text, vdd, [(band, mid)], ["$tp"], f"model_band{band}",
                                      calibrate=1.3 / guess)[(band, mid)]
        return known[band]

    band = nearest_band(at, target)
    return band, known[band]


def one_band_fit(target):
    """The model's parts that a step response at target needs, measured as fit() measures them:
    the band nearest target at mid-supply and its curve from the same five VCTRL points, the
    preset, the detector's reset pulse and the filter. The pump's currents come once the code is
    known (pump_at)."""
    c = spice.corner()
    vdd = c["vdd"]
    text = netlist_text()
    progress(f"corner {c['name']}: vdd {vdd} V, {c['temp']} C")
    band, f_mid = band_nearest(text, vdd, target)
    low, mid, high = 0.4, round(vdd / 2, 4), round(vdd - 0.4, 4)
    halfway, above = round((low + mid) / 2, 4), round(vdd / 2 + 0.4, 4)

    # rising VCTRL, each point from the line through the two before it
    progress(f"band {band}: four more VCTRL points")
    volts = [low, halfway, above, high]
    guess = ["$tp", f"2/(1/$p0+{f_mid:.6e})",
             f"1/({f_mid:.6e}+({f_mid:.6e}-1/$p1)*{(above - mid) / (mid - halfway):.6f})",
             f"1/(1/$p2+(1/$p2 - {f_mid:.6e})*{(high - above) / (above - mid):.6f})"]
    f = ring_points(text, vdd, [(band, v) for v in volts], guess, "model_ring_band", calibrate=1.5 / f_mid)
    f[(band, mid)] = f_mid
    volts = sorted(v for (_, v) in f)
    freqs = [f[(band, v)] for v in volts]
    if np.any(np.diff(freqs) <= 0):
        raise spice.BenchError(f"band {band}: frequency does not rise with VCTRL")
    curve = np.polyfit(volts, freqs, 3)

    progress("preset at mid and mid + 0.4 V")
    preset = preset_network(text, vdd)
    progress("detector reset pulse")
    reset = reset_pulse(text, vdd)
    progress("loop filter admittance")
    r, c1, c2, error = filter_values(text, vdd)
    fit = model.OneBand(band=band, curve=curve, window=(low, high), reset=reset, r=r, c1=c1, c2=c2,
                        preset=preset, vdd=vdd)
    fit.points, fit.filter_error, fit.text = f, error, text
    return fit


def pump_at(fit, code):
    """The pump's up and down currents at one code, into fit."""
    progress(f"pump currents at code {code}")
    up, dn = pump_currents(fit.text, fit.vdd, codes=[code])
    fit.up, fit.dn = float(up[0]), float(dn[0])


# ---------------------------------------------------------------- noise inputs

def noise_inputs(corner, loop, code, f):
    """Noise sources of the loop at N = 9.99 on the grid f, from benches/noise.py (schematic, this
    run's header and netlist), the ring's band and a VCTRL near 999 MHz from the ring map: ring (rad^2/Hz, free-running at 999 MHz), pump (A^2/Hz averaged over
    a REF period) and resistor (V^2/Hz). Estimates from simulated sensitivities and device noise.

    The pump's average from noise.py counts both currents on for the reset pulse; the MASH keeps
    one current on for the divider's phase error besides, so its mean |error| adds that share of
    the one-current density (white times the share, flicker times its square)."""
    progress("noise: ring (noise.ring_noise)")
    mid = round(corner.vdd / 2, 4)
    band = nearest_band(lambda b: corner.points[(b, mid)], F_JITTER)
    vctrl = corner.lock_vctrl(band, F_JITTER)
    ring = noise.ring_noise(start=(band, vctrl) if np.isfinite(vctrl) else None)
    progress("noise: pump (noise.pump_noise)")
    pump = noise.pump_noise(code=code)
    progress("noise: filter resistor (noise.resistor_noise)")
    resistor = noise.resistor_noise()
    nint, frac = N_JITTER
    moduli = model.mash_sequence(nint, frac, 4 * 65536)[65536:]
    error = np.cumsum(moduli - (nint + frac / 65536.0))
    share = float(np.mean(np.abs(error - error.mean()))) / F_JITTER * corner.fref
    one = pump["up_only"]
    pump_psd = pump["average"]["white"] + one["white"] * share + \
        (pump["average"]["k"] + one["k"] * share ** 2) / f
    spice.note(f"noise operating point: band {ring['band']}, VCTRL {ring['vctrl_v']:.4f} V, "
               f"{ring['f_hz'] / 1e6:.2f} MHz; pump code {code}, reset duty {pump['duty']:.4f}, "
               f"MASH one-current share {share:.4f}; R {resistor['total']['r_ohm'] / 1e3:.3f} kOhm")
    return dict(ring=2 * 10 ** (np.asarray(ring["L"](f), float) / 10), pump=pump_psd,
                resistor=resistor["total"]["white_v2hz"] + resistor["total"]["k_v2"] / f, parts=ring)


# ---------------------------------------------------------------- figures

def write_noise(f, psd, loop, at):
    """Output phase noise by source, dBc/Hz, into the run folder for the plot script."""
    path = os.path.join(spice.run_dir(), "phase_noise.csv")
    names = list(psd)
    with open(path, "w") as out:
        out.write(f"# model phase noise at N {loop.n:.4f}, band {at['band']}, code {at['code']}, "
                  f"corner {spice.corner()['name']}, run {spice.run_dir()}\n")
        out.write("offset_hz," + ",".join(names) + "\n")
        for k in range(len(f)):
            out.write(f"{f[k]:.6g}," + ",".join(f"{10 * math.log10(psd[n][k] / 2 + 1e-300):.3f}"
                                                for n in names) + "\n")


def main():
    start = cpu_seconds()
    corner = fit()
    seq = model.Sequence()
    mid = corner.level("mid")
    progress(f"fit: R {corner.r / 1e3:.3f} kOhm, C1 {corner.c1 * 1e12:.2f} pF, C2 {corner.c2 * 1e12:.3f} pF "
             f"(admittance within {corner.filter_error:.1%}), reset pulse {corner.reset * 1e12:.0f} ps, "
             f"Icp {corner.icp(0) * 1e6:.2f} to {corner.icp(15) * 1e6:.2f} uA, preset mid {mid:.4f} V, "
             f"high {corner.level('high'):.4f} V, VLO below {corner.comparators[0]:.4f} V, "
             f"VHI above {corner.comparators[1]:.4f} V")

    # DR6: the search's band at every ratio, and the VCTRL it needs
    progress(f"search at {RATIOS_DR6} ratios (N 6.000 to 10.000 by 0.001)")
    ratios = np.round(np.linspace(6, 10, RATIOS_DR6), 3)
    need_max, need_at, unreachable = 0.0, None, []
    span = corner.window[1] - corner.window[0]
    at_mid = [float(corner.freq(b, mid)) for b in range(32)]
    for n in ratios:
        nint = int(math.floor(n + 1e-9))
        frac = int(round((n - nint) * 65536))
        divider = model.Divider(lambda b, a, z: at_mid[b] * (z - a) / corner.fref, nint)
        band = model.band_search(divider, nint, frac, seq)["band"]
        vctrl = corner.lock_vctrl(band, n * corner.fref)
        if not np.isfinite(vctrl):
            unreachable.append(n)
            continue
        share = abs(vctrl - mid) / span
        if share > need_max:
            need_max, need_at = share, (n, band, vctrl)
    if unreachable:
        spice.note(f"{len(unreachable)} ratios have no VCTRL in their band's curve, first N {unreachable[0]}")

    # cold start, phase margin and bandwidth over the output range; each count of the gain count
    # is within one of its true value, so D is within two of the exact difference
    progress(f"cold start at {RATIOS_LOCK} ratios, two divider phases")
    lock_ratios = np.round(np.linspace(6, 10, RATIOS_LOCK), 3)
    worst_lock, worst_pm, bw = (0.0, None), (math.inf, None), [math.inf, 0.0]
    failed = []
    for phase in (0.0, 0.5):
        for x in model.cold_start(corner, lock_ratios, seq, phase=phase):
            if not np.isfinite(x["lock"]):
                failed.append(x["n"])
            elif x["lock"] > worst_lock[0]:
                worst_lock = (x["lock"], x)
            for difference in range(math.floor(x["exact"]) - 1, math.ceil(x["exact"]) + 2):
                code = seq.icp_code(difference, x["nint"], x["frac"])
                loop = corner.loop(x["band"], code, x["n"])
                pm = model.phase_margin(loop)
                if pm < worst_pm[0]:
                    worst_pm = (pm, dict(x, code=code, counted=difference, kvco=loop.kvco))
                b = model.bandwidth(loop)
                bw = [min(bw[0], b), max(bw[1], b)]
    if failed:
        spice.note(f"no lock flag within {seq.lock_timeout} cycles of closing at N {sorted(set(failed))}: "
                   "the logic would search again, which the model does not follow")
    else:
        x = worst_lock[1]
        spice.note(f"slowest cold start (model): N {x['n']}, band {x['band']}, code {x['code']}, "
                   f"closed at {x['close'] * 1e6:.2f} us, lock flag {x['settle'] * 1e6:.2f} us later")
    y = worst_pm[1]
    spice.note(f"lowest phase margin (model): N {y['n']}, band {y['band']}, gain count D {y['counted']} "
               f"(exact {y['exact']:.2f}), code {y['code']}, Kvco {y['kvco'] / 1e6:.0f} MHz/V")

    # jitter and fractional spur at N = 9.99
    progress("jitter and fractional spur at N = 9.99")
    nint, frac = N_JITTER
    at = model.cold_start(corner, [nint + frac / 65536], seq)[0]
    loop = corner.loop(at["band"], at["code"], nint + frac / 65536)
    spur, spur_at = model.frac_spur_dbc(loop, nint, frac)
    f = np.logspace(3, math.log10(60e6), 600)
    with_noise = spice.corner()["name"] == "tt"
    sources = noise_inputs(corner, loop, at["code"], f) if with_noise else \
        dict(ring=None, pump=None, resistor=None)
    psd = model.output_noise(loop, f, ring_psd=sources["ring"], pump_psd=sources["pump"],
                             resistor_psd=sources["resistor"])
    parts = {k: model.integrated_jitter(f, v, F_JITTER) for k, v in psd.items()}
    spice.note("jitter by source (model, an estimate from simulated sensitivities and device noise), "
               "ps rms 10 kHz to 50 MHz: " + ", ".join(f"{k} {v * 1e12:.2f}" for k, v in parts.items()))
    write_noise(f, psd, loop, at)

    spice.note(f"figures from the model fitted at {corner.name} to block runs of {spice.netlists()}")
    if not failed:
        spice.figure("lock_time_us", worst_lock[0] * 1e6)
    spice.figure("pm_min_deg", worst_pm[0])
    spice.figure("bw_min_mhz", bw[0] / 1e6)
    spice.figure("bw_max_mhz", bw[1] / 1e6)
    spice.figure("vctrl_need_span_max", need_max)
    spice.figure("frac_spur_dbc", spur)
    if with_noise:
        spice.note("jitter_ps is an estimate from simulated sensitivities and device noise (model)")
        spice.figure("jitter_ps", math.sqrt(sum(v ** 2 for v in parts.values())) * 1e12)
    else:
        spice.note("jitter is taken at the typical corner only; the device-noise runs are skipped here")
    progress(f"done, {cpu_seconds() - start:.0f} CPU seconds")
    if failed:
        raise spice.BenchError(f"no lock time: the model's first pass gives no lock flag at {len(set(failed))} ratios")


if __name__ == "__main__":
    spice.main(main)
