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
RING_CYCLES = 10        # a ring point: this many estimated periods, times 1.4
RING_FROM, RING_TO = 3, 8       # rising edges measured
RING_STEPS = 72         # a period estimate, so at least 50 a real period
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

def ring_points(text, vdd, points, tp0, name):
    """CKV frequency at each (band, vctrl) in one deck.

    Each point's run is sized from the period just measured, with room for a point up to 1.4x
    slower or faster than the one before it; so the points must run in an order where each is
    near the last. tp0 is a first estimate, checked by a short run before the first point."""
    body = [spice.drivers(), f"Vdd vdd 0 {vdd}", instance(text, "Xbias", "bias"),
            f"Vct vctrl 0 {vdd / 2}", driven(vdd, [f"band{b}" for b in range(5)], [0] * 5),
            instance(text, "Xvco", "vco"), f"Cl ckv 0 {CKV_LOAD}",
            f".ic v(xvco.n1)=0 v(xvco.n2)={vdd}"]
    band, vctrl = points[0]
    cmds = [f"alter Vband{b}_s dc={vdd if band >> b & 1 else 0}" for b in range(5)]
    cmds += [f"alter Vct dc={vctrl:.4f}", f"tran {tp0 / 20:.4e} {tp0 * 8:.4e}",
             f"meas tran first trig v(ckv) val={vdd / 2} rise=3 targ v(ckv) val={vdd / 2} rise=5",
             "let tpx = first/2", 'set tp = "$&tpx"', "destroy all"]
    for k, (band, vctrl) in enumerate(points):
        cmds += [f"alter Vband{b}_s dc={vdd if band >> b & 1 else 0}" for b in range(5)]
        cmds += [f"alter Vct dc={vctrl:.4f}", f"let ts = $tp/{RING_STEPS}",
                 f"let tstop = $tp*{RING_CYCLES * 1.4}", "tran $&ts $&tstop",
                 f"meas tran span{k} trig v(ckv) val={vdd / 2} rise={RING_FROM} "
                 f"targ v(ckv) val={vdd / 2} rise={RING_TO}",
                 f"let tpx = span{k}/{RING_TO - RING_FROM}", 'set tp = "$&tpx"', "destroy all"]
    deck = spice.deck_head(f"model: ring frequency ({name})") + "\n".join(body) + \
        "\n.control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n"
    log = spice.run(deck, name)
    m = spice.measures(log, ["first"] + [f"span{k}" for k in range(len(points))])
    out = {}
    for k, point in enumerate(points):
        if not m[f"span{k}"] > 0:
            raise spice.BenchError(f"{name}: point {point} has no valid period")
        out[point] = (RING_TO - RING_FROM) / m[f"span{k}"]
    return out


def ring_map(text, vdd):
    """Each band's curve in VCTRL: every band at 0.4 V and mid; the bands that can serve 0.6 to
    1.0 GHz, and their neighbours, also half-way to mid, at mid + 0.4 V and at VDD - 0.4 V."""
    low, mid, high = 0.4, round(vdd / 2, 4), round(vdd - 0.4, 4)
    progress("ring map: 32 bands at mid")
    f = ring_points(text, vdd, [(b, mid) for b in range(32)], 3e-9, "ring_mid")
    progress("ring map: 32 bands at 0.4 V")
    f.update(ring_points(text, vdd, [(b, low) for b in range(32)], 1.5 / f[(0, mid)], "ring_low"))
    serve = [b for b in range(32) if f[(b, low)] <= OUTPUT[1] and 2 * f[(b, mid)] - f[(b, low)] >= OUTPUT[0]]
    if not serve:
        raise spice.BenchError("no band reaches 0.6 to 1.0 GHz")
    fine = sorted(set(b + d for b in serve for d in (-1, 0, 1) if 0 <= b + d <= 31))
    extra = [round((low + mid) / 2, 4), round(vdd / 2 + 0.4, 4), high]
    points = []
    for k, b in enumerate(fine):
        points += [(b, v) for v in (extra if k % 2 == 0 else extra[::-1])]
    progress(f"ring map: bands {fine[0]} to {fine[-1]} at {len(extra)} more points")
    f.update(ring_points(text, vdd, points, 1 / f[(fine[0], low)], "ring_fine"))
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
    return spice.deck_head(f"model: {title}") + "\n".join(body) + \
        "\n.control\nset num_threads=1\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"


def pump_currents(text, vdd):
    """Up and down current of every code at VCTRL = VDD/2, the pump's switches held."""
    forced = ["vctrl"] + (["vz"] if has_port(text, "cp", "VZ") else [])
    cmds = []
    for code in range(16):
        cmds += [f"alter Vicp{i}_s dc={vdd if code >> i & 1 else 0}" for i in range(4)]
        cmds += ["alter Vfrz_s dc=0", f"alter Vup_s dc={vdd}", "alter Vupb_s dc=0",
                 "alter Vdn_s dc=0", f"alter Vdnb_s dc={vdd}", "op", f"let up{code} = i(vvctrl)",
                 f'echo "up{code} = $&up{code}"',
                 "alter Vup_s dc=0", f"alter Vupb_s dc={vdd}", f"alter Vdn_s dc={vdd}", "alter Vdnb_s dc=0",
                 "op", f"let dn{code} = -i(vvctrl)", f'echo "dn{code} = $&dn{code}"']
    log = spice.run(pump_deck(text, vdd, "pump currents", cmds, forced), "pump")
    m = spice.measures(log, [f"up{c}" for c in range(16)] + [f"dn{c}" for c in range(16)])
    up = np.array([m[f"up{c}"] for c in range(16)])
    dn = np.array([m[f"dn{c}"] for c in range(16)])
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
    log = spice.run(pump_deck(text, vdd, "preset", cmds, forced), "preset")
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


def reset_pulse(text, vdd):
    """UP and DN both high when REF and FB rise together (the pump and filter loading them)."""
    t0, period, cycles = 2e-9, 10e-9, 3
    src = []
    for net in ("ref", "fb"):
        src += [f"V{net}_s {net}_s 0 pulse(0 {vdd} {t0:g} 100p 100p {period / 2 - 100e-12:g} {period:g})",
                f"X{net}_d {net}_s {net} vdd 0 ref_drv"]
    body = [spice.drivers(), f"Vdd vdd 0 {vdd}", instance(text, "Xbias", "bias")] + src + \
        [instance(text, "Xpfd", "pfd"),
         driven(vdd, ["icp3", "icp2", "icp1", "icp0", "frz", "pre1", "pre0"], [1, 0, 0, 1, 0, 0, 0]),
         instance(text, "Xcp", "cp"), instance(text, "Xlf", "lf"),
         f".ic v(vctrl)={vdd / 2}" + (f" v(vz)={vdd / 2}" if has_port(text, "lf", "VZ") else "")]
    cmds = [f"tran 10p {t0 + cycles * period:g}", "wrdata reset.txt v(up) v(dn)"]
    deck = spice.deck_head("model: detector reset pulse") + "\n".join(body) + \
        "\n.control\nset num_threads=1\n" + "\n".join(cmds) + "\nquit\n.endc\n.end\n"
    spice.run(deck, "reset")
    t, (up, dn) = spice.wrdata(os.path.join(spice.run_dir(), "reset.txt"))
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

    Y = jw C2 + jw C1 / (1 + jw R C1): with C2 taken out, 1 / (Y - jw C2) = R + 1 / (jw C1), so C2
    is the value that makes that real part flattest, then R and C1 are its mean parts."""
    body = [f"Vt vctrl 0 dc {vdd / 2} ac 1", instance(text, "Xlf", "lf")]
    deck = spice.deck_head("model: loop filter admittance") + "\n".join(body) + \
        "\n.control\nset num_threads=1\nac dec 10 10k 100meg\nwrdata lf.txt i(vt)\nquit\n.endc\n.end\n"
    spice.run(deck, "lf")
    data = np.loadtxt(os.path.join(spice.run_dir(), "lf.txt"))
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 20:
        raise spice.BenchError("lf: no AC data")
    return fit_filter(data[:, 0], -(data[:, 1] + 1j * data[:, 2]))


def fit_filter(f, y):
    """R, C1, C2 and the largest relative misfit from the admittance y (S) at frequencies f."""
    f, y = np.asarray(f, float), np.asarray(y, complex)
    if f.shape != y.shape or len(f) < 5 or not np.all(np.isfinite(y)) or np.any(f <= 0):
        raise spice.BenchError("lf: admittance and frequencies differ in length or are not finite")
    w = 2 * np.pi * f

    def spread(c2):
        return np.std((1 / (y - 1j * w * c2)).real)

    low, high = 0.0, float(np.min(y.imag / w))
    if not high > 0:
        raise spice.BenchError("lf: the admittance is not capacitive")
    for _ in range(100):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if spread(a) < spread(b):
            high = b
        else:
            low = a
    c2 = 0.5 * (low + high)
    z = 1 / (y - 1j * w * c2)
    r = float(np.mean(z.real))
    c1 = float(np.mean(-1 / (w * z.imag)))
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
    progress("detector reset pulse")
    reset = reset_pulse(text, vdd)
    progress("loop filter admittance")
    r, c1, c2, error = filter_values(text, vdd)
    corner = model.Corner(ring=ring, window=window, up=up, dn=dn, reset=reset, r=r, c1=c1, c2=c2,
                          preset=preset, vdd=vdd, temp=c["temp"])
    corner.points, corner.filter_error, corner.name = points, error, c["name"]
    return corner


# ---------------------------------------------------------------- noise inputs

def noise_inputs(corner, loop, band, vctrl, f):
    """Noise sources of the loop at the jitter point on the grid f, as the model takes them:
    ring (rad^2/Hz at the output, free-running), pump (A^2/Hz averaged over a REF period) and
    resistor (V^2/Hz). A source that can't be had is None, and the jitter is then not given."""
    return dict(ring=None, pump=None, resistor=model.resistor_psd(corner.r, corner.temp) * np.ones_like(f))


# ---------------------------------------------------------------- figures

def main():
    start = cpu_seconds()
    corner = fit()
    seq = model.Sequence()
    mid = corner.level("mid")
    progress(f"fit: R {corner.r / 1e3:.3f} kOhm, C1 {corner.c1 * 1e12:.2f} pF, C2 {corner.c2 * 1e12:.3f} pF "
             f"(admittance within {corner.filter_error:.1%}), reset pulse {corner.reset * 1e12:.0f} ps, "
             f"Icp {corner.icp(0) * 1e6:.2f} to {corner.icp(15) * 1e6:.2f} uA, preset mid {mid:.4f} V, "
             f"high {corner.level('high'):.4f} V")

    # DR6: the search's band at every ratio, and the VCTRL it needs
    progress(f"search at {RATIOS_DR6} ratios (N 6.000 to 10.000 by 0.001)")
    ratios = np.round(np.linspace(6, 10, RATIOS_DR6), 3)
    need_max, need_at, unreachable = 0.0, None, []
    span = corner.window[1] - corner.window[0]
    for n in ratios:
        nint = int(math.floor(n + 1e-9))
        frac = int(round((n - nint) * 65536))
        divider = model.Divider(lambda b, a, z: corner.freq(b, mid) * (z - a) / corner.fref, nint)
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
        spice.note(f"no lock flag within {seq.lock_timeout} cycles of closing at N {sorted(set(failed))}")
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
    sources = noise_inputs(corner, loop, at["band"], corner.lock_vctrl(at["band"], F_JITTER), f)
    psd = model.output_noise(loop, f, ring_psd=sources["ring"], pump_psd=sources["pump"],
                             resistor_psd=sources["resistor"])
    parts = {k: model.integrated_jitter(f, v, F_JITTER) for k, v in psd.items()}
    spice.note("jitter by source (model, an estimate from simulated sensitivities and device noise), "
               "ps rms 10 kHz to 50 MHz: " + ", ".join(f"{k} {v * 1e12:.2f}" for k, v in parts.items()))

    spice.note(f"figures from the model fitted to the schematic's block runs at {corner.name}")
    spice.figure("lock_time_us", worst_lock[0] * 1e6)
    spice.figure("pm_min_deg", worst_pm[0])
    spice.figure("bw_min_mhz", bw[0] / 1e6)
    spice.figure("bw_max_mhz", bw[1] / 1e6)
    spice.figure("vctrl_need_span_max", need_max)
    spice.figure("frac_spur_dbc", spur)
    if sources["ring"] is None or sources["pump"] is None:
        spice.note("jitter not given: the ring's and the pump's noise sources are not wired in yet")
    else:
        spice.figure("jitter_ps", math.sqrt(sum(v ** 2 for v in parts.values())) * 1e12)
    progress(f"done, {cpu_seconds() - start:.0f} CPU seconds")


if __name__ == "__main__":
    spice.main(main)
