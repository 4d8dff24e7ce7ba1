"""Pump bench: phase detector, charge pump and loop filter."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 10e-9          # 100 MHz reference
EDGE = 100e-12          # source edges into the drivers
CODE = 9                # 100 uA, the loop's current
SWEEP_NS = [-1.5, -1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 1.0, 1.5]
SWEEP_CYCLES = 3        # cycles at each step; the first is not judged
LONG_CYCLES = 5         # a long UP (or DN) pulse: FB (or REF) skips this many edges
AFTER_CYCLES = 6        # in-phase cycles judged after it
MATCH_STEP = 0.1        # VCTRL step of the up/down match sweeps (V)
FLAG_COARSE = 0.025     # flag sweeps: a coarse pass over the range, then 5 mV steps over the
FLAG_FINE = 0.005       # coarse step that holds the crossing
RING_CYCLES = 19        # ring gain runs: periods of the estimate a run, the last RING_MEASURED judged
                        # (the loaded ring runs steady from its third period; the low gain point
                        # runs up to 7% slower than its estimate)
RING_MEASURED = 12
LOCK_LEVELS = [-0.3, 0.3]  # VCTRL at lock, from mid-supply (V)
LOCK_SETTLE = 2         # cycles before the judged ones: the charge a cycle is then within 3%
LOCK_JUDGED = 2
LOCK_RUNS = 4           # runs at most toward zero net charge a cycle
LOCK_CLOSE = 0.1        # net charge a cycle left, against the in-phase run's
LOCK_FLOOR = 150e-18    # or at most the charge's resolution at 20 ps steps (C)
LOCK_OFFSET_MAX = 200e-12
CONTROLS = ["icp0", "icp1", "icp2", "icp3", "frz", "pre0", "pre1"]


# ---- measurement ----

def high_time(t, v, level, t0, t1):
    """Time v spends above level between t0 and t1 (linear interpolation between samples)."""
    if t1 <= t0 or t[0] > t0 or t[-1] < t1:
        raise spice.BenchError(f"high_time: window {t0:g}..{t1:g} outside the data")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    s = np.interp(grid, t, v) - level
    total = 0.0
    for a, b, sa, sb in zip(grid[:-1], grid[1:], s[:-1], s[1:]):
        if sa >= 0 and sb >= 0:
            total += b - a
        elif sa > 0 or sb > 0:
            total += (b - a) * max(sa, sb) / abs(sb - sa)
    return total


def window_charge(t, i, t0, t1):
    """Integral of i over t0..t1 (trapezoidal on the simulator's own points)."""
    if t1 <= t0 or t[0] > t0 or t[-1] < t1:
        raise spice.BenchError(f"window_charge: window {t0:g}..{t1:g} outside the data")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    y = np.interp(grid, t, i)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(grid)))


def line_fit(x, y, span):
    """Least-squares line y = slope x + offset; nonlinearity is the largest residual over
    slope x span, in percent."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or len(x) != len(y) or not np.all(np.isfinite(y)):
        raise spice.BenchError("line_fit: fewer than 3 points or a garbled value")
    slope, offset = np.polyfit(x, y, 1)
    if slope == 0:
        raise spice.BenchError("line_fit: zero slope")
    residual = y - (slope * x + offset)
    return slope, offset, float(np.max(np.abs(residual)) / abs(slope * span) * 100)


def settle_time(t, v, t0, t1, tol):
    """Time after t0 at which v last leaves final +- tol (final: v at t1). The last tenth of the
    window must already lie within tol, else v is still moving and the window is too short."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise spice.BenchError(f"settle_time: no data in {t0:g}..{t1:g}")
    tt, vv = t[sel], v[sel]
    err = np.abs(vv - vv[-1])
    if np.max(err[tt >= t0 + 0.9 * (t1 - t0)]) > tol:
        raise spice.BenchError("settle_time: still moving at the end of the window")
    out = np.nonzero(err > tol)[0]
    return tt[out[-1] + 1] - t0 if len(out) else 0.0


def ripple_phasor(t, v, freq, t0, cycles):
    """Complex tone of v at freq (peak volts, phase from t0) over whole periods from t0, and the
    slope of its ramp. The ramp is taken between the window's two ends, a whole number of periods
    apart, so a periodic ripple on a drifting line gives its own tone."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    period = 1.0 / freq
    t1 = t0 + cycles * period
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.diff(t) > 0):
        raise spice.BenchError("ripple_phasor: times do not rise or the record is garbled")
    if cycles < 1 or t[0] > t0 or t[-1] < t1 or not np.all(np.isfinite(v)):
        raise spice.BenchError(f"ripple_phasor: window {t0:g}..{t1:g} outside the data")
    grid = t0 + np.arange(cycles * 512) * (period / 512)
    vg = np.interp(grid, t, v)
    slope = (np.interp(t1, t, v) - vg[0]) / (t1 - t0)
    flat = vg - slope * (grid - t0)
    return complex(2 * np.mean(flat * np.exp(-2j * np.pi * freq * (grid - t0)))), float(slope)


def lock_phasor(points):
    """Tone at zero net charge, from two runs [(net charge a cycle, phasor)] at two FB offsets:
    the phasor moves linearly with the small offset, as the charge does."""
    (qa, pa), (qb, pb) = points
    if qa == qb:
        raise spice.BenchError("lock_phasor: both runs delivered the same charge")
    return pa + (pb - pa) * (0 - qa) / (qb - qa)


def first_after(times, t0, what):
    later = times[times > t0]
    if not len(later):
        raise spice.BenchError(f"no {what} after {t0 * 1e9:.1f} ns")
    return later[0]


# ---- decks ----

def core(vdd, vctrl=None):
    """Supplies (detector and pump apart, to split their power), bias, drivers, pfd, cp, lf.
    vctrl: hold VCTRL with a source at that level."""
    drv = "".join(f"Xd{n} {n}_in {n} vdd 0 ctl_drv\n" for n in CONTROLS)
    hold = f"Vvc vc 0 {vctrl}\n" if vctrl is not None else ""
    return spice.drivers() + f"""Vdd vdd 0 {vdd}
Vdpfd vpfd 0 {vdd}
Vdcp vcp 0 {vdd}
XBIAS iref irvco vdd 0 bias
Xdref ref_in ref vdd 0 ref_drv
Xdfb fb_in fb vdd 0 ref_drv
{drv}XPFD ref fb up upb dn dnb rlost vpfd 0 pfd
XCP up upb dn dnb icp3 icp2 icp1 icp0 frz pre1 pre0 iref vc vz vhi vlo vcp 0 cp
XLF vc vz 0 lf
Xlup up up_l vdd 0 ctl_drv
Xldn dn dn_l vdd 0 ctl_drv
Xlrl rlost rlost_l vdd 0 ctl_drv
{hold}"""


def controls(vdd, code, **levels):
    """Sources into the control drivers; a control given as None is driven by the caller."""
    bits = {f"icp{i}": (code >> i) & 1 for i in range(4)}
    bits.update(frz=0, pre0=0, pre1=0)
    bits.update(levels)
    return "".join(f"V{n} {n}_in 0 {vdd * v}\n" for n, v in bits.items() if v is not None)


def pwl(name, node, points):
    """A PWL source from (time, volts) pairs."""
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"V{name} {node} 0 pwl({body})\n"


def clock_edges(vdd, rises, high, stop=None):
    """PWL points of a clock rising at each time in rises, high for `high`; the last rise of a
    stopped-high clock never falls (stop = 'high')."""
    pts = [(0.0, 0.0)]
    for k, r in enumerate(rises):
        pts += [(r, 0.0), (r + EDGE, vdd)]
        if stop == "high" and k == len(rises) - 1:
            break
        pts += [(r + high, vdd), (r + high + EDGE, 0.0)]
    return pts


def pfd_run(c):
    """REF and FB rising together: reset pulse, skew, power."""
    vdd = c["vdd"]
    t0, ncyc = 2e-9, 4
    tstop = t0 + ncyc * PERIOD
    rises = [t0 + k * PERIOD for k in range(ncyc)]
    deck = spice.deck_head("pump: detector reset pulse, skew and power") + core(vdd) + controls(vdd, CODE) + \
        pwl("ref", "ref_in", clock_edges(vdd, rises, PERIOD / 2)) + \
        pwl("fb", "fb_in", clock_edges(vdd, rises, PERIOD / 2)) + f"""
.ic v(vc)={vdd / 2} v(vz)={vdd / 2}
.control
tran 5p {tstop:g} 0 20p
wrdata pfd.txt v(up) v(upb) v(dn) v(dnb)
meas tran ipfd avg i(vdpfd) from={t0 + PERIOD:g} to={tstop:g}
meas tran icp avg i(vdcp) from={t0 + PERIOD:g} to={tstop:g}
quit
.endc
.end
"""
    log = spice.run(deck, "pfd")
    m = spice.measures(log, ["ipfd", "icp"])
    t, (up, upb, dn, dnb) = spice.wrdata(os.path.join(spice.run_dir(), "pfd.txt"))
    pulses, skews = pulse_and_skew(t, up, upb, dn, dnb, vdd / 2, t0 + PERIOD - 1e-9)
    spice.note(f"pfd: reset pulses {', '.join(f'{p * 1e12:.1f}' for p in pulses)} ps")
    spice.figure("reset_pulse_ps", min(pulses) * 1e12)
    spice.figure("reset_pulse_max_ps", max(pulses) * 1e12)
    spice.figure("skew_ps", max(skews) * 1e12)
    spice.figure("pfd_power_mw", -m["ipfd"] * vdd * 1e3)
    spice.figure("cp_power_mw", -m["icp"] * vdd * 1e3)


def pulse_and_skew(t, up, upb, dn, dnb, h, tfrom):
    """Reset pulses (UP and DN both above h, from the later rise to the earlier fall) and the
    crossing skews of UP/UPB and DN/DNB, for every pulse after tfrom."""
    sel = t > tfrom
    t, up, upb, dn, dnb = t[sel], up[sel], upb[sel], dn[sel], dnb[sel]
    ur, uf = spice.crossings(t, up, h, True), spice.crossings(t, up, h, False)
    dr, df = spice.crossings(t, dn, h, True), spice.crossings(t, dn, h, False)
    ubf, ubr = spice.crossings(t, upb, h, False), spice.crossings(t, upb, h, True)
    dbf, dbr = spice.crossings(t, dnb, h, False), spice.crossings(t, dnb, h, True)
    n = min(len(ur), len(dr))
    if n < 2 or min(len(uf), len(df), len(ubf), len(ubr), len(dbf), len(dbr)) < n:
        raise spice.BenchError(f"pfd: {n} UP/DN pulses with their complements (expected 3)")
    pulses, skews = [], []
    for k in range(n):
        fu = first_after(uf, ur[k], "UP fall")
        fd = first_after(df, dr[k], "DN fall")
        pulses.append(min(fu, fd) - max(ur[k], dr[k]))
        for a, b in ((ur[k], ubf), (fu, ubr), (dr[k], dbf), (fd, dbr)):
            skews.append(np.min(np.abs(b - a)))
    return pulses, skews


def stop_run(c, level):
    """REF stopped high or low with FB running: the timer's expiry and clearing, and (stopped high)
    UP, UPB, DN and DNB against their rails. The slow corner holds REF high for 1 us, where leakage
    is largest; every other stop lasts 100 ns."""
    vdd = c["vdd"]
    t0, nrun = 2e-9, 5
    hold = 1e-6 if level == "high" and c["name"] == "ss" else 100e-9
    high = (0.6 if level == "high" else 0.4) * PERIOD     # the duty extreme that stops at that level
    rises = [t0 + k * PERIOD for k in range(nrun)]
    last = rises[-1]
    resume = last + PERIOD * round(hold / PERIOD)
    back = [resume + k * PERIOD for k in range(2)]
    if level == "high":
        pts = clock_edges(vdd, rises, high, stop="high")
        pts += [(resume - 0.5 * PERIOD, vdd), (resume - 0.5 * PERIOD + EDGE, 0.0)]
    else:
        pts = clock_edges(vdd, rises, high)
    pts += clock_edges(vdd, back, high)[1:]
    tstop = back[-1] + PERIOD
    fb = [t0 + k * PERIOD for k in range(int((tstop - t0) / PERIOD))]
    deck = spice.deck_head(f"pump: REF stopped {level}") + core(vdd) + controls(vdd, CODE, frz=1) + \
        pwl("ref", "ref_in", pts) + pwl("fb", "fb_in", clock_edges(vdd, fb, PERIOD / 2)) + f"""
.ic v(vc)={vdd / 2} v(vz)={vdd / 2}
.control
tran 50p {tstop:g} 0 1n
wrdata stop_{level}.txt v(ref) v(rlost) v(up) v(upb) v(dn) v(dnb)
quit
.endc
.end
"""
    spice.run(deck, f"stop_{level}")
    t, (ref, rlost, up, upb, dn, dnb) = spice.wrdata(os.path.join(spice.run_dir(), f"stop_{level}.txt"))
    h = vdd / 2
    ref_rise = spice.crossings(t, ref, h, True)
    lost_rise = spice.crossings(t, rlost, h, True)
    lost_fall = spice.crossings(t, rlost, h, False)
    t_last = ref_rise[ref_rise < last + 1e-9][-1]
    expiry = first_after(lost_rise, t_last, "RLOST rise") - t_last
    t_back = first_after(ref_rise, resume - 1e-9, "REF rise on return")
    clear = first_after(lost_fall, t_back - 1e-9, "RLOST fall") - t_back
    quiet = np.max(rlost[(t > rises[1]) & (t < last + 1e-9)])
    spice.note(f"REF stopped {level} (duty {high / PERIOD * 100:.0f}%): RLOST {expiry * 1e9:.2f} ns after the "
               f"last rising edge, cleared {clear * 1e12:.0f} ps after the next, {quiet:.3f} V at most while running")
    rails = None
    if level == "high":
        w = (t > t_last + 20e-9) & (t < resume - 0.5 * PERIOD - 1e-9)
        rails = max(np.max(up[w]), vdd - np.min(upb[w]), vdd - np.min(dn[w]), np.max(dnb[w]))
        spice.note(f"REF stopped high for {(resume - 0.5 * PERIOD - t_last) * 1e6:.2f} us: UP at most "
                   f"{np.max(up[w]) * 1e3:.2f} mV, DN at least {np.min(dn[w]):.4f} V")
    return expiry, clear, quiet, rails


def timer_figures(c):
    hi = stop_run(c, "high")
    lo = stop_run(c, "low")
    spice.figure("rlost_ns", max(hi[0], lo[0]) * 1e9)
    spice.figure("rlost_min_ns", min(hi[0], lo[0]) * 1e9)
    spice.figure("rlost_clear_ns", max(hi[1], lo[1]) * 1e9)
    spice.figure("rlost_quiet_v", max(hi[2], lo[2]))
    spice.figure("stop_rail_mv", hi[3] * 1e3)


def charge_run(c):
    """VCTRL held at mid-supply by a source, dump node live: charge a REF period against the
    UP-minus-DN width, then a long UP and a long DN pulse and the cycles after them."""
    vdd = c["vdd"]
    t0 = 3e-9
    plan = []                       # (REF rises?, FB offset or None) a cycle
    for d in SWEEP_NS:
        plan += [(True, d * 1e-9)] * SWEEP_CYCLES
    base = len(plan)
    plan += [(True, 0.0)] * 2
    long_up = len(plan)
    plan += [(True, None)] * LONG_CYCLES + [(True, 0.0)] * (AFTER_CYCLES + 1)
    long_dn = len(plan)
    plan += [(False, 0.0)] * LONG_CYCLES + [(True, 0.0)] * (AFTER_CYCLES + 1)
    edges = [t0 + k * PERIOD for k in range(len(plan))]
    ref = [e for e, (r, _) in zip(edges, plan) if r]
    fb = [e + d for e, (_, d) in zip(edges, plan) if d is not None]
    tstop = edges[-1] + PERIOD
    deck = spice.deck_head("pump: charge against pulse width") + core(vdd, vdd / 2) + controls(vdd, CODE) + \
        pwl("ref", "ref_in", clock_edges(vdd, ref, PERIOD / 2)) + \
        pwl("fb", "fb_in", clock_edges(vdd, fb, PERIOD / 2)) + f"""
.control
tran 20p {tstop:g} 0 200p
wrdata charge.txt i(vvc) v(up) v(dn) v(xcp.dump)
quit
.endc
.end
"""
    spice.run(deck, "charge")
    d = spice.run_dir()
    t, (i, up, dn, dump) = spice.wrdata(os.path.join(d, "charge.txt"))
    h = vdd / 2
    rows = []
    for k, e in enumerate(edges):
        a, b = e - 3e-9, e + 7e-9
        q = window_charge(t, i, a, b)
        w = high_time(t, up, h, a, b) - high_time(t, dn, h, a, b)
        rows.append((k, plan[k][1], w, q))
    with open(os.path.join(d, "charge.csv"), "w") as f:
        f.write("cycle,fb_offset_ns,up_minus_dn_ns,charge_fc\n")
        for k, off, w, q in rows:
            f.write(f"{k},{'' if off is None else f'{off * 1e9:.3f}'},{w * 1e9:.5f},{q * 1e15:.4f}\n")
    judged = [r for r in rows[:base] if r[0] % SWEEP_CYCLES]
    slope, offset, nonlin = line_fit([r[2] for r in judged], [r[3] for r in judged], 1.5e-9)
    spread = max(abs(rows[k][3] - rows[k - 1][3]) for k in range(base) if k % SWEEP_CYCLES == 2)
    q0 = np.mean([r[3] for r in rows[base:long_up]])
    spice.note(f"charge: {len(judged)} cycles from {SWEEP_NS[0]} to {SWEEP_NS[-1]} ns; in phase {q0 * 1e15:.2f} fC "
               f"a cycle; charge.csv in the run folder")
    spice.figure("charge_slope_ua", slope * 1e6)
    spice.figure("charge_offset_fc", offset * 1e15)
    spice.figure("charge_nonlin_pct", nonlin)
    spice.figure("charge_repeat_fc", spread * 1e15)
    for name, start in (("up", long_up), ("dn", long_dn)):
        end = start + LONG_CYCLES + 1        # the cycle whose edge ends the long pulse
        during = sum(rows[k][3] - q0 - slope * rows[k][2] for k in range(start, end))
        after = sum(rows[k][3] - q0 for k in range(end, end + AFTER_CYCLES))
        sel = (t > edges[start]) & (t < edges[end])
        swing = max(np.max(dump[sel]) - vdd / 2, vdd / 2 - np.min(dump[sel]))
        spice.note(f"long {name.upper()} pulse ({LONG_CYCLES} edges missing): {during * 1e15:+.1f} fC against the "
                   f"swept slope, dump node {swing:.2f} V from VCTRL at most")
        spice.figure(f"dump_after_{name}_fc", after * 1e15)
        spice.figure(f"dump_after_{name}_ps", after / slope * 1e12)
    return slope


def ring_deck(vdd, band, vctrl, tstop, step, name):
    """The ring with its bias at one band and VCTRL, CKV loaded by the divider and the mux."""
    bits = "".join(f"Vb{b} b{b}_in 0 {vdd * (band >> b & 1)}\nXdb{b} b{b}_in b{b} vdd 0 ctl_drv\n"
                   for b in range(5))
    return spice.deck_head(f"pump: ring gain, band {band}") + spice.drivers() + f"""Vdd vdd 0 {vdd}
XBIAS iref irvco vdd 0 bias
{bits}Vvc vc 0 {vctrl:.4f}
XVCO vc b4 b3 b2 b1 b0 irvco ckv vdd 0 vco
* next stages: divider at modulus 10, the mux's clock pin held clear by POR
XDIV ckv vdd 0 vdd 0 fb vdd 0 div
XMUX 0 ckv 0 0 0 vdd ack out vdd 0 mux
CL out 0 1p
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}
.control
tran {step:.4e} {tstop:.4e}
wrdata {name}.txt v(ckv)
quit
.endc
.end
"""


def ring_frequency(c, band, vctrl, period, name):
    """CKV's frequency over its last RING_MEASURED periods, the run sized from a period estimate."""
    vdd = c["vdd"]
    spice.run(ring_deck(vdd, band, vctrl, RING_CYCLES * period, period / 50, name), name)
    path = os.path.join(spice.run_dir(), name + ".txt")
    t, (v,) = spice.wrdata(path)
    os.remove(path)
    rises = spice.crossings(t, v, vdd / 2, True)
    if len(rises) < RING_MEASURED + 4:
        raise spice.BenchError(f"{name}: {len(rises)} rising CKV edges, the ring is not running")
    return measure.frequency(rises[-(RING_MEASURED + 1):])


def ring_gain(c):
    """Gain of the band nearest 1.0 GHz at mid-supply, from VCTRL mid -+ 0.1 V."""
    mid = round(c["vdd"] / 2, 4)
    seen = {}

    def f_mid(band):
        if band not in seen:
            seen[band] = ring_frequency(c, band, mid, 1.2e-9, f"ring_b{band}")
            spice.note(f"ring band {band} at {mid} V: {seen[band] / 1e9:.4f} GHz")
        return seen[band]

    # walk from band 12 toward 1.0 GHz, the first step sized by the DAC's units (6 + 2 a band)
    band = 12
    guess = round((1e9 / f_mid(band) * (6 + 2 * band) - 6) / 2)
    band = min(max(guess, 0), 31)
    while band < 31 and f_mid(band) < 1e9:
        band += 1
    while band > 0 and f_mid(band - 1) >= 1e9:
        band -= 1
    band = min({band, max(band - 1, 0)}, key=lambda b: abs(f_mid(b) - 1e9))
    period = 1 / f_mid(band)
    f1 = ring_frequency(c, band, mid - 0.1, period, "ring_gain_lo")
    f2 = ring_frequency(c, band, mid + 0.1, period, "ring_gain_hi")
    kvco = (f2 - f1) / 0.2
    if not kvco > 0:
        raise spice.BenchError(f"ring gain {kvco / 1e6:.1f} MHz/V at band {band} does not rise with VCTRL")
    spice.note(f"ring gain at band {band}: {f1 / 1e9:.4f} to {f2 / 1e9:.4f} GHz over {mid - 0.1:.2f} to "
               f"{mid + 0.1:.2f} V, {kvco / 1e6:.1f} MHz/V")
    return kvco


def lock_deck(vdd, vctrl, offset, cycles, name):
    """Detector, pump and filter free at VCTRL, REF and FB at 100 MHz with FB offset later."""
    t0 = 3e-9
    ref = [t0 + k * PERIOD for k in range(cycles)]
    fb = [r + offset for r in ref]
    tstop = t0 + cycles * PERIOD
    body = core(vdd).replace("XLF vc vz 0 lf", "Vsense vc vf 0\nXLF vf vz 0 lf")
    return t0, spice.deck_head(f"pump: ripple at lock, VCTRL {vctrl:.2f} V") + body + \
        controls(vdd, CODE) + pwl("ref", "ref_in", clock_edges(vdd, ref, PERIOD / 2)) + \
        pwl("fb", "fb_in", clock_edges(vdd, fb, PERIOD / 2)) + f"""
.ic v(vc)={vctrl:.4f} v(vf)={vctrl:.4f} v(vz)={vctrl:.4f}
* steps of 20 ps at most: at 100 ps the charge a cycle was 0.56 fC off a 10 ps run, at 20 ps
* 0.13 fC (about 1.3 ps of phase) with the tone within 3%
.control
tran 5p {tstop:g} 0 20p
wrdata {name}.txt i(vsense) v(vf)
quit
.endc
.end
"""


def next_offset(offsets, charges, slope):
    """FB's next offset toward zero net charge a cycle: from the charge run's slope after the
    first run, then the secant through the last two. The charge must rise with FB's delay."""
    if len(offsets) != len(charges) or not offsets:
        raise spice.BenchError("next_offset: offsets and charges differ in number")
    if len(offsets) == 1:
        return offsets[0] - charges[0] / slope
    gain = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    if not gain > 0:
        raise spice.BenchError(f"the charge a cycle does not rise with FB's delay ({gain * 1e6:.1f} uA)")
    return offsets[-1] - charges[-1] / gain


def lock_ripple(c, vctrl, slope, label):
    """The locked state at vctrl: FB moved run by run toward the offset that cancels the net
    charge a cycle, until it is within LOCK_CLOSE of the in-phase run's or within LOCK_FLOOR, and
    VCTRL's tone at zero net charge interpolated between the last two runs. Returns (tone in V, static phase error)."""
    vdd = c["vdd"]
    d = spice.run_dir()
    offsets, charges, points = [0.0], [], []
    for k in range(LOCK_RUNS):
        name = f"lock_{label}_{k}"
        t0, deck = lock_deck(vdd, vctrl, offsets[k], LOCK_SETTLE + LOCK_JUDGED, name)
        spice.run(deck, name)
        t, (i, v) = spice.wrdata(os.path.join(d, name + ".txt"))
        start = t0 + LOCK_SETTLE * PERIOD - 3e-9
        q = np.mean([window_charge(t, i, start + j * PERIOD, start + (j + 1) * PERIOD)
                     for j in range(LOCK_JUDGED)])
        phasor, drift = ripple_phasor(t, v, 1 / PERIOD, start, LOCK_JUDGED)
        spice.note(f"lock at {vctrl:.2f} V, run {k + 1}: FB {offsets[k] * 1e12:+.2f} ps, {q * 1e18:+.1f} aC a cycle, "
                   f"drift {drift * PERIOD * 1e6:+.2f} uV a cycle, tone {abs(phasor) * 1e6:.3f} uV")
        charges.append(q)
        points.append((q, phasor))
        if k > 0 and abs(q) <= max(LOCK_CLOSE * abs(charges[0]), LOCK_FLOOR):
            break
        if k < LOCK_RUNS - 1:
            offsets.append(next_offset(offsets, charges, slope))
            if abs(offsets[-1]) > LOCK_OFFSET_MAX:
                raise spice.BenchError(f"lock at {vctrl:.2f} V: FB would move {offsets[-1] * 1e12:.0f} ps")
    a, b = lock_pair(charges)
    if a != len(charges) - 2 or b != len(charges) - 1:
        spice.note(f"lock at {vctrl:.2f} V: zero charge taken between runs {a + 1} and {b + 1}, which bracket it")
    error = offsets[a] - charges[a] * (offsets[b] - offsets[a]) / (charges[b] - charges[a])
    return abs(lock_phasor([points[a], points[b]])), error


def lock_pair(charges):
    """The two runs to interpolate zero net charge between: of the pairs whose charges have
    opposite signs, the one whose larger charge is smallest; with no such pair, the last two."""
    if len(charges) < 2:
        raise spice.BenchError("lock_pair: fewer than two runs")
    pairs = [(max(abs(charges[i]), abs(charges[j])), i, j) for i in range(len(charges))
             for j in range(i + 1, len(charges)) if charges[i] * charges[j] < 0]
    if not pairs:
        return len(charges) - 2, len(charges) - 1
    _, i, j = min(pairs)
    return i, j


def spur_run(c, slope):
    """Reference spur: VCTRL's tone at the reference rate at lock, through the ring's gain."""
    vdd = c["vdd"]
    kvco = ring_gain(c)
    rows = []
    for k, dv in enumerate(LOCK_LEVELS):
        vctrl = vdd / 2 + dv
        spice.note(f"pump {c['name']}: lock at VCTRL {vctrl:.2f} V ({k + 1} of {len(LOCK_LEVELS)})")
        tone, offset = lock_ripple(c, vctrl, slope, f"{k}")
        spur = measure.spur_dbc_ripple(tone, kvco, 1 / PERIOD)
        spice.note(f"lock at {vctrl:.2f} V: static phase error {offset * 1e12:+.2f} ps, tone {tone * 1e6:.3f} uV, "
                   f"spur {spur:.1f} dBc at {kvco / 1e6:.1f} MHz/V")
        rows.append((vctrl, spur))
    spur, at = measure.worst(rows, "max")
    spice.note(f"reference spur largest at VCTRL {at:.2f} V (the ring's gain, detector, pump and filter)")
    spice.figure("ref_spur_dbc", spur)


def worst_mismatch(v, diff, iup, idn):
    """Largest |Iup - Idn| over the mean of Iup and Idn, in percent, and the VCTRL where it falls.
    diff is the current into VCTRL, iup and idn the up and down switch currents of the same sweep;
    a current of the wrong sign, a garbled value or a diff that the switch currents don't explain
    raises (a probe on the wrong device or a swapped sign)."""
    v, diff, iup, idn = (np.asarray(x, float) for x in (v, diff, iup, idn))
    if len(v) < 2 or not (len(v) == len(diff) == len(iup) == len(idn)):
        raise spice.BenchError("mismatch: the sweeps are empty or of unequal length")
    if not all(np.all(np.isfinite(x)) for x in (v, diff, iup, idn)):
        raise spice.BenchError("mismatch: a garbled value in the sweep")
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise spice.BenchError("mismatch: a switch current has the wrong sign")
    mean = 0.5 * (iup + idn)
    check = np.max(np.abs(diff - (iup - idn)) / mean) * 100
    if check > 0.5:
        raise spice.BenchError(f"mismatch: Iup - Idn from the switches and into VCTRL differ by {check:.2f}% of Icp")
    mis = np.abs(diff) / mean * 100
    k = int(np.argmax(mis))
    return float(mis[k]), float(v[k]), float(diff[k]), float(mean[k]), float(check)


def flag_sweep(name, node, lo, hi, level, edge):
    """Control lines of a flag's threshold sweep: FLAG_COARSE steps over lo..hi, then FLAG_FINE steps
    over the coarse step that holds the crossing, on the same grid from lo. A sweep with no crossing
    fails its meas, and the fine sweep's bounds then stop the deck."""
    return [f"dc vvc {lo:.3f} {hi:.3f} {FLAG_COARSE}", f"wrdata {name}_coarse.txt v({node})",
            f"meas dc {name}_x when v({node})={level:.4g} {edge}=1",
            f"let {name}_a = {lo:.3f} + floor(({name}_x - {lo:.3f}) / {FLAG_COARSE}) * {FLAG_COARSE}",
            f"let {name}_b = {name}_a + {FLAG_COARSE}",
            f"dc vvc $&{name}_a $&{name}_b {FLAG_FINE}", f"wrdata {name}.txt v({node})"]


def flag_threshold(coarse, fine, level, rising):
    """A flag's threshold: the one crossing of level in the fine sweep, which must lie inside it and
    agree with the coarse sweep's one crossing to a coarse step. Each sweep is (input, (output,))
    from wrdata; the flag must switch exactly once, the right way, over the coarse range."""
    crossings = []
    for what, (x, (y,)) in (("coarse", coarse), ("fine", fine)):
        x, y = np.asarray(x, float), np.asarray(y, float)
        if len(x) < 3 or x.shape != y.shape or not np.all(np.isfinite(y)) or np.any(np.diff(x) <= 0):
            raise spice.BenchError(f"flags: the {what} sweep is garbled")
        found = spice.crossings(x, y, level, rising)
        if len(found) != 1:
            raise spice.BenchError(f"flags: the output crosses {len(found)} times over the {what} sweep")
        if (y[0] > level) == rising or (y[-1] > level) != rising:
            raise spice.BenchError(f"flags: the output has the wrong sense at the ends of the {what} sweep")
        crossings.append(found[0])
    step = coarse[0][1] - coarse[0][0]
    if abs(crossings[1] - crossings[0]) > step:
        raise spice.BenchError("flags: the fine and coarse sweeps cross apart")
    return float(crossings[1])


def raw_voltages(path):
    """Node voltages of an operating point from an ngspice ascii raw file, by node name. A
    device's internal nodes (its name, # and a suffix) are left out, since a nodeset can't hold
    them; a file with no node voltages, or with fewer values than variables, fails."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
        first, last = lines.index("Variables:"), lines.index("Values:")
    except (OSError, ValueError) as e:
        raise spice.BenchError(f"{path}: no operating point ({e})") from e
    names = [line.split()[1] for line in lines[first + 1:last] if line.strip()]
    words = " ".join(lines[last + 1:]).split()
    try:
        values = [float(x) for x in words[1:len(names) + 1]]
    except ValueError as e:
        raise spice.BenchError(f"{path}: a garbled value ({e})") from e
    if len(values) != len(names):
        raise spice.BenchError(f"{path}: {len(values)} values for {len(names)} variables")
    nodes = {n[2:-1]: v for n, v in zip(names, values) if n.startswith("v(") and not re.search(r"#\w", n)}
    if not nodes or not all(np.isfinite(v) for v in nodes.values()):
        raise spice.BenchError(f"{path}: no node voltages, or one that is not finite")
    return nodes


def nodeset_lines(nodes):
    """A .nodeset card for each node voltage."""
    return "".join(f".nodeset v({n})={v:.9g}\n" for n, v in nodes.items())


def pump_lines(vdd, up, down, code):
    """Control lines that set UP and DN (on or off) and the current code."""
    lines = [f"alter vup_in dc={vdd * up}", f"alter vupb_in dc={vdd * (1 - up)}",
             f"alter vdn_in dc={vdd * down}", f"alter vdnb_in dc={vdd * (1 - down)}"]
    return lines + [f"alter vicp{i} dc={vdd * ((code >> i) & 1)}" for i in range(4)]


def dc_deck(vdd, title, head, control):
    return spice.deck_head(f"pump: {title}") + spice.drivers() + head + f"""Vdd vdd 0 {vdd}
XBIAS iref irvco vdd 0 bias
""" + "".join(f"Xd{n} {n}_in {n} vdd 0 ctl_drv\n" for n in CONTROLS + ["up", "upb", "dn", "dnb"]) + f"""Vvc vc 0 {vdd / 2}
Vvz vz 0 {vdd / 2}
XCP up upb dn dnb icp3 icp2 icp1 icp0 frz pre1 pre0 iref vc vz vhi vlo vdd 0 cp
* a consumer's unit on IREF, drain at VDD/2
Vprobe pd 0 {vdd / 2}
XPROBE pd iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + controls(vdd, 0) + f"Vup_in up_in 0 0\nVupb_in upb_in 0 {vdd}\nVdn_in dn_in 0 0\nVdnb_in dnb_in 0 {vdd}\n" + f"""
.control
{chr(10).join(control)}
quit
.endc
.end
"""


def dc_run(c, sample=False):
    """VCTRL swept over the control window with UP and DN both on, at every code: Iup - Idn into
    VCTRL and each switch's current. Outside a mismatch sample also the flags' thresholds and the
    preset gate's leakage into C1 with the preset released."""
    vdd = c["vdd"]
    lo, hi = 0.4, round(vdd - 0.4, 3)
    up_id = "@m.xcp.xmsu.msky130_fd_pr__pfet_01v8[id]"
    dn_id = "@m.xcp.xmsd.msky130_fd_pr__nfet_01v8[id]"
    d = spice.run_dir()

    # The operating point, the flags and the leakage, each point through gmin stepping as before (a
    # seeded sweep moved the flags' thresholds by up to 0.2 uV), then the seed of the code sweeps.
    # A sweep whose first point fails its own Newton goes through gmin stepping there, and from such
    # a point the next points fail too (the off units' cascode sources and the dump follower's idle
    # half sit in subthreshold), so the code sweeps start from a nodeset of this seed: UP and DN on
    # at the loop's code.
    lines = ["op", "let iprobe = -i(vprobe)", 'echo "iprobe = $&iprobe"']
    if not sample:
        lines += ["save i(vvz) v(vhi) v(vlo)"] + pump_lines(vdd, 0, 0, 15)
        lines += [*flag_sweep("flagh", "vhi", vdd / 2 + 0.2, vdd / 2 + 0.5, vdd / 2, "rise"),
                  *flag_sweep("flagl", "vlo", vdd / 2 - 0.5, vdd / 2 - 0.2, vdd / 2, "fall"),
                  f"alter vvc dc={vdd / 2}", f"dc vvz {lo} {hi} 0.05", "wrdata leak.txt i(vvz)"]
    lines += ["save all"] + pump_lines(vdd, 1, 1, CODE) + ["op", "set filetype=ascii", "write seed.raw all"]
    head = "* every point that fails its own Newton goes to gmin stepping at once\n.option noopiter\n"
    logs = [spice.run(dc_deck(vdd, "operating point, flags, preset leakage and a seed", head, lines), "dc_flags")]
    m = spice.measures(logs[0], ["iprobe"])
    seed = nodeset_lines(raw_voltages(os.path.join(d, "seed.raw")))

    # code sweeps from the seed
    lines = [f"save i(vvc) {up_id} {dn_id}"]
    for code in range(16):
        lines += pump_lines(vdd, 1, 1, code)[4 if code else 0:]
        lines += [f"echo pump dc: code {code} of 16", f"dc vvc {lo} {hi} {MATCH_STEP}",
                  f"wrdata both{code}.txt i(vvc) {up_id} {dn_id}"]
    logs.append(spice.run(dc_deck(vdd, "DC currents and mismatch", seed, lines), "dc"))
    falls = sum(log.count("Starting dynamic gmin stepping") for log in logs)

    worst, worst_at, check = 0.0, None, 0.0
    icp = {}
    for code in range(16):
        v, (diff, iup, idn) = spice.wrdata(os.path.join(d, f"both{code}.txt"))
        mis, at, a, b, agree = worst_mismatch(v, diff, iup, idn)
        check = max(check, agree)
        if worst_at is None or mis > worst:
            worst, worst_at = mis, (code, at, a, b)
        icp[code] = float(np.interp(vdd / 2, v, 0.5 * (iup + idn))) * 1e6
    spice.note("icp (uA) by code at VDD/2: " + " ".join(f"{k}:{v:.1f}" for k, v in icp.items()))
    code, v, a, b = worst_at
    spice.note(f"worst mismatch at code {code}, VCTRL {v:.2f} V: Iup - Idn {a * 1e9:+.1f} nA of {b * 1e6:.2f} uA; "
               f"switch currents explain the current into VCTRL within {check:.3f}% of Icp; "
               f"{falls} gmin-stepping fallbacks in the DC decks")
    spice.figure("mismatch_pct", worst)
    if sample:
        return
    spice.figure("iref_ua", m["iprobe"] * 1e6)
    spice.figure("icp_ua_min", icp[0])
    spice.figure("icp_ua_max", icp[15])
    th = flag_threshold(*(spice.wrdata(os.path.join(d, f"flagh{k}.txt")) for k in ("_coarse", "")), vdd / 2, True)
    tl = flag_threshold(*(spice.wrdata(os.path.join(d, f"flagl{k}.txt")) for k in ("_coarse", "")), vdd / 2, False)
    spice.figure("vhi_err_mv", (th - (vdd / 2 + 0.35)) * 1e3)
    spice.figure("vlo_err_mv", (tl - (vdd / 2 - 0.35)) * 1e3)
    vz, (iz,) = spice.wrdata(os.path.join(d, "leak.txt"))
    spice.figure("vz_leak_pa", np.max(np.abs(iz)) * 1e12)


def frz_run(c):
    """VCTRL at mid, REF leading FB by 2 ns (code 15): 300 ns frozen, then 100 ns free."""
    vdd = c["vdd"]
    t0, lead, hold, free = 5e-9, 2e-9, 300e-9, 100e-9
    tf = t0 + hold
    tstop = tf + free
    rises = [t0 + k * PERIOD for k in range(int((tstop - t0) / PERIOD) + 1)]
    deck = spice.deck_head("pump: freeze hold") + core(vdd) + controls(vdd, 15, frz=None) + \
        pwl("frz", "frz_in", [(0, vdd), (tf, vdd), (tf + EDGE, 0)]) + \
        pwl("ref", "ref_in", clock_edges(vdd, rises, PERIOD / 2)) + \
        pwl("fb", "fb_in", clock_edges(vdd, [r + lead for r in rises], PERIOD / 2)) + f"""
.ic v(vc)={vdd / 2} v(vz)={vdd / 2}
.control
tran 20p {tstop:g} 0 200p
meas tran va find v(vc) at={t0:g}
meas tran vb find v(vc) at={tf:g}
meas tran vlast find v(vc) at={tstop:g}
quit
.endc
.end
"""
    log = spice.run(deck, "frz")
    m = spice.measures(log, ["va", "vb", "vlast"])
    spice.figure("frz_drift_mv", abs(m["vb"] - m["va"]) * 1e3)
    spice.figure("frz_free_mv", (m["vlast"] - m["vb"]) * 1e3)


def pre_run(c):
    """Filter from 0 V, frozen: PRE = 01, 11, 01 for 400 ns each, then released for 500 ns."""
    vdd = c["vdd"]
    t1, span = 20e-9, 400e-9
    t2, t3, t4 = t1 + span, t1 + 2 * span, t1 + 3 * span
    tstop = t4 + 500e-9
    deck = spice.deck_head("pump: preset levels and settling") + core(vdd) + \
        controls(vdd, CODE, frz=1, pre0=None, pre1=None) + \
        pwl("pre0", "pre0_in", [(0, 0), (t1, 0), (t1 + EDGE, vdd), (t4, vdd), (t4 + EDGE, 0)]) + \
        pwl("pre1", "pre1_in", [(0, 0), (t2, 0), (t2 + EDGE, vdd), (t3, vdd), (t3 + EDGE, 0)]) + \
        "Vref ref_in 0 0\nVfb fb_in 0 0\n" + f"""
.ic v(vc)=0 v(vz)=0
.control
tran 0.5n {tstop:g} 0 1n
wrdata pre.txt v(vc) v(vz)
quit
.endc
.end
"""
    spice.run(deck, "pre")
    t, (vc, vz) = spice.wrdata(os.path.join(spice.run_dir(), "pre.txt"))
    settle = []
    for a, b, what in ((t1, t2, "0 V to mid"), (t2, t3, "mid to mid + 0.4 V"), (t3, t4, "back to mid")):
        s = max(settle_time(t, vc, a, b, 0.010), settle_time(t, vz, a, b, 0.010))
        spice.note(f"preset {what}: VCTRL and C1 within 10 mV after {s * 1e9:.1f} ns")
        settle.append(s)
    vmid = np.interp(t2, t, vc)
    vhigh = np.interp(t3, t, vc)
    before = np.interp(t4, t, vz)
    step = np.interp(t4 + 20e-9, t, vz) - before
    drift = np.interp(tstop, t, vz) - np.interp(t4 + 20e-9, t, vz)
    spice.figure("preset_settle_ns", max(settle) * 1e9)
    spice.figure("pre_mid_err_mv", (vmid - vdd / 2) * 1e3)
    spice.figure("pre_high_err_mv", (vhigh - (vdd / 2 + 0.4)) * 1e3)
    spice.figure("pre_release_step_mv", step * 1e3)
    spice.figure("pre_release_drift_mv", drift * 1e3)


def mismatch_sample():
    """True under a mismatch sample (device mismatch switched on in the corner header). A seed
    without mismatch in the header can't be judged, so it fails."""
    with open(spice.env("HEADER")) as f:
        text = f.read().replace(" ", "").lower()
    on = "mc_mm_switch=1" in text
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    spice.note(f"device mismatch {'on' if on else 'off'} in the corner header (seed {seed})")
    if seed != "none" and not on:
        raise spice.BenchError(f"seed {seed} given but the corner header has no device mismatch")
    return on


def main():
    c = spice.corner()
    spice.note(f"pump {c['name']}: {c['process']}, {c['vdd']} V, {c['temp']} C; IREF from the bias block; {spice.netlists()}")
    if mismatch_sample():
        spice.note(f"pump {c['name']}: mismatch sample, up/down match only (1 of 1)")
        dc_run(c, sample=True)
        return
    slope = []
    parts = [("dc", dc_run), ("pfd", pfd_run), ("timer", timer_figures),
             ("charge", lambda c: slope.append(charge_run(c))), ("spur", lambda c: spur_run(c, slope[0])),
             ("pre", pre_run), ("frz", frz_run)]
    for k, (name, fn) in enumerate(parts):
        spice.note(f"pump {c['name']}: {name} ({k + 1} of {len(parts)})")
        start = os.times()
        fn(c)
        end = os.times()
        spice.note(f"pump {c['name']}: {name} took {end.children_user - start.children_user:.0f} CPU-s of ngspice")


if __name__ == "__main__":
    spice.main(main)
