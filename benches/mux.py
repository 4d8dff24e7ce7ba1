"""Bench mux: the output multiplexer handing CLK_OUT between REF and the ring, shortest pulse.

Cells mux, vco, bias. CLK_OUT drives 1 pF. REF is 100 MHz (100 ps edges, ideal, scaled to the mux
supply). CKV is the ring (blocks/vco.spice with the real bias) tuned to 1.0 GHz at the corner:
  tune   a binary search over the band code at VCTRL = VDD/2 (five short runs), then VCTRL in that
         band by secant steps until the ring is within 0.3% of 1.0 GHz. The ring carries the mux's
         clock pin and 15 fF for the divider's input in every run.
Then five decks, each a string of cases one after another (the state of one case is where the next
starts; each case starts once the previous hand-over is done and has shown its outcome). SEL, POR,
RSTREF, RSTCKV and REF are ideal, 50 ps edges (REF 100 ps):
  select  SEL toggled 0 -> 1 five times (at -20 ps, 0, +20 ps, +2.5 ns and +6.25 ns from a REF fall,
          where the REF side samples it) and 1 -> 0 five times (in steps of 3/8 of a CKV cycle from a
          REF fall, where the CKV side samples it).
  por     POR asserted at 4 phases over the REF period while the ring drives CLK_OUT (SEL = 1) and
          released 30 ns later (REF takes over, then the ring again); once more while REF drives
          (SEL = 0).
  ramp    both supplies ramp from 0 V over 100 ns with POR high and SEL = 1; POR falls at 400 ns
          and CLK_OUT goes to the ring. Pulses count once the supply is above 95% of its value,
          measured at 50% of the supply at that instant.
  rstref  SEL -> 1, then REF stops high or low 0, 1 or 2 REF falling edges later; RSTREF rises two
          REF periods after REF's last edge; REF comes back, RSTREF falls, SEL -> 0 (6 cases).
  rstckv  on the ring, CKV stops high or low (an ideal copy of the ring's output that freezes on a
          ring edge, through XSPICE flops with every delay set); 15 ns later RSTCKV rises and SEL -> 0;
          then CKV comes back, RSTCKV falls, SEL -> 1 (4 cases, two phases against REF).
Each case is also checked for its outcome (who drives CLK_OUT at its end, and ACK): a mux that does
not hand over fails the bench rather than passing on pulse width.
CPU: every deck uses KLU (the same solution, about 15% faster); steps stay at 20 ps (50 a cycle).
The cases (43) are those of the first bench (52 cases, 13 to 15 CPU-minutes a corner) with fewer
redundant SEL and POR phases and the idle time between cases cut to what each hand-over needs.

Figures:
  min_pulse_ps   shortest CLK_OUT pulse, high or low, at 50% of VDD, over every case (switchover)
  duty_dist_ps   |mean CLK_OUT high time - mean CKV high time| while the ring drives CLK_OUT
  power_mw_1g    the mux block's own supply (flops, gates, buffer into 1 pF) on the ring at 1.0 GHz
  cases          the number of cases run
  ckv_ghz        the tuned ring's frequency in the select deck
Development only: `python3 benches/mux.py --behav [--only por,ramp]` (with SIGNOFF_* set by hand)
uses the behavioural ring benches/behav/vco_behav.spice and prints notes, never figures.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

BEHAV = "--behav" in sys.argv[1:]
TREF = 10e-9          # REF period; REF rises (50%) at k*TREF, falls at k*TREF + 5 ns
REF_FALL0 = 5e-9
REF_EDGE = 100e-12
TSTEP = 20e-12        # 50 steps a CKV cycle at 1.0 GHz (trap)
CDIV = "15f"          # the divider's clock input and its wire, on the ring's output
CMUXIN = "5f"         # the mux's CKV pin, where an ideal copy drives it (rstckv deck)
EDGE = 50e-12
T_TUNE = 30e-9        # tuning runs: 8 periods from the ring's 4th rise (12 rises fit in 30 ns down to
                      # 0.4 GHz, below any band the search visits)


def ring_lines(vdd_node, vctl, band, vdd):
    """Bias, ring and its loads; the ring's output is ckvr."""
    bits = [f"BB{b} b{b} 0 V={1 if band >> b & 1 else 0}*v({vdd_node})" for b in range(5)]
    if BEHAV:
        inc = f".include {os.path.join(spice.ROOT, 'benches', 'behav', 'vco_behav.spice')}\n"
        vco = f"xvco vctl b4 b3 b2 b1 b0 iref ckvr {vdd_node} 0 vco_behav"
        ic = ""
    else:
        inc = ""
        vco = f"xvco vctl b4 b3 b2 b1 b0 iref ckvr {vdd_node} 0 vco"
        ic = f".ic v(xvco.n1)=0 v(xvco.n2)={vdd}"   # kick the ring (as the osc bench does)
    return inc + "\n".join([
        f"xbias ircp iref {vdd_node} 0 bias",
        f"VCT vctl 0 {vctl:.5f}",
        *bits,
        vco,
        f"Cdiv ckvr 0 {CDIV}",
        ic]) + "\n"


def head(title):
    """The shared deck head plus KLU (same solution as the default solver, faster; no .noise here)."""
    return spice.deck_head(title) + ".option klu\n"


def check_vco_present():
    if BEHAV:
        return
    with open(spice.env("NETLIST")) as f:
        txt = f.read().lower()
    if ".subckt vco " not in txt:
        raise spice.BenchError("the netlist has no .subckt vco (blocks/vco.spice missing?): "
                               "the ring can't be tuned, the switchover row can't run")


# ---------------------------------------------------------------- tuning
def ring_freq(c, band, vctl, name):
    vdd = c["vdd"]
    deck = head(f"mux: tune the ring, band {band}, VCTRL {vctl:.4f}") + f"""
VDDR vddr 0 {vdd}
VDDM vddm 0 {vdd}
{ring_lines('vddr', vctl, band, vdd)}
* the mux as the ring's load: REF static, POR high (CKV side cleared)
Vckv ckvr ckv 0
Vref ref 0 0
Vsel sel 0 0
Vrr rr 0 0
Vrc rc 0 0
Vpor por 0 {vdd}
xmux ref ckv sel rr rc por ack out vddm 0 mux
CL out 0 1p
.control
tran {TSTEP:g} {T_TUNE:g} 0 {TSTEP:g}
meas tran tp trig v(ckvr) val={vdd / 2} rise=4 targ v(ckvr) val={vdd / 2} rise=12
quit
.endc
.end
"""
    log = spice.run(deck, name)
    tp = spice.measures(log, ["tp"])["tp"] / 8
    if not tp > 0:
        raise spice.BenchError(f"{name}: no ring period")
    return 1.0 / tp


def tune(c):
    vdd = c["vdd"]
    mid = round(vdd / 2, 4)
    lo, hi = 0, 31
    seen = {}
    while lo <= hi:            # highest band whose mid-VCTRL frequency is <= 1.0 GHz
        b = (lo + hi) // 2
        f = ring_freq(c, b, mid, f"tune_b{b}")
        seen[b] = f
        spice.note(f"tune: band {b} at VCTRL {mid} V: {f / 1e9:.4f} GHz")
        if f <= 1e9:
            lo = b + 1
        else:
            hi = b - 1
    cand = [b for b in (hi, hi + 1) if 0 <= b <= 31]
    for b in cand:
        if b not in seen:
            seen[b] = ring_freq(c, b, mid, f"tune_b{b}")
    band = min(cand, key=lambda b: abs(seen[b] - 1e9))
    # secant on VCTRL inside the control window
    v0, f0 = mid, seen[band]
    v1 = mid + (0.1 if f0 < 1e9 else -0.1)
    f1 = ring_freq(c, band, v1, "tune_v1")
    v, f = v1, f1
    for k in range(4):
        if abs(f / 1e9 - 1) < 0.003:
            break
        if f1 == f0:
            raise spice.BenchError("tune: frequency does not move with VCTRL")
        v = v1 + (1e9 - f1) * (v1 - v0) / (f1 - f0)
        v = min(max(v, 0.4), vdd - 0.4)
        f = ring_freq(c, band, v, f"tune_v{k + 2}")
        v0, f0, v1, f1 = v1, f1, v, f
    spice.note(f"tune: band {band}, VCTRL {v:.4f} V: {f / 1e9:.4f} GHz")
    if abs(f / 1e9 - 1) > 0.01:
        raise spice.BenchError(f"tune: the ring reaches only {f / 1e9:.4f} GHz near 1.0 GHz")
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


def pwl(events, name):
    """A control input: a normalised PWL step list, scaled to the mux supply by a B source."""
    return (f"V{name}n {name}n 0 pwl({pwl_text(events, 1)})\n"
            f"B{name} {name} 0 V=v({name}n)*v(vddm)\n")


def ref_pwl(tstop, stops=()):
    """REF: 100 MHz, 100 ps edges, rising (50%) at k*TREF, falling at k*TREF + 5 ns.
    stops = [(t_from, t_to, level)]: no edge in [t_from, t_to), REF held at level (t_from is
    chosen where REF already is at that level, t_to at a nominal edge that leaves it)."""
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
            f"Bref ref 0 V=v(refn)*v(vddm)\n")


def circuit(c, band, vctl, ramp=None, stop_ckv=False):
    vdd = c["vdd"]
    if ramp:
        sup = (f"VDDR vddr 0 pwl(0 0 {ramp:g} {vdd})\n"
               f"VDDM vddm 0 pwl(0 0 {ramp:g} {vdd})\n")
    else:
        sup = f"VDDR vddr 0 {vdd}\nVDDM vddm 0 {vdd}\n"
    txt = sup + ring_lines("vddr", vctl, band, vdd)
    if stop_ckv:
        # an ideal copy of the ring that freezes high (hreq) or low (lreq) on a ring edge
        txt += f"""Cmuxin ckvr 0 {CMUXIN}
aadc [ckvr hreqn lreqn] [dck dhr dlr] adc_stop
.model adc_stop adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
ahs dhr dck null null dhs null dff_stop
als dlr ~dck null null dls null dff_stop
.model dff_stop d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p
adac [dhs dls] [hs ls] dac_stop
.model dac_stop dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
Bckv ckv 0 V=v(hs)*v(vddm) + (1-v(hs))*(1-v(ls))*v(ckvr)
"""
    else:
        txt += "Vckv ckvr ckv 0\n"
    txt += """xmux ref ckv sel rstref rstckv por ack out vddm 0 mux
CL out 0 1p
Cack ack 0 5f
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
    """CLK_OUT pulses (start, width, 'H'/'L') that start inside [t0, t1) (and end), at 50% of the
    supply at that instant; with vmin, only while the supply is above vmin."""
    t, v, s = w["t"], w["out"], w["vdd"]
    x = v - s / 2
    r = spice.crossings(t, x, 0.0, rising=True)
    f = spice.crossings(t, x, 0.0, rising=False)
    e = sorted([(a, "H") for a in r] + [(a, "L") for a in f])
    out = []
    for (ta, kind), (tb, _) in zip(e[:-1], e[1:]):
        if ta < t0 or ta >= t1:
            continue
        if vmin is not None and np.interp(ta, t, s) < vmin:
            continue
        out.append((ta, tb - ta, kind))
    return out


def outcome(w, t_end, vdd):
    """Who drives CLK_OUT over the 10 ns before t_end: 'ckv', 'ref', or 'none'; and ACK."""
    t, v = w["t"], w["out"]
    r = spice.crossings(t, v, vdd / 2, rising=True)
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
        m = min(p, key=lambda q: q[1])
        who, ack, n = outcome(w, t1, self.vdd)
        ok = who == expect and ack == (expect == "ckv")
        spice.note(f"{deck:7s} {label:34s} min {m[1] * 1e12:8.1f} ps ({m[2]} at {m[0] * 1e9:8.3f} ns)"
                   f"  ends on {who} ({n} rises), ACK {int(ack)}")
        if not ok:
            raise spice.BenchError(f"{deck} {label}: CLK_OUT ends on {who} with ACK {int(ack)}, "
                                   f"expected {expect}")
        self.rows.append((deck, label, m[1]))


def high_times(t, v, thr, t0, t1):
    r = spice.crossings(t, v, thr, rising=True)
    f = spice.crossings(t, v, thr, rising=False)
    r = r[(r >= t0) & (r <= t1)]
    hs = []
    for a in r:
        x = f[f > a]
        if len(x) and x[0] <= t1:
            hs.append(x[0] - a)
    return np.array(hs)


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
    r = spice.crossings(t, w["ckv"], vdd / 2, rising=True)
    r = r[(r >= a) & (r <= b)]
    fck = (len(r) - 1) / (r[-1] - r[0])
    m = (t >= r[0]) & (t <= r[-1])
    p = vdd * np.trapezoid(-w["i"][m], t[m]) / (r[-1] - r[0])
    dist = hc.mean() - ho.mean()
    spice.note(f"select: ring {fck / 1e9:.4f} GHz, CKV high {hc.mean() * 1e12:.1f} ps, "
               f"CLK_OUT high {ho.mean() * 1e12:.1f} ps (mux narrows it by {dist * 1e12:.1f} ps)")
    return fck, abs(dist), p


def deck_por(c, band, vctl, cases):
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
    t_dead, t_ref, t_ret = 15e-9, 35e-9, 5e-9   # CKV stopped -> RSTCKV; -> CKV back; -> SEL 1
    ev_sel, ev_rc, ev_h, ev_l, marks = [(0.0, 1)], [(0.0, 0)], [(0.0, 0)], [(0.0, 0)], []
    t = 45e-9                                   # POR until 15 ns with SEL = 1: the ring drives
    for level in (1, 0):
        for ph in (0.0, 5.3e-9):
            trc = np.ceil((t + t_dead) / TREF) * TREF + ph   # RSTCKV at REF rise + ph
            ts = trc - t_dead
            t_sel1 = trc + t_ref
            (ev_h if level else ev_l).extend([(ts, 1), (t_sel1 - t_ret, 0)])
            ev_rc += [(trc, 1), (t_sel1 - 2e-9, 0)]
            ev_sel += [(trc, 0), (t_sel1, 1)]
            marks.append((ts, t_sel1, f"CKV stops {'high' if level else 'low'}, "
                          f"RSTCKV at REF rise +{((trc + 1e-12) % TREF) * 1e9:.2f} ns"))
            t = t_sel1 + GAP_UP
    tstop = t
    # the freeze requests go through the XSPICE flops, not to the mux: plain 0..1 sources
    reqs = [f"V{name} {name} 0 pwl({pwl_text(ev, c['vdd'])})"
            for name, ev in (("hreqn", ev_h), ("lreqn", ev_l))]
    body = circuit(c, band, vctl, stop_ckv=True) + ref_pwl(tstop) + "\n".join(reqs) + "\n" + \
        pwl(ev_sel, "sel") + pwl([(0.0, 1), (15e-9, 0)], "por") + pwl([(0.0, 0)], "rstref") + \
        pwl(ev_rc, "rstckv")
    w = run_deck(c, "rstckv", body, tstop, "RSTCKV with CKV stopped")
    vdd = c["vdd"]
    for (ts, t_back, lab) in marks:       # the freeze worked: no CKV edge, at the stop level
        a, b = ts + 1e-9, t_back - t_ret - 1e-9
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
    check_vco_present()
    band, vctl, f = tune(c)
    cases = Cases(c["vdd"])
    only = sys.argv[sys.argv.index("--only") + 1].split(",") if BEHAV and "--only" in sys.argv else None
    fck = dist = p = float("nan")
    if only is None or "select" in only:
        fck, dist, p = deck_select(c, band, vctl, cases)
    for name, fn in (("por", deck_por), ("ramp", deck_ramp), ("rstref", deck_rstref),
                     ("rstckv", deck_rstckv)):
        if only is None or name in only:
            fn(c, band, vctl, cases)
    worst = min(cases.rows, key=lambda r: r[2])
    spice.note(f"shortest pulse: {worst[2] * 1e12:.1f} ps in {worst[0]}: {worst[1]}")
    vals = [("min_pulse_ps", worst[2] * 1e12), ("duty_dist_ps", dist * 1e12),
            ("power_mw_1g", p * 1e3), ("cases", len(cases.rows)), ("ckv_ghz", fck / 1e9)]
    for name, v in vals:
        if BEHAV:
            spice.note(f"(behavioural ring, not a figure) {name}: {v:.6g}")
        else:
            spice.figure(name, v)


if __name__ == "__main__":
    spice.main(main)
