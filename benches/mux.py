"""Output mux bench: hand-over between REF and the ring, shortest CLK_OUT pulse"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

# Development only: --behav [--only por,ramp] (SIGNOFF_* set by hand) takes the behavioural ring
# of benches/behav and prints notes, never figures
BEHAV = "--behav" in sys.argv[1:]
TREF = 10e-9          # REF period; REF rises (50%) at k*TREF, falls at k*TREF + 5 ns
REF_FALL0 = 5e-9
REF_EDGE = 100e-12
TSTEP = 20e-12        # 50 steps a CKV cycle at 1.0 GHz (trap)
EDGE = 50e-12         # edges of the ideal sources ahead of the drivers
T_TUNE = 30e-9        # tuning runs: 8 periods from the ring's 4th rise (12 rises fit in 30 ns down to
                      # 0.4 GHz, below any band the search visits); shorter where a lower band or an
                      # earlier run bounds the frequency

# Control sources move this much later than their nominal times, so that at the mux's pins they
# keep their phase to REF's falling edge through the drivers (set from the first tuning run)
SHIFT = {"rise": 0.0, "fall": 0.0}


def ring_lines(vdd_node, vctl, band, vdd, out="ckv"):
    """Bias, ring (band bits through the logic's drivers) and the divider on its output."""
    bits = [f"BB{b} b{b}s 0 V={1 if band >> b & 1 else 0}*v({vdd_node})\n"
            f"xdb{b} b{b}s b{b} vddl 0 ctl_drv" for b in range(5)]
    if BEHAV:
        inc = f".include {os.path.join(spice.ROOT, 'benches', 'behav', 'vco_behav.spice')}\n"
        vco = f"xvco vctl b4 b3 b2 b1 b0 iref {out} {vdd_node} 0 vco_behav"
        ic = ""
    else:
        inc = ""
        vco = f"xvco vctl b4 b3 b2 b1 b0 iref {out} {vdd_node} 0 vco"
        ic = f".ic v(xvco.n1)=0 v(xvco.n2)={vdd}"   # kick the ring (as the osc bench does)
    return inc + "\n".join([
        f"xbias ircp iref {vdd_node} 0 bias",
        f"VCT vctl 0 {vctl:.5f}",
        *bits,
        vco,
        f"xdiv {out} {vdd_node} 0 {vdd_node} 0 fb {vdd_node} 0 div",
        ic]) + "\n"


def head(title):
    """The shared deck head, the drivers, and KLU (same solution as the default solver, faster;
    no .noise here)."""
    return spice.deck_head(title) + ".option klu\n" + spice.drivers()


def check_vco_present():
    if BEHAV:
        return
    with open(spice.env("NETLIST")) as f:
        txt = f.read().lower()
    if ".subckt vco " not in txt:
        raise spice.BenchError("the netlist has no .subckt vco (blocks/vco.spice missing?): "
                               "the ring can't be tuned, the switchover row can't run")


# ---------------------------------------------------------------- tuning
def tune_time(f_floor):
    """A tuning run that holds 12 rises of a ring at f_floor or faster."""
    return min(T_TUNE, 12.5 / f_floor) if f_floor else T_TUNE


def ring_freq(c, band, vctl, name, tstop=T_TUNE):
    """The ring's frequency, and the drivers' delays into the mux's REF and SEL pins."""
    vdd = c["vdd"]
    h = vdd / 2
    deck = head(f"mux: tune the ring, band {band}, VCTRL {vctl:.4f}") + f"""
VDDR vddr 0 {vdd}
VDDM vddm 0 {vdd}
VDDL vddl 0 {vdd}
{ring_lines('vddr', vctl, band, vdd)}
* the mux as the ring's load, POR high (CKV side cleared); REF and SEL move once for the delays
Vrefs refs 0 PULSE(0 {vdd} 2n {REF_EDGE:g} {REF_EDGE:g} 4.9n 10n)
xdref refs ref vddl 0 ref_drv
Vsels sels 0 PULSE(0 {vdd} 3n {EDGE:g} {EDGE:g} 4n 20n)
xdsel sels sel vddl 0 ctl_drv
xmux ref ckv sel 0 0 vddm ack out vddm 0 mux
CL out 0 1p
.control
tran {TSTEP:g} {tstop:g} 0 {TSTEP:g}
meas tran tp trig v(ckv) val={h} rise=4 targ v(ckv) val={h} rise=12
meas tran d_ref_r trig v(refs) val={h} rise=1 targ v(ref) val={h} rise=1
meas tran d_ref_f trig v(refs) val={h} fall=1 targ v(ref) val={h} fall=1
meas tran d_ctl_r trig v(sels) val={h} rise=1 targ v(sel) val={h} rise=1
meas tran d_ctl_f trig v(sels) val={h} fall=1 targ v(sel) val={h} fall=1
quit
.endc
.end
"""
    m = spice.measures(spice.run(deck, name), ["tp", "d_ref_r", "d_ref_f", "d_ctl_r", "d_ctl_f"])
    tp = m["tp"] / 8
    if not tp > 0 or min(m[k] for k in ("d_ref_r", "d_ref_f", "d_ctl_r", "d_ctl_f")) <= 0:
        raise spice.BenchError(f"{name}: no ring period or driver delay")
    return 1.0 / tp, m


def tune(c, label):
    """Band by interpolation at mid VCTRL (the map is near a straight line in the band), then VCTRL
    by secant steps to within 0.3% of 1.0 GHz."""
    vdd = c["vdd"]
    mid = round(vdd / 2, 4)
    seen = {}
    delays = None

    def probe(band, vctl, name, f_floor=None):
        nonlocal delays
        print(f"{label}: tune band {band}, VCTRL {vctl:.3f} V")
        try:
            f, m = ring_freq(c, band, vctl, name, tune_time(f_floor))
        except spice.BenchError:
            if not f_floor:
                raise
            # slower than its bound: the whole tuning window
            f, m = ring_freq(c, band, vctl, name)
        delays = delays or m
        return f

    def at_mid(b):
        if b not in seen:
            lower = [seen[k] for k in seen if k < b]
            seen[b] = probe(b, mid, f"tune_b{b}", 0.97 * max(lower) if lower else None)
            spice.note(f"tune: band {b} at VCTRL {mid} V: {seen[b] / 1e9:.4f} GHz")
        return seen[b]

    # the highest band whose mid-VCTRL frequency is at most 1.0 GHz, and the one above it
    at_mid(8)
    at_mid(16)
    for _ in range(10):
        below = [b for b in seen if seen[b] <= 1e9]
        above = [b for b in seen if seen[b] > 1e9]
        lo = max(below) if below else None
        hi = min(above) if above else None
        if (lo is not None and hi == lo + 1) or lo == 31 or hi == 0:
            break
        if lo is not None and hi is not None:
            a, b = lo, hi
        else:
            a, b = sorted(seen, key=lambda k: abs(seen[k] - 1e9))[:2]
        est = a + (1e9 - seen[a]) * (b - a) / (seen[b] - seen[a])
        nxt = int(np.floor(est))
        nxt = min(max(nxt, lo + 1 if lo is not None else 0), hi - 1 if hi is not None else 31)
        at_mid(nxt)
    else:
        raise spice.BenchError("tune: no band brackets 1.0 GHz at mid VCTRL")
    cand = [b for b in (lo, hi) if b is not None]
    band = min(cand, key=lambda b: abs(seen[b] - 1e9))

    # secant on VCTRL inside the control window
    v0, f0 = mid, seen[band]
    v1 = mid + (0.1 if f0 < 1e9 else -0.1)
    f1 = probe(band, v1, "tune_v1", 0.8 * min(f0, 1e9))
    v, f = v1, f1
    for k in range(4):
        if abs(f / 1e9 - 1) < 0.003:
            break
        if f1 == f0:
            raise spice.BenchError("tune: frequency does not move with VCTRL")
        v = v1 + (1e9 - f1) * (v1 - v0) / (f1 - f0)
        v = min(max(v, 0.4), vdd - 0.4)
        f = probe(band, v, f"tune_v{k + 2}", 0.8 * min(f0, f1, 1e9))
        v0, f0, v1, f1 = v1, f1, v, f
    spice.note(f"tune: band {band}, VCTRL {v:.4f} V: {f / 1e9:.4f} GHz")
    if abs(f / 1e9 - 1) > 0.01:
        raise spice.BenchError(f"tune: the ring reaches only {f / 1e9:.4f} GHz near 1.0 GHz")

    # keep the controls' phase to REF's falling edge at the pins
    SHIFT["rise"] = delays["d_ref_f"] - delays["d_ctl_r"]
    SHIFT["fall"] = delays["d_ref_f"] - delays["d_ctl_f"]
    spice.note("drivers: REF {:.0f}/{:.0f} ps, controls {:.0f}/{:.0f} ps (rise/fall)".format(
        *(1e12 * delays[k] for k in ("d_ref_r", "d_ref_f", "d_ctl_r", "d_ctl_f"))))
    return band, v, f


# ---------------------------------------------------------------- stimulus
def pwl_text(events, scale, edge=EDGE):
    """PWL points from [(t, level)] steps (first at t = 0), edges centred on t."""
    pts = [(0.0, events[0][1])]
    for t, lv in events[1:]:
        last = pts[-1][1]
        if lv == last:
            continue
        pts.append((t - edge / 2, last))
        pts.append((t + edge / 2, lv))
    return " ".join(f"{t:.6e} {lv * scale:g}" for t, lv in pts)


def shifted(events):
    """Move each step of a control line by its driver's shift (SHIFT), keeping the first level."""
    out = [events[0]]
    for t, lv in events[1:]:
        out.append((t + SHIFT["rise" if lv > out[-1][1] else "fall"], lv))
    return out


def pwl(events, name, shift=True):
    """A control line from the logic: a step list at the supply's level, through ctl_drv."""
    events = shifted(events) if shift else events
    return (f"V{name}n {name}n 0 pwl({pwl_text(events, 1)})\n"
            f"B{name} {name}s 0 V=v({name}n)*v(vddl)\n"
            f"xd{name} {name}s {name} vddl 0 ctl_drv\n")


def ref_pwl(tstop, stops=()):
    """REF: 100 MHz, 100 ps edges, rising (50%) at k*TREF, falling at k*TREF + 5 ns, through the
    reference's buffer. stops = [(t_from, t_to, level)]: no edge in [t_from, t_to), REF held at
    level (t_from is chosen where REF already is at that level, t_to at a nominal edge that
    leaves it)."""
    ev = [(0.0, 0)]
    k = 0
    while k * TREF < tstop:
        for te, lv in ((k * TREF, 1), (k * TREF + 5e-9, 0)):
            if k == 0 and lv == 1:
                te = 0.2e-9
            if any(a <= te < b for a, b, _ in stops):
                continue
            ev.append((te, lv))
        k += 1
    for a, b, lv in stops:
        ev.append((a, lv))
    ev.sort()
    clean = [ev[0]]
    for t, lv in ev[1:]:
        if lv != clean[-1][1]:
            clean.append((t, lv))
    return (f"Vrefn refn 0 pwl({pwl_text(clean, 1, REF_EDGE)})\n"
            f"Bref refs 0 V=v(refn)*v(vddl)\n"
            f"xdref refs ref vddl 0 ref_drv\n")


def circuit(c, band, vctl, ramp=None, stop_ckv=False):
    """Supplies, the ring with the divider on its output, the mux into 1 pF and ACK into a kit
    gate as the logic's input. stop_ckv puts the kit's clock gates between ring and mux, so CKV
    can be stopped high or low without a glitch (lines runh and runl)."""
    vdd = c["vdd"]
    names = ("VDDR vddr", "VDDM vddm", "VDDL vddl")
    if ramp:
        txt = "".join(f"{n} 0 pwl(0 0 {ramp:g} {vdd})\n" for n in names)
    else:
        txt = "".join(f"{n} 0 {vdd}\n" for n in names)
    if stop_ckv:
        txt += ring_lines("vddr", vctl, band, vdd, out="ckvr")
        txt += "xstop ckvr ckv runl runh vddl 0 ckv_stop\n"
    else:
        txt += ring_lines("vddr", vctl, band, vdd)
    txt += """xmux ref ckv sel rstref rstckv por ack out vddm 0 mux
CL out 0 1p
xack ack ackl vddl 0 ctl_drv
"""
    return txt


def run_deck(c, name, body, tstop, title):
    deck = head(f"mux: {title}") + body + f"""
.control
tran {TSTEP:g} {tstop:g} 0 {TSTEP:g}
wrdata {name}.dat v(out) v(ckv) i(vddm) v(vddm) v(ack)
quit
.endc
.end
"""
    spice.run(deck, name)
    path = os.path.join(spice.run_dir(), name + ".dat")
    t, (out, ckv, imux, vsup, ack) = spice.wrdata(path)
    os.remove(path)   # waveforms are not kept
    return dict(t=t, out=out, ckv=ckv, i=imux, vdd=vsup, ack=ack)


# ---------------------------------------------------------------- analysis
def pulses(w, t0, t1, vmin=None):
    """CLK_OUT pulses (start, width, 'high'/'low') that start inside [t0, t1) and end, at 50% of
    the supply at that instant; with vmin, only while the supply is above vmin."""
    t, s = w["t"], w["vdd"]
    x = w["out"] - s / 2
    every = measure.pulses(measure.edges(t, x, 0.0, rising=True), measure.edges(t, x, 0.0, rising=False))
    return [p for p in every
            if t0 <= p[0] < t1 and (vmin is None or np.interp(p[0], t, s) >= vmin)]


def outcome(w, t_end, vdd):
    """Who drives CLK_OUT over the 10 ns before t_end: 'ckv', 'ref', or 'none'; and ACK."""
    t, v = w["t"], w["out"]
    r = measure.edges(t, v, vdd / 2, rising=True)
    n = int(np.sum((r > t_end - 10.5e-9) & (r <= t_end)))
    ack = np.interp(t_end, t, w["ack"]) > vdd / 2
    who = "ckv" if n >= 8 else ("ref" if 1 <= n <= 2 else "none")
    return who, ack, n


class Cases:
    def __init__(self, vdd):
        self.vdd = vdd
        self.rows = []

    def add(self, deck, label, w, t0, t1, expect, vmin=None):
        p = pulses(w, t0, t1, vmin)
        if not p:
            raise spice.BenchError(f"{deck} {label}: no CLK_OUT pulse in the case")
        width, start = measure.worst([(q[0], q[1]) for q in p], "min")
        kind = next(q[2] for q in p if q[0] == start)
        who, ack, n = outcome(w, t1, self.vdd)
        ok = who == expect and ack == (expect == "ckv")
        spice.note(f"{deck:7s} {label:34s} min {width * 1e12:8.1f} ps ({kind} at {start * 1e9:8.3f} ns)"
                   f"  ends on {who} ({n} rises), ACK {int(ack)}")
        if not ok:
            raise spice.BenchError(f"{deck} {label}: CLK_OUT ends on {who} with ACK {int(ack)}, "
                                   f"expected {expect}")
        self.rows.append((f"{deck}: {label}", width))


def high_times(t, v, thr, t0, t1):
    """High times of v at thr for the pulses wholly inside [t0, t1]."""
    r = measure.edges(t, v, thr, rising=True)
    f = measure.edges(t, v, thr, rising=False)
    r = r[(r >= t0) & (r <= t1)]
    f = f[(f >= t0) & (f <= t1)]
    return measure.high_times(r, f)


# ---------------------------------------------------------------- decks
def next_ref_fall(t):
    """The first nominal REF fall (50%) at or after t."""
    return REF_FALL0 + np.ceil((t - REF_FALL0) / TREF - 1e-9) * TREF


# A hand-over, either way, is done within two falling edges of the clock that lets go plus two of
# the one that joins (at most 22.5 ns with REF at 100 MHz); its outcome is then read over 10 ns.
GAP_UP = 35e-9        # SEL 0 -> 1 to the next case: REF lets go (<= 20 ns), CKV joins, 10 ns of CKV
GAP_DOWN = 32e-9      # SEL 1 -> 0 to the next case: CKV lets go, REF joins (<= 22.5 ns), a REF rise
T_DUTY = 20e-9        # the last SEL 0 -> 1 case runs this much longer: duty, power, frequency


def deck_select(c, band, vctl, cases):
    """SEL 0 -> 1 five times (-20 ps, 0, +20 ps, 2.5 ns and 6.25 ns from a REF fall, where the REF
    side samples it) and 1 -> 0 five times (3/8 of a CKV cycle apart, where the CKV side samples
    it); then duty, frequency and power on the ring."""
    vdd = c["vdd"]
    up = [-0.02e-9, 0.0, 0.02e-9, 2.5e-9, 6.25e-9]          # from a REF fall (the REF side samples)
    down = [k * 1.375e-9 for k in range(5)]                  # 3/8 of a CKV cycle apart
    t = 30e-9                                                # POR until 15 ns; REF drives by then
    times, dirs = [], []
    for k in range(5):
        for d, off, gap in ((1, up[k], GAP_UP), (0, down[k], GAP_DOWN)):
            tj = next_ref_fall(t - off) + off      # the first such phase once the last case is done
            times.append(tj)
            dirs.append(d)
            t = tj + gap
    # the last case goes 0 -> 1 and stays on the ring for the duty window
    times.append(next_ref_fall(t - up[3]) + up[3])
    dirs.append(1)
    tstop = times[-1] + GAP_UP + T_DUTY
    sel = [(0.0, 0)] + [(tj, d) for tj, d in zip(times, dirs)]
    body = circuit(c, band, vctl) + ref_pwl(tstop) + pwl(sel, "sel") + \
        pwl([(0.0, 1), (15e-9, 0)], "por") + pwl([(0.0, 0)], "rstref") + pwl([(0.0, 0)], "rstckv")
    w = run_deck(c, "select", body, tstop, "SEL toggled at swept phases")
    ends = times[1:] + [tstop]
    for j, tj in enumerate(times):
        d = "0->1" if dirs[j] else "1->0"
        rel = (tj - REF_FALL0) % TREF
        rel = rel - TREF if rel > TREF - 0.1e-9 else rel
        cases.add("select", f"SEL {d} at REF fall {rel * 1e9:+.3f} ns", w, tj, ends[j],
                  "ckv" if dirs[j] else "ref")
    # the ring drives CLK_OUT over the last T_DUTY - 1 ns: duty, power and frequency there
    a, b = tstop - T_DUTY, tstop - 1e-9
    if np.min(w["ack"][(w["t"] >= a) & (w["t"] <= b)]) < vdd / 2:
        raise spice.BenchError("select: ACK is not high over the duty and power window")
    t = w["t"]
    hc = high_times(t, w["ckv"], vdd / 2, a, b)
    ho = high_times(t, w["out"], vdd / 2, a + 0.4e-9, b + 0.4e-9)
    if len(hc) < 15 or len(ho) < 15:
        raise spice.BenchError("select: too few ring cycles for duty and power")
    r = measure.edges(t, w["ckv"], vdd / 2, rising=True)
    r = r[(r >= a) & (r <= b)]
    fck = measure.frequency(r)
    m = (t >= r[0]) & (t <= r[-1])
    p = vdd * np.trapezoid(-w["i"][m], t[m]) / (r[-1] - r[0])
    dist = hc.mean() - ho.mean()
    spice.note(f"select: ring {fck / 1e9:.4f} GHz, CKV high {hc.mean() * 1e12:.1f} ps, "
               f"CLK_OUT high {ho.mean() * 1e12:.1f} ps (mux narrows it by {dist * 1e12:.1f} ps)")
    return fck, abs(dist), p


def deck_por(c, band, vctl, cases):
    """POR asserted at 4 phases of REF while the ring drives CLK_OUT, released 30 ns later; once
    more while REF drives."""
    t0 = 45e-9            # POR until 15 ns with SEL = 1: the ring drives by about 37 ns
    t_on, t_off = 30e-9, 35e-9    # POR high (REF takes over), then low (the ring takes over)
    ev_por = [(0.0, 1), (15e-9, 0)]
    ev_sel = [(0.0, 1)]
    marks = []
    for k in range(4):
        ta = t0 + k * (t_on + t_off + 2.53e-9)     # 2.53 ns further into the REF period each time
        ev_por += [(ta, 1), (ta + t_on, 0)]
        marks.append((ta, f"POR on CKV at REF rise +{((ta + 1e-12) % TREF) * 1e9:.3f} ns"))
    # once while REF drives: SEL -> 0 first, then a POR pulse, then SEL -> 1
    tq = ta + t_on + t_off
    ev_sel += [(tq, 0), (tq + 55e-9, 1)]
    ev_por += [(tq + 30e-9, 1), (tq + 40e-9, 0)]
    tstop = tq + 55e-9 + GAP_UP
    body = circuit(c, band, vctl) + ref_pwl(tstop) + pwl(ev_sel, "sel") + pwl(ev_por, "por") + \
        pwl([(0.0, 0)], "rstref") + pwl([(0.0, 0)], "rstckv")
    w = run_deck(c, "por", body, tstop, "POR asserted and released")
    nxt = [m[0] for m in marks[1:]] + [tq]
    for (ta, lab), te in zip(marks, nxt):
        cases.add("por", lab + " (assert)", w, ta, ta + t_on, "ref")
        cases.add("por", lab + " (release)", w, ta + t_on, te, "ckv")
    cases.add("por", "POR while on REF (SEL 0)", w, tq, tq + 55e-9, "ref")
    cases.add("por", "SEL -> 1 after it", w, tq + 55e-9, tstop, "ckv")


def deck_ramp(c, band, vctl, cases):
    """Every supply from 0 V in 100 ns with POR high and SEL = 1; pulses count once the supply is
    above 95%, at 50% of the supply at that instant. POR falls at 400 ns."""
    vdd = c["vdd"]
    # the bias and the ring start as the supply comes up and settle some 300 ns after the ramp
    # (at ss the ring is still near 0.8 GHz 230 ns after it); POR falls at 400 ns (the logic waits
    # 64 REF cycles anyway, and a slower ring only lengthens the pulses)
    tr, trel = 100e-9, 400e-9
    tstop = trel + GAP_UP
    body = circuit(c, band, vctl, ramp=tr) + ref_pwl(tstop) + pwl([(0.0, 1)], "sel") + \
        pwl([(0.0, 1), (trel, 0)], "por") + pwl([(0.0, 0)], "rstref") + pwl([(0.0, 0)], "rstckv")
    w = run_deck(c, "ramp", body, tstop, "supply ramp with POR high")
    cases.add("ramp", "supply 0 -> VDD in 100 ns, POR high", w, 0.0, trel, "ref", vmin=0.95 * vdd)
    cases.add("ramp", "POR released (SEL 1)", w, trel, tstop, "ckv")


def deck_rstref(c, band, vctl, cases):
    """REF stops high or low 0, 1 or 2 falling edges after SEL -> 1; RSTREF two REF periods after
    REF's last edge; REF comes back, RSTREF falls, SEL -> 0."""
    ev_sel, ev_rr, stops, marks = [(0.0, 0)], [(0.0, 0)], [], []
    t = 30e-9
    for level in (1, 0):
        for n in (0, 1, 2):
            kf = np.ceil((t - REF_FALL0) / TREF)
            ts = REF_FALL0 + kf * TREF + 2.5e-9          # SEL -> 1 in REF's low phase
            fall_n = REF_FALL0 + (kf + n) * TREF - 0.05e-9   # start of the n-th fall after ts
            if level == 0:
                t_stop = fall_n + 1e-9 if n > 0 else ts   # stays low from here
                last = fall_n if n > 0 else ts - 2.5e-9
            else:
                rise = (kf + n + 1) * TREF              # the rise after the n-th fall: stays high
                t_stop = rise + 1e-9
                last = rise
            t_rr = last + 2 * TREF
            # REF resumes on a nominal edge leaving the stop level (a fall after a high stop, a
            # rise after a low one), once the ring has had time to take over and show it
            t_back = np.ceil((t_rr + 8e-9) / TREF) * TREF + (5e-9 if level else 0.0)
            stops.append((t_stop, t_back, float(level)))
            ev_sel += [(ts, 1), (t_back + 6e-9, 0)]
            ev_rr += [(t_rr, 1), (t_back + 3e-9, 0)]
            marks.append((ts, t_rr, t_back + 6e-9,
                          f"REF stops {'high' if level else 'low'} {n} falls after SEL"))
            t = t_back + 6e-9 + GAP_DOWN
    tstop = t
    body = circuit(c, band, vctl) + ref_pwl(tstop, stops) + pwl(ev_sel, "sel") + \
        pwl([(0.0, 1), (15e-9, 0)], "por") + pwl(ev_rr, "rstref") + pwl([(0.0, 0)], "rstckv")
    w = run_deck(c, "rstref", body, tstop, "RSTREF with REF stopped")
    ends = [m[0] for m in marks[1:]] + [tstop]
    for (ts, t_rr, t_sel0, lab), te in zip(marks, ends):
        cases.add("rstref", lab, w, ts, t_sel0, "ckv")
        cases.add("rstref", lab + ", back to REF", w, t_sel0, te, "ref")


def deck_rstckv(c, band, vctl, cases):
    """On the ring, CKV stops high or low (the kit's clock gates); 15 ns later RSTCKV and SEL -> 0;
    CKV comes back, RSTCKV falls, SEL -> 1 (two phases against REF)."""
    t_dead, t_ref, t_ret = 15e-9, 35e-9, 5e-9   # CKV stopped -> RSTCKV; -> CKV back; -> SEL 1
    ev_sel, ev_rc, ev_h, ev_l, marks = [(0.0, 1)], [(0.0, 0)], [(0.0, 1)], [(0.0, 1)], []
    t = 45e-9                                   # POR until 15 ns with SEL = 1: the ring drives
    for level in (1, 0):
        for ph in (0.0, 5.3e-9):
            trc = np.ceil((t + t_dead) / TREF) * TREF + ph   # RSTCKV at REF rise + ph
            ts = trc - t_dead
            t_sel1 = trc + t_ref
            (ev_h if level else ev_l).extend([(ts, 0), (t_sel1 - t_ret, 1)])
            ev_rc += [(trc, 1), (t_sel1 - 2e-9, 0)]
            ev_sel += [(trc, 0), (t_sel1, 1)]
            marks.append((ts, t_sel1, f"CKV stops {'high' if level else 'low'}, "
                          f"RSTCKV at REF rise +{((trc + 1e-12) % TREF) * 1e9:.2f} ns"))
            t = t_sel1 + GAP_UP
    tstop = t
    body = circuit(c, band, vctl, stop_ckv=True) + ref_pwl(tstop) + \
        pwl(ev_h, "runh", shift=False) + pwl(ev_l, "runl", shift=False) + pwl(ev_sel, "sel") + pwl([(0.0, 1), (15e-9, 0)], "por") + pwl([(0.0, 0)], "rstref") + \
        pwl(ev_rc, "rstckv")
    w = run_deck(c, "rstckv", body, tstop, "RSTCKV with CKV stopped")
    vdd = c["vdd"]
    # check the stop: no CKV edge at the mux, at the stop level
    for (ts, t_back, lab) in marks:
        a, b = ts + 2e-9, t_back - t_ret - 1e-9
        m = (w["t"] >= a) & (w["t"] <= b)
        lv = w["ckv"][m]
        want_high = "high" in lab
        if (want_high and lv.min() < 0.9 * vdd) or (not want_high and lv.max() > 0.1 * vdd):
            raise spice.BenchError(f"rstckv {lab}: CKV at the mux did not stop as asked")
    ends = [m[0] for m in marks[1:]] + [tstop]
    for (ts, t_back, lab), te in zip(marks, ends):
        cases.add("rstckv", lab, w, ts, t_back, "ref")
        cases.add("rstckv", lab + ", back to CKV", w, t_back, te, "ckv")


def main():
    c = spice.corner()
    label = f"mux {c['name']}"
    spice.note(f"{label}: figures from the schematic (transistors with wire loads)")
    check_vco_present()
    band, vctl, f = tune(c, label)
    cases = Cases(c["vdd"])
    only = sys.argv[sys.argv.index("--only") + 1].split(",") if BEHAV and "--only" in sys.argv else None
    fck = dist = p = float("nan")
    for name, fn in (("select", deck_select), ("por", deck_por), ("ramp", deck_ramp),
                     ("rstref", deck_rstref), ("rstckv", deck_rstckv)):
        if only is None or name in only:
            print(f"{label}: deck {name}, {len(cases.rows)} cases so far")
            sys.stdout.flush()
            got = fn(c, band, vctl, cases)
            if name == "select":
                fck, dist, p = got
    shortest, where = measure.worst([(r[0], r[1]) for r in cases.rows], "min")
    spice.note(f"shortest pulse: {shortest * 1e12:.1f} ps in {where}")
    vals = [("min_pulse_ps", shortest * 1e12), ("duty_dist_ps", dist * 1e12),
            ("power_mw_1g", p * 1e3), ("cases", len(cases.rows)), ("ckv_ghz", fck / 1e9)]
    for name, v in vals:
        if BEHAV:
            spice.note(f"(behavioural ring, not a figure) {name}: {v:.6g}")
        else:
            spice.figure(name, v)


if __name__ == "__main__":
    spice.main(main)
