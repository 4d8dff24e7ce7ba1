"""Output mux bench: hand-over between REF and the ring, shortest CLK_OUT pulse"""
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

# Development only: --compare (SIGNOFF_* set by hand) runs a few hand-over cases with the real ring
# and with the replay, and prints notes, never figures
COMPARE = "--compare" in sys.argv[1:]
TREF = 10e-9          # REF period; REF rises (50%) at k*TREF, falls at k*TREF + 5 ns
REF_FALL0 = 5e-9
REF_EDGE = 100e-12
TSTEP = 20e-12        # 50 steps a CKV cycle at 1.0 GHz (trap)
EDGE = 50e-12         # edges of the ideal sources ahead of the drivers
T_TUNE = 24e-9        # tuning runs: 6 periods from the ring's 3rd rise (9 rises fit in 24 ns down to
                      # 0.4 GHz, below any band the search visits); shorter where a lower band or an
                      # earlier run bounds the frequency

# The hand-over decks stand the divider's CKV input in by a capacitor of its input charge over a swing,
# measured at the corner (the divider's 94 devices cost as much as the rest of the deck); the tuning
# runs measure how far the stand-in moves the ring against the real divider (load_shift_pct)
STAND_IN = {"farad": None}
SHIFT_MAX_PCT = 0.3   # the tuning's own tolerance

# Control sources move this much later than their nominal times, so that at the mux's pins they
# keep their phase to REF's falling edge through the drivers (set from the first tuning run)
SHIFT = {"rise": 0.0, "fall": 0.0, "pin": 0.0}

# The hand-over decks replace the ring (vco and bias), about half of each step's cost, by its own
# output stage, whose input node is replayed period after period from the last tuning run (real
# ring, divider and mux at the tuned point). CKV keeps the ring's output impedance and edges and
# carries the mux's real load. This is safe because the ring's loads hardly move it
# (load_shift_pct), so its internal waveform does not depend on what the mux does; run with
# --compare to see a few cases both ways. The record's last whole periods must repeat within these
# tolerances
REPLAY_PERIODS = 4
PERIOD_TOL = 1e-12     # each period within this of their mean
SHAPE_TOL = 0.03       # each period's waveform within this fraction of the supply of the last one's
FREQ_TOL = 1e-3        # their frequency against the tuning run's own
COUPLED_MAX = 0.25     # share of CKV's wiring capacitance that may couple to nets the replay lacks
REPLAY = {}


def ring_lines(vdd_node, vctl, band, vdd, out="ckv", divider=False, kick_only=False):
    """Bias, ring (band bits through the logic's output inverters) and the divider on its output,
    or its stand-in."""
    # Static lines take the logic's own output inverter (ctl_inv, two devices against the buffer's
    # six), since every device is evaluated at every step with bypass off
    bits = [f"BB{b} b{b}s 0 V={0 if band >> b & 1 else 1}*v({vdd_node})\n"
            f"xdb{b} b{b}s b{b} vddl 0 ctl_inv" for b in range(5)]
    # kick the ring (as the osc bench does). In the tuning decks n3 and CKV are set as the kick
    # leaves them, so that the operating point is found directly (without them it takes source
    # stepping, about 5 CPU-s); a hand-over deck's operating point then fails every method and
    # falls back to a transient operating point that takes minutes, so it kicks n1, n2 only.
    ic = f".ic v(xvco.n1)=0 v(xvco.n2)={vdd}"
    if not kick_only:
        ic += f" v(xvco.n3)=0 v({out})={vdd}"
    if divider:
        load = f"xdiv {out} {vdd_node} 0 {vdd_node} 0 fb {vdd_node} 0 div"
    else:
        load = f"Cdiv {out} 0 {STAND_IN['farad']:.4e}"
    return "\n".join([
        f"xbias ircp iref {vdd_node} 0 bias",
        f"VCT vctl 0 {vctl:.5f}",
        *bits,
        f"xvco vctl b4 b3 b2 b1 b0 iref {out} {vdd_node} 0 vco",
        load,
        ic]) + "\n"


def head(title, bypass=False):
    """The shared deck head, the drivers, KLU (same solution as the default solver, faster; no
    .noise here) and device bypass off unless asked for."""
    # Bypass stays off wherever the ring runs: it let the ring's bias line drift by a millivolt
    # in the loop's decks. The replay decks have no bias line, and bypass takes about a third off.
    return spice.deck_head(title) + f".option klu bypass={int(bypass)}\n" + spice.drivers()


def cpu():
    """CPU seconds of every finished ngspice run so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_timed(deck, name, label, timeout=3600):
    """spice.run, with the run's CPU time in the log."""
    t0 = cpu()
    log = spice.run(deck, name, timeout=timeout)
    spice.note(f"{label}: deck {name} took {cpu() - t0:.1f} CPU-s")
    return log


def netlist_text():
    try:
        with open(spice.env("NETLIST")) as f:
            return f.read()
    except OSError as e:
        raise spice.BenchError(f"the netlist can't be read: {e}") from e


def check_vco_present():
    if ".subckt vco " not in netlist_text().lower():
        raise spice.BenchError("the netlist has no .subckt vco (blocks/vco.spice missing?): "
                               "the ring can't be tuned, the switchover row can't run")


# ---------------------------------------------------------------- replay
def capacitance(text):
    """A SPICE capacitance value (3f, 4.3681e-15) in farads."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnu]?)", text.strip().lower())
    if not m:
        raise spice.BenchError(f"vco: unparsed capacitance {text!r}")
    return float(m.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2)]


def output_stage(text, out="CKV"):
    """The ring's output stage from the netlist's .subckt vco: every element on its output port,
    as .subckt vco_out A CKV VDD VSS, and the ring's node that drives it (A). Every element on the
    output must be a transistor with its gate on that one node and its other terminals on the
    output and the supplies, or a capacitor from the output. A capacitor from the output to a net
    that the replay lacks (an extraction's coupling to the ring's inner nodes) goes to VSS instead,
    as long as such capacitors hold at most COUPLED_MAX of the output's capacitance; anything else
    can't be stood in by a replay of that node."""
    ports, body = spice.subckt(text, "vco")
    upper = [p.upper() for p in ports]
    for p in (out, "VDD", "VSS"):
        if p not in upper:
            raise spice.BenchError(f"vco has no port {p}")
    ckv, vdd, vss = (ports[upper.index(p)] for p in (out, "VDD", "VSS"))
    rails = {vdd.upper(), vss.upper()}
    stage, gates = [], set()
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        nodes = [w.upper() for w in words[1:5]]
        if kind in "XM" and len(words) > 5 and "fet" in words[5].lower():
            d, g, src, b = nodes
            if ckv.upper() not in (d, src, g):
                continue
            if g == ckv.upper() or {d, src} - {ckv.upper()} - rails or b not in rails:
                raise spice.BenchError(f"vco: {words[0]} on {ckv} is not an output transistor")
            gates.add(words[2])
            stage.append(line)
        elif ckv.upper() in [w.upper() for w in words[1:3]]:
            if kind != "C":
                raise spice.BenchError(f"vco: {words[0]} on {ckv} can't be stood in by the replay")
            stage.append(line)
    if len(gates) != 1 or not stage:
        raise spice.BenchError(f"vco: the output {ckv} is driven from {len(gates)} nodes, not one")
    gate = gates.pop()
    total, coupled, moved = 0.0, 0.0, []
    for line in stage:
        words = line.split()
        if words[0][0].upper() == "C":
            if len(words) < 4:
                raise spice.BenchError(f"vco: capacitor line {line!r} has no value")
            value = capacitance(words[3])
            total += value
            other = [w for w in words[1:3] if w.upper() != ckv.upper()]
            if other and other[0].upper() not in rails | {gate.upper()}:
                coupled += value
                moved.append(words[0])
    if coupled > COUPLED_MAX * total:
        raise spice.BenchError(f"vco: {coupled * 1e15:.1f} fF of {total * 1e15:.1f} fF on {ckv} couple it to "
                               f"nets the replay lacks, more than {COUPLED_MAX:.0%}")
    rename = {gate.upper(): "A", ckv.upper(): "CKV", vdd.upper(): "VDD", vss.upper(): "VSS"}
    lines = []
    for line in stage:
        words = line.split()
        n = 5 if words[0][0].upper() in "XM" else 3
        if words[0] in moved:
            words[1:3] = [w if w.upper() == ckv.upper() else vss for w in words[1:3]]
        words[1:n] = [rename.get(w.upper(), w) for w in words[1:n]]
        lines.append(" ".join(words))
    if moved:
        spice.note(f"replay: {len(moved)} capacitors, {coupled * 1e15:.2f} fF of {total * 1e15:.2f} fF on {ckv}, "
                   f"coupled it to the ring's inner nets and go to VSS")
    return gate, ".subckt vco_out A CKV VDD VSS\n" + "\n".join(lines) + "\n.ends vco_out\n"


def replay_record(t, v, ckv, vdd, f_tuned):
    """One period of the output stage's input from the last tuning run, from a rising crossing at
    half the supply: times, values, period, the input's falling crossing and CKV's falling edge
    after the rising crossing (s). The record's last REPLAY_PERIODS whole periods must repeat
    within PERIOD_TOL and SHAPE_TOL, at the tuning run's frequency within FREQ_TOL."""
    try:
        rises = measure.edges(t, v, vdd / 2, rising=True)
        falls = measure.edges(t, v, vdd / 2, rising=False)
        ckv_falls = measure.edges(t, ckv, vdd / 2, rising=False)
    except measure.MeasureError as e:
        raise spice.BenchError(f"replay: the record is garbled ({e})") from e
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if rises.size < REPLAY_PERIODS + 1:
        raise spice.BenchError(f"replay: the record holds {max(rises.size - 1, 0)} whole periods, "
                               f"needs {REPLAY_PERIODS}")
    r = rises[-REPLAY_PERIODS - 1:]
    periods = np.diff(r)
    spread = np.max(np.abs(periods - periods.mean()))
    if spread > PERIOD_TOL:
        raise spice.BenchError(f"replay: the record's periods spread by {spread * 1e12:.2f} ps "
                               f"(at most {PERIOD_TOL * 1e12:.1f} ps): the ring is not periodic")
    f = 1 / periods.mean()
    if abs(f / f_tuned - 1) > FREQ_TOL:
        raise spice.BenchError(f"replay: the record runs at {f / 1e9:.4f} GHz, the tuning run at "
                               f"{f_tuned / 1e9:.4f} GHz")

    # every period against the last one, on a common grid of phase
    grid = np.linspace(0, 1, 400, endpoint=False)
    shapes = [np.interp(a + grid * p, t, v) for a, p in zip(r[:-1], periods)]
    worst = max(np.max(np.abs(w - shapes[-1])) for w in shapes[:-1])
    if worst > SHAPE_TOL * vdd:
        raise spice.BenchError(f"replay: the record's periods differ by up to {worst * 1e3:.0f} mV "
                               f"(at most {SHAPE_TOL * vdd * 1e3:.0f} mV): the ring is not periodic")
    if shapes[-1].min() > 0.1 * vdd or shapes[-1].max() < 0.9 * vdd:
        raise spice.BenchError("replay: the recorded input does not swing from rail to rail")

    a, b = r[-2], r[-1]
    fall = falls[(falls > a) & (falls < b)]
    out_fall = ckv_falls[ckv_falls > a]
    if fall.size != 1 or not out_fall.size:
        raise spice.BenchError("replay: the recorded period has no single falling edge, or CKV none")
    inside = (t > a + 1e-16) & (t < b - 1e-16)
    return dict(t=np.concatenate([[0.0], t[inside] - a, [b - a]]),
                v=np.concatenate([[vdd / 2], v[inside], [vdd / 2]]),
                period=b - a, fall=fall[0] - a, delay=out_fall[0] - a)


def phase_points(rep, tstop, start, holds=()):
    """The replay's clock as (time, replay time) points: it runs with time from start (its value at
    t = 0, within the period) and stands still over each hold (t_from, t_to, level), from the first
    instant after t_from at which CKV is in the middle of its half period at level (the input in
    the middle of its opposite half) until t_to."""
    period, fall = rep["period"], rep["fall"]
    pts = [(0.0, start)]
    for a, b, level in sorted(holds):
        t0, s0 = pts[-1]
        if a < t0:
            raise spice.BenchError(f"replay: a hold from {a * 1e9:.2f} ns overlaps the one before")
        mid = (fall + period) / 2 if level else fall / 2
        ta = a + (mid - (s0 + a - t0)) % period
        if ta >= b:
            raise spice.BenchError(f"replay: the hold from {a * 1e9:.2f} ns ends before CKV stops")
        pts += [(ta, s0 + ta - t0), (b, s0 + ta - t0)]
    t0, s0 = pts[-1]
    if tstop <= t0:
        raise spice.BenchError("replay: the run ends inside a hold")
    pts.append((tstop, s0 + tstop - t0))
    return pts


def replay_lines(rep, tstop, vdd, start=None, holds=(), follow_supply=False):
    """The ring's output stage on CKV, with the divider's stand-in, its input replayed: a PWL of
    the recorded period, read by a B source at a replay time that a PWL line holds in ns."""
    # A PWL source's own corners are breakpoints, each of which cuts the next step to a tenth:
    # a repeating PWL with the record's points took four times the time points. The B source
    # reads the same points with no breakpoints.
    if start is None:
        start = rep["fall"] / 2                # CKV low at t = 0
    ns = rep["period"] * 1e9
    phase = " ".join(f"{t:.6e} {s * 1e9:.7f}" for t, s in phase_points(rep, tstop + 1e-9, start, holds))
    points = ", ".join(f"{t * 1e9:.7f}, {v:.5f}" for t, v in zip(rep["t"], rep["v"]))
    scale = f"*v(vddr)/{vdd:g}" if follow_supply else ""
    return (rep["stage"] +
            f"Vphase phase 0 pwl({phase})\n"
            f"Breplay rin 0 V=pwl(v(phase)-{ns:.7f}*floor(v(phase)/{ns:.7f}), {points}){scale}\n"
            f"xout rin ckv vddr 0 vco_out\n"
            f"Cdiv ckv 0 {STAND_IN['farad']:.4e}\n")


# ---------------------------------------------------------------- tuning
def tune_time(f_floor):
    """A tuning run that holds 9 rises of a ring at f_floor or faster."""
    return min(T_TUNE, 9.5 / f_floor) if f_floor else T_TUNE


def ring_freq(c, band, vctl, name, tstop=T_TUNE, divider=False, label="mux", record=None):
    """The ring's frequency and high time, and the drivers' delays into the mux's REF and SEL pins;
    with record (a node of the ring), that node and CKV over the run as well."""
    vdd = c["vdd"]
    h = vdd / 2
    keep = f"wrdata {name}.dat v(xvco.{record.lower()}) v(ckv)\n" if record else ""
    deck = head(f"mux: tune the ring, band {band}, VCTRL {vctl:.4f}") + f"""
VDDR vddr 0 {vdd}
VDDM vddm 0 {vdd}
VDDL vddl 0 {vdd}
{ring_lines('vddr', vctl, band, vdd, divider=divider)}
* the mux as the ring's load, POR high (CKV side cleared); REF and SEL move once for the delays
Vrefs refs 0 PULSE(0 {vdd} 2n {REF_EDGE:g} {REF_EDGE:g} 4.9n 10n)
xdref refs ref vddl 0 ref_drv
Vsels sels 0 PULSE(0 {vdd} 3n {EDGE:g} {EDGE:g} 4n 20n)
xdsel sels sel vddl 0 ctl_drv
xmux ref ckv sel 0 0 vddm ack out vddm 0 mux
CL out 0 1p
.control
tran {TSTEP:g} {tstop:g} 0 {TSTEP:g}
{keep}meas tran tp trig v(ckv) val={h} rise=3 targ v(ckv) val={h} rise=9
meas tran d_ref_r trig v(refs) val={h} rise=1 targ v(ref) val={h} rise=1
meas tran d_ref_f trig v(refs) val={h} fall=1 targ v(ref) val={h} fall=1
meas tran d_ctl_r trig v(sels) val={h} rise=1 targ v(sel) val={h} rise=1
meas tran d_ctl_f trig v(sels) val={h} fall=1 targ v(sel) val={h} fall=1
meas tran th trig v(ckv) val={h} rise=6 targ v(ckv) val={h} fall=7
quit
.endc
.end
"""
    m = spice.measures(run_timed(deck, name, label, timeout=300), ["tp", "d_ref_r", "d_ref_f", "d_ctl_r", "d_ctl_f", "th"])
    tp = m["tp"] / 6
    if not tp > 0 or min(m[k] for k in ("d_ref_r", "d_ref_f", "d_ctl_r", "d_ctl_f")) <= 0:
        raise spice.BenchError(f"{name}: no ring period or driver delay")
    if not 0 < m["th"] < tp:
        raise spice.BenchError(f"{name}: CKV high time {m['th']:.4g} s against a period of {tp:.4g} s")
    if record:
        path = os.path.join(spice.run_dir(), name + ".dat")
        try:
            t, (node, ckv) = spice.wrdata(path)
        except (OSError, ValueError) as e:
            raise spice.BenchError(f"{name}: no record of {record} for the replay ({e})") from e
        os.remove(path)   # waveforms are not kept
        m["record"] = (t, node, ckv)
    return 1.0 / tp, m


def tune(c, label):
    """Band by interpolation at mid VCTRL (the map is near a straight line in the band), then VCTRL
    by secant steps to within 0.3% of 1.0 GHz."""
    vdd = c["vdd"]
    mid = round(vdd / 2, 4)
    seen = {}
    delays = None
    last = {}

    def probe(band, vctl, name, f_floor=None):
        nonlocal delays
        print(f"{label}: tune band {band}, VCTRL {vctl:.3f} V")
        try:
            f, m = ring_freq(c, band, vctl, name, tune_time(f_floor), label=label)
        except spice.BenchError:
            if not f_floor:
                raise
            # slower than its bound: the whole tuning window
            f, m = ring_freq(c, band, vctl, name, label=label)
        delays = delays or m
        last["m"] = m
        return f

    def at_mid(b):
        if b not in seen:
            lower = [seen[k] for k in seen if k < b]
            seen[b] = probe(b, mid, f"tune_b{b}", 0.97 * max(lower) if lower else None)
            spice.note(f"tune: band {b} at VCTRL {mid} V: {seen[b] / 1e9:.4f} GHz")
        return seen[b]

    # the highest band whose mid-VCTRL frequency is at most 1.0 GHz, and the one above it
    # band 12, then the band nearest 1.0 GHz by the DAC's units (6 + 2 a band)
    first = at_mid(12)
    guess = min(max(round((1e9 / first * (6 + 2 * 12) - 6) / 2), 0), 31)
    at_mid(guess if guess != 12 else (13 if first < 1e9 else 11))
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
    spice.note(f"tune: band {band}, VCTRL {v:.4f} V: {f / 1e9:.4f} GHz (divider's stand-in on CKV)")
    if abs(f / 1e9 - 1) > 0.01:
        raise spice.BenchError(f"tune: the ring reaches only {f / 1e9:.4f} GHz near 1.0 GHz")

    # the same point with the real divider: how far the stand-in moves the ring; the run also
    # records the ring's output stage input for the replay
    th_stand = last["m"]["th"]
    gate, stage = output_stage(netlist_text())
    print(f"{label}: tune band {band}, VCTRL {v:.3f} V, the real divider on CKV, recording {gate}")
    f_div, m_div = ring_freq(c, band, v, "tune_divider", tune_time(0.8 * f), divider=True, label=label,
                             record=gate)
    shift = 100.0 * (f / f_div - 1)
    spice.note(f"tune: with the real divider {f_div / 1e9:.4f} GHz, CKV high {m_div['th'] * 1e12:.1f} ps; "
               f"with the stand-in {f / 1e9:.4f} GHz, CKV high {th_stand * 1e12:.1f} ps: "
               f"the stand-in moves the ring by {shift:+.3f}%")
    if abs(shift) > SHIFT_MAX_PCT or abs(f_div / 1e9 - 1) > 0.01:
        raise spice.BenchError(f"tune: the stand-in moves the ring by {shift:+.3f}% "
                               f"(at most {SHIFT_MAX_PCT}%), the real divider gives {f_div / 1e9:.4f} GHz")
    REPLAY.clear()
    REPLAY.update(replay_record(*m_div["record"], vdd, f_div), stage=stage, node=gate)
    spice.note(f"replay: {gate} over the last of {REPLAY_PERIODS} whole periods, "
               f"{REPLAY['period'] * 1e12:.2f} ps ({REPLAY['t'].size} points), CKV falls "
               f"{REPLAY['delay'] * 1e12:.1f} ps after its rise")

    # keep the controls' phase to REF's falling edge at the pins
    SHIFT["rise"] = delays["d_ref_f"] - delays["d_ctl_r"]
    SHIFT["fall"] = delays["d_ref_f"] - delays["d_ctl_f"]
    SHIFT["pin"] = delays["d_ref_f"]
    spice.note("drivers: REF {:.0f}/{:.0f} ps, controls {:.0f}/{:.0f} ps (rise/fall)".format(
        *(1e12 * delays[k] for k in ("d_ref_r", "d_ref_f", "d_ctl_r", "d_ctl_f"))))
    return band, v, f, abs(shift)


def divider_charge(c, label):
    """The divider's CKV input charge over a rising swing, as a capacitance: two copies of the
    ring's restorer (ckv_drv) on supplies of their own, one into the divider at modulus 10 (as in
    the decks) and one into nothing; the difference of their supply charge over whole cycles."""
    vdd = c["vdd"]
    cycles = 8
    deck = head("mux: the divider's CKV input charge") + f"""
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDV vddv 0 {vdd}
Vck cks 0 PULSE(0 {vdd} 0.2n {EDGE:g} {EDGE:g} 0.45n 1n)
xda cks ckva vdda 0 ckv_drv
xdb cks ckvb vddb 0 ckv_drv
xdiv ckva vddv 0 vddv 0 fb vddv 0 div
.ic v(ckva)=0 v(ckvb)=0
.control
tran {TSTEP:g} {4 + cycles}n 0 {TSTEP:g}
meas tran q_div integ i(vdda) from=4n to={4 + cycles}n
meas tran q_none integ i(vddb) from=4n to={4 + cycles}n
quit
.endc
.end
"""
    m = spice.measures(run_timed(deck, "divider_charge", label, timeout=300), ["q_div", "q_none"])
    q = (m["q_none"] - m["q_div"]) / cycles      # a source's current is negative while it delivers
    if not 2e-15 * vdd < q < 100e-15 * vdd:
        raise spice.BenchError(f"divider_charge: {q:.3g} C a swing is not a clock input's charge")
    STAND_IN["farad"] = q / vdd
    spice.note(f"stand-in: the divider's CKV input takes {q * 1e15:.2f} fC a rising swing, "
               f"{q / vdd * 1e15:.2f} fF at {vdd} V")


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
    """A control line from the logic: a step list at the supply's level, through ctl_drv; a line
    that never steps through ctl_inv, from its complement."""
    if len(events) == 1:
        return (f"B{name} {name}s 0 V={1 - events[0][1]:g}*v(vddl)\n"
                f"xd{name} {name}s {name} vddl 0 ctl_inv\n")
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


def circuit(c, band, vctl, tstop, ramp=None, holds=(), real=False, start=None):
    """Supplies, CKV from the ring's output stage with its input replayed (or the whole ring with
    real) and the divider's stand-in, the mux into 1 pF and ACK into a kit gate as the logic's
    input. holds = [(from, to, level)]: CKV stopped at level from its first whole half period at
    level after from until to."""
    vdd = c["vdd"]
    names = ("VDDR vddr", "VDDM vddm", "VDDL vddl")
    if ramp:
        txt = "".join(f"{n} 0 pwl(0 0 {ramp:g} {vdd})\n" for n in names)
    else:
        txt = "".join(f"{n} 0 {vdd}\n" for n in names)
    if real:
        if holds:
            raise spice.BenchError("the real ring can't be stopped in these decks")
        txt += ring_lines("vddr", vctl, band, vdd, kick_only=True)
    else:
        txt += replay_lines(REPLAY, tstop, vdd, start, holds, follow_supply=bool(ramp))
    txt += """xmux ref ckv sel rstref rstckv por ack out vddm 0 mux
CL out 0 1p
xack ack ackl vddl 0 ctl_drv
"""
    return txt


def run_deck(c, name, body, tstop, title, label, bypass=True):
    deck = head(f"mux: {title}", bypass) + body + f"""
.control
tran {TSTEP:g} {tstop:g} 0 {TSTEP:g}
wrdata {name}.dat v(out) v(ckv) i(vddm) v(vddm) v(ack) v(ref) v(sel) v(por)
quit
.endc
.end
"""
    run_timed(deck, name, label)
    path = os.path.join(spice.run_dir(), name + ".dat")
    t, (out, ckv, imux, vsup, ack, ref, sel, por) = spice.wrdata(path)
    os.remove(path)   # waveforms are not kept
    return dict(t=t, out=out, ckv=ckv, i=imux, vdd=vsup, ack=ack, ref=ref, sel=sel, por=por)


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
    """Who drives CLK_OUT at t_end: 'ckv' (two rises in the last 2.5 ns), 'ref' (one or two in the
    last 10.5 ns and none in the last 2.5 ns) or 'none'; and ACK."""
    t, v = w["t"], w["out"]
    r = measure.edges(t, v, vdd / 2, rising=True)
    short = int(np.sum((r > t_end - 2.5e-9) & (r <= t_end)))
    n = int(np.sum((r > t_end - 10.5e-9) & (r <= t_end)))
    ack = np.interp(t_end, t, w["ack"]) > vdd / 2
    who = "ckv" if short >= 2 else ("ref" if 1 <= n <= 2 and short == 0 else "none")
    return who, ack, n


def trigger(w, vdd, line, rising, clock, t0):
    """The trigger's 50% crossing at the mux's pin (within 1 ns of its nominal time t0), and the
    time from there to the sampling clock's next falling edge at its pin."""
    t = w["t"]
    x = measure.edges(t, w[line], vdd / 2, rising)
    x = x[(x >= t0 - 0.1e-9) & (x < t0 + 1e-9)]
    if not x.size:
        raise spice.BenchError(f"{line} does not move at {t0 * 1e9:.3f} ns")
    falls = measure.edges(t, w[clock], vdd / 2, rising=False)
    return x[0], measure.next_after(falls, x[0]) - x[0]


class Cases:
    def __init__(self, vdd):
        self.vdd = vdd
        self.rows = []

    def add(self, deck, label, w, t0, t1, expect, vmin=None, trig=None, sweep=None):
        p = pulses(w, t0, t1, vmin)
        if not p:
            raise spice.BenchError(f"{deck} {label}: no CLK_OUT pulse in the case")
        width, start = measure.worst([(q[0], q[1]) for q in p], "min")
        kind = next(q[2] for q in p if q[0] == start)
        who, ack, n = outcome(w, t1, self.vdd)
        # the hand-over from the waveform: trigger to ACK, ACK to the case's end
        t_trig, phase = (trigger(w, self.vdd, *trig, t0) if trig else (t0, None))
        acks = measure.edges(w["t"], w["ack"], self.vdd / 2, rising=expect == "ckv")
        acks = acks[(acks > t_trig) & (acks < t1)]
        timing = (f"ACK +{(acks[0] - t_trig) * 1e9:5.1f} ns, end +{(t1 - acks[0]) * 1e9:4.1f} ns"
                  if acks.size else "ACK stays")
        at = f", {trig[2].upper()} fall +{phase * 1e12:4.0f} ps" if trig else ""
        spice.note(f"{deck:7s} {label:40s} min {width * 1e12:6.1f} ps ({kind} at {start * 1e9:7.3f} ns)"
                   f"  ends on {who}, ACK {int(ack)}; {timing}{at}")
        ok = who == expect and ack == (expect == "ckv")
        if not ok:
            raise spice.BenchError(f"{deck} {label}: CLK_OUT ends on {who} with ACK {int(ack)}, "
                                   f"expected {expect}")
        self.rows.append((f"{deck}: {label}", width, phase, sweep))


def high_times(t, v, thr, t0, t1):
    """High times of v at thr for the pulses wholly inside [t0, t1]."""
    r = measure.edges(t, v, thr, rising=True)
    f = measure.edges(t, v, thr, rising=False)
    r = r[(r >= t0) & (r <= t1)]
    f = f[(f >= t0) & (f <= t1)]
    return measure.high_times(r, f)


# ---------------------------------------------------------------- schedule
# A case runs only as long as the mux's two-flop switch and its pulse check need. Each side takes a
# request on its own clock's falling edge and acts on the next one.
SETUP = 0.3e-9         # a request this long ahead of a REF fall is taken on that fall
LEAD_DOWN = 3.5e-9     # SEL to the ring's release (two CKV falls, a third if the first is missed)
                       # and the REF side's setup after it
SHOW_CKV = 5.5e-9      # REF's release to a case's end on the ring: CKV joins within three CKV
                       # periods, then shows two whole pulses
SHOW_REF = 2 * TREF + 0.8e-9   # the REF fall that takes the request to a case's end: FR2 takes it
                               # a period later, and REF's first whole pulse ends a period after that
T_DUTY = 20e-9         # the last case on the ring runs this much longer: duty, power, frequency
T_DEAD = 5e-9          # CKV stopped to RSTCKV
T_LOST = TREF          # REF's last edge to RSTREF: nothing in the mux moves while REF is stopped,
                       # so a longer wait shows nothing more
T_POR = 20e-9          # POR's release in its own deck, at a REF rise
T_RET = 5e-9           # CKV back to SEL -> 1


def next_ref_fall(t):
    """The first nominal REF fall (50%) at or after t."""
    return REF_FALL0 + np.ceil((t - REF_FALL0) / TREF - 1e-9) * TREF


def at_phase(t, phase):
    """The first time at or after t that lies phase after a nominal REF rise."""
    return phase + np.ceil((t - phase) / TREF - 1e-9) * TREF


def ends_on_ckv(t_req):
    """End of a case whose request to leave REF reaches the REF side at t_req."""
    return next_ref_fall(t_req + SETUP) + TREF + SHOW_CKV


def ends_on_ref(t_req, lead):
    """End of a case whose request reaches the REF side lead after t_req."""
    return next_ref_fall(t_req + lead) + SHOW_REF


class Chain:
    """Control steps and cases of one transient, case after case."""

    def __init__(self, t, **levels):
        self.t = t
        self.ev = {k: [(0.0, v)] for k, v in levels.items()}
        self.stops = []      # REF held: (from, to, level)
        self.held = []       # CKV held: (from, to, level)
        self.cases = []

    def set(self, line, t, level):
        self.ev[line].append((t, level))

    def case(self, group, label, t0, t1, expect, trig=None, sweep=None):
        self.cases.append((group, label, t0, t1, expect, trig, sweep))
        self.t = t1

    def check(self):
        for line, ev in self.ev.items():
            if any(b[0] <= a[0] for a, b in zip(ev[:-1], ev[1:])):
                raise spice.BenchError(f"schedule: {line} steps out of order")


def sel_up(ch, off, group="select"):
    """SEL 0 -> 1 off after a REF fall (the REF side takes it)."""
    ts = next_ref_fall(ch.t - off) + off
    ch.set("sel", ts, 1)
    ch.case(group, f"SEL 0->1 at REF fall {off * 1e9:+.3f} ns", ts, ends_on_ckv(ts), "ckv",
            ("sel", True, "ref"), ("up", off))


def sel_down(ch, step, group="select", ckv_falls=None):
    """SEL 1 -> 0 step earlier than LEAD_DOWN ahead of a REF fall; the steps move it through the CKV
    period (the CKV side takes it), and the run measures where it landed. With ckv_falls (CKV's
    falling edges at the mux in an earlier run of the same ring), step is the aim from SEL to CKV's
    next fall instead."""
    if ckv_falls is None:
        f = next_ref_fall(ch.t + LEAD_DOWN + step)
        ts = f - LEAD_DOWN - step
        name = f"SEL 1->0, CKV step {step * 1e12:.0f} ps"
    else:
        at = ckv_falls - step - SHIFT["pin"]        # SEL's source moves that much ahead of its pin
        ts = float(at[at > ch.t][0])
        name = f"SEL 1->0, aimed {step * 1e12:.0f} ps before a CKV fall"
    ch.set("sel", ts, 0)
    ch.case(group, name, ts, ends_on_ref(ts, LEAD_DOWN), "ref", ("sel", False, "ckv"), ("down", step))


def por_cycle(ch, phase, wait, group="por"):
    """POR asserted phase after a REF rise while the ring drives, released wait after REF took
    over. POR clears FC1 at once, so the ring lets go at its next falling edge."""
    ta = at_phase(ch.t, phase)
    ch.set("por", ta, 1)
    t1 = ends_on_ref(ta, 2.5e-9)
    ch.case(group, f"POR on CKV at REF rise +{phase * 1e9:.2f} ns", ta, t1, "ref", ("por", True, "ckv"),
            ("assert", phase, wait))
    tr = t1 + wait
    ch.set("por", tr, 0)
    ch.case(group, f"POR released at REF rise +{(tr % TREF) * 1e9:.2f} ns", tr, ends_on_ckv(tr), "ckv",
            ("por", False, "ref"), ("release", phase, wait))


def por_on_ref(ch):
    """A POR pulse while REF drives with SEL = 0: CLK_OUT stays on REF."""
    tp = ch.t + 1e-9
    ch.set("por", tp, 1)
    ch.set("por", tp + 10e-9, 0)
    ch.case("por", "POR while on REF (SEL 0)", tp, next_ref_fall(tp + 10e-9) + 0.8e-9, "ref")


def ref_stop(ch, level, n):
    """SEL -> 1 in REF's low phase, REF stops at level n falls later, RSTREF T_LOST after its last
    edge; REF comes back, RSTREF falls, SEL -> 0."""
    ts = at_phase(ch.t, REF_FALL0 + 2.5e-9)
    f0 = ts - 2.5e-9                              # REF's last fall before SEL
    if level == 0:
        fall_n = f0 + n * TREF - 0.05e-9          # start of the n-th fall after SEL
        t_stop = fall_n + 1e-9 if n else ts
        last = fall_n if n else f0
    else:
        last = f0 + 5e-9 + n * TREF               # the rise after the n-th fall: REF stays high
        t_stop = last + 1e-9
    t_rr = last + T_LOST
    # REF resumes on a nominal edge leaving the stop level, once the ring has taken over and shown it
    t_back = (next_ref_fall(t_rr + SHOW_CKV) if level
              else np.ceil((t_rr + SHOW_CKV) / TREF - 1e-9) * TREF)
    ch.stops.append((t_stop, t_back, float(level)))
    t_sel0 = t_back + 4e-9
    ch.set("sel", ts, 1)
    ch.set("rstref", t_rr, 1)
    ch.set("rstref", t_back + 2e-9, 0)
    ch.set("sel", t_sel0, 0)
    name = f"REF stops {'high' if level else 'low'} {n} falls after SEL"
    ch.case("rstref", name, ts, t_sel0, "ckv")
    ch.case("rstref", name + ", back to REF", t_sel0, ends_on_ref(t_sel0, LEAD_DOWN), "ref",
            ("sel", False, "ckv"))


def ckv_stop(ch, level, phase):
    """On the ring, CKV stops at level (the replay holds); T_DEAD later RSTCKV and SEL -> 0 at
    phase after a REF rise; CKV comes back, RSTCKV falls, SEL -> 1."""
    trc = at_phase(ch.t + T_DEAD, phase)
    ts = trc - T_DEAD
    t_sel1 = ends_on_ref(trc, SETUP)
    ch.set("rstckv", trc, 1)
    ch.set("rstckv", t_sel1 - 2e-9, 0)
    ch.set("sel", trc, 0)
    ch.set("sel", t_sel1, 1)
    ch.held.append((ts, t_sel1 - T_RET, level))
    name = f"CKV stops {'high' if level else 'low'}, RSTCKV at REF rise +{phase * 1e9:.2f} ns"
    ch.case("rstckv", name, ts, t_sel1, "ref")
    ch.case("rstckv", name + ", back to CKV", t_sel1, ends_on_ckv(t_sel1), "ckv", ("sel", True, "ref"))


# ---------------------------------------------------------------- decks
UP_OFFSETS = [-0.02e-9, 3.33e-9, 6.67e-9]    # SEL 0 -> 1 from a REF fall: a third of the period
                                              # apart, the first inside the fall's setup
DOWN_STEPS = [0.0, 0.33e-9, 0.67e-9]          # SEL 1 -> 0: a third of a CKV period apart
REF_STEP = TREF / 3
CKV_STEP = 1e-9 / 3
POR_PHASES = [(5.0e-9, 0.0), (8.33e-9, 3.33e-9), (1.67e-9, 6.67e-9)]   # assert after a REF rise,
                                                                      # release after REF took over


def run_chain(c, band, vctl, cases, ch, name, title, label, bypass=True, **kw):
    ch.check()
    tstop = ch.t
    body = circuit(c, band, vctl, tstop, holds=ch.held, **kw) + ref_pwl(tstop, ch.stops)
    for line, ev in ch.ev.items():
        body += pwl(ev, line)
    w = run_deck(c, name, body, tstop, title, label, bypass and not kw.get("real"))
    for group, lab, t0, t1, expect, trig, sweep in ch.cases:
        cases.add(group, lab, w, t0, t1, expect, trig=trig, sweep=sweep)
    return w


def deck_handover(c, band, vctl, cases, label):
    """Select both ways, reset and restart, REF lost: one transient, case after case."""
    vdd = c["vdd"]
    ch = Chain(15e-9, sel=0, por=1, rstref=0, rstckv=0)    # POR until 15 ns: REF drives by then
    ch.set("por", 15e-9, 0)
    for off, step in zip(UP_OFFSETS, DOWN_STEPS):
        sel_up(ch, off)
        sel_down(ch, step)
    por_on_ref(ch)
    sel_up(ch, 5e-9, "por")
    for phase, wait in POR_PHASES:
        por_cycle(ch, phase, wait)
    sel_down(ch, 0.125e-9)
    for level in (1, 0):
        for n in (0, 1, 2):
            ref_stop(ch, level, n)
    sel_up(ch, 2.5e-9)
    ch.t += T_DUTY
    tstop = ch.t
    w = run_chain(c, band, vctl, cases, ch, "handover", "select, reset and REF lost", label)

    # the ring drives CLK_OUT over the last T_DUTY - 1 ns: duty, power and frequency there
    a, b = tstop - T_DUTY, tstop - 1e-9
    if np.min(w["ack"][(w["t"] >= a) & (w["t"] <= b)]) < vdd / 2:
        raise spice.BenchError("handover: ACK is not high over the duty and power window")
    t = w["t"]
    hc = high_times(t, w["ckv"], vdd / 2, a, b)
    ho = high_times(t, w["out"], vdd / 2, a + 0.4e-9, b + 0.4e-9)
    if len(hc) < 15 or len(ho) < 15:
        raise spice.BenchError("handover: too few ring cycles for duty and power")
    r = measure.edges(t, w["ckv"], vdd / 2, rising=True)
    r = r[(r >= a) & (r <= b)]
    fck = measure.frequency(r)
    m = (t >= r[0]) & (t <= r[-1])
    p = vdd * np.trapezoid(-w["i"][m], t[m]) / (r[-1] - r[0])
    dist = hc.mean() - ho.mean()
    spice.note(f"handover: ring {fck / 1e9:.4f} GHz, CKV high {hc.mean() * 1e12:.1f} ps, "
               f"CLK_OUT high {ho.mean() * 1e12:.1f} ps (mux narrows it by {dist * 1e12:.1f} ps)")
    falls = measure.edges(t, w["ckv"], vdd / 2, rising=False)
    return fck, abs(dist), p, falls


def deck_ramp(c, band, vctl, cases, label):
    """Every supply from 0 V in 100 ns with POR high and SEL = 1; pulses count once the supply is
    above 95%, at 50% of the supply at that instant, until REF has shown two whole periods at the
    full supply."""
    vdd = c["vdd"]
    # The replay follows the supply (its frequency stays the tuned one), so CKV runs into the mux
    # from the start of the ramp while POR holds the CKV side cleared. POR's release with SEL = 1
    # has a deck of its own: the real ring's bias takes about 300 ns to settle after the ramp
    # (0.95 GHz and a 473 ps high pulse at tt 40 ns after it), which is not the tuned ring of the row.
    tr = 100e-9
    tstop = next_ref_fall(tr + 2 * TREF) + 0.8e-9
    body = circuit(c, band, vctl, tstop, ramp=tr) + ref_pwl(tstop) + pwl([(0.0, 1)], "sel") + \
        pwl([(0.0, 1)], "por") + pwl([(0.0, 0)], "rstref") + pwl([(0.0, 0)], "rstckv")
    w = run_deck(c, "ramp", body, tstop, "supply ramp with POR high", label)
    cases.add("ramp", "supply 0 -> VDD in 100 ns, POR high", w, 0.0, tstop, "ref", vmin=0.95 * vdd)


def deck_release(c, band, vctl, cases, label):
    """POR released with SEL = 1, the replayed ring running from t = 0 (the start-up case of
    the row: POR high over two REF falls, so that REF drives by then, since the flops come up
    anyhow in the operating point; REF lets go two falls after the release)."""
    vdd = c["vdd"]
    ch = Chain(0.0, sel=1, por=1, rstref=0, rstckv=0)
    ch.set("por", T_POR, 0)
    ch.case("start", "POR released (SEL 1)", T_POR, ends_on_ckv(T_POR), "ckv", ("por", False, "ref"))
    w = run_chain(c, band, vctl, cases, ch, "release", "POR released with SEL 1", label)
    r = measure.edges(w["t"], w["ckv"], vdd / 2, rising=True)
    r = r[(r >= T_POR / 2) & (r <= T_POR)]
    hc = high_times(w["t"], w["ckv"], vdd / 2, T_POR / 2, T_POR)
    if r.size < 3 or hc.size < 2:
        raise spice.BenchError("release: the ring does not run before POR falls")
    spice.note(f"release: the ring runs at {measure.frequency(r) / 1e9:.4f} GHz, CKV high "
               f"{hc.mean() * 1e12:.1f} ps, in the {T_POR / 2 * 1e9:.0f} ns before POR falls")


def deck_rstckv(c, band, vctl, cases, label):
    """CKV stopped high and low on the ring (the replay held): RSTCKV, REF takes over, CKV back,
    SEL -> 1."""
    vdd = c["vdd"]
    # POR until 15 ns with SEL = 1: REF lets go at 35 ns and the ring drives by 38 ns
    ch = Chain(38e-9, sel=1, por=1, rstref=0, rstckv=0)
    ch.set("por", 15e-9, 0)
    ckv_stop(ch, 1, 0.0)
    ckv_stop(ch, 0, 5.3e-9)
    w = run_chain(c, band, vctl, cases, ch, "rstckv", "RSTCKV with CKV stopped", label)
    # check the stop: no CKV edge at the mux, at the stop level
    for ts, t_back, level in ch.held:
        m = (w["t"] >= ts + 2e-9) & (w["t"] <= t_back - 1e-9)
        lv = w["ckv"][m]
        if (level and lv.min() < 0.9 * vdd) or (not level and lv.max() > 0.1 * vdd):
            raise spice.BenchError(f"rstckv: CKV at the mux did not stop {'high' if level else 'low'} as asked")


def deck_refine(c, band, vctl, cases, label, ckv_falls):
    """The phase sweeps' worst case once more at half their spacing on either side: SEL 0 -> 1 and
    POR by REF's phase, SEL 1 -> 0 by CKV's (aimed from the CKV edges of the hand-over deck, whose
    replay runs the same course from the same start)."""
    swept = [r for r in cases.rows if r[3] is not None]
    width, where = measure.worst([(k, r[1]) for k, r in enumerate(swept)], "min")
    kind, *args = swept[where][3]
    spice.note(f"refine: the sweeps' shortest pulse, {width * 1e12:.1f} ps, in {swept[where][0]}")
    if kind == "up":
        ch = Chain(15e-9, sel=0, por=1, rstref=0, rstckv=0)
        ch.set("por", 15e-9, 0)
        for k, d in enumerate((-REF_STEP / 2, REF_STEP / 2)):
            if k:
                sel_down(ch, 0.0, "refine")
            sel_up(ch, (args[0] + d) % TREF, "refine")
    elif kind == "down":
        # the measured phase of the worst case, half a step either side
        aim = swept[where][2]
        ch = Chain(38e-9, sel=1, por=1, rstref=0, rstckv=0)
        ch.set("por", 15e-9, 0)
        for k, d in enumerate((-CKV_STEP / 2, CKV_STEP / 2)):
            if k:
                sel_up(ch, REF_STEP, "refine")
            sel_down(ch, (aim + d) % 1e-9, "refine", ckv_falls)
    else:
        # POR asserted at REF's phase, or released that long after REF took over
        ch = Chain(38e-9, sel=1, por=1, rstref=0, rstckv=0)
        ch.set("por", 15e-9, 0)
        for d in (-REF_STEP / 2, REF_STEP / 2):
            if kind == "assert":
                por_cycle(ch, (args[0] + d) % TREF, args[1], "refine")
            else:
                por_cycle(ch, args[0], (args[1] + d) % TREF, "refine")
    run_chain(c, band, vctl, cases, ch, "refine", "the worst phase refined", label)


def edge_shift(ta, tb):
    """Each edge of ta against the nearest of tb: the differences tb - ta."""
    tb = np.asarray(tb)
    k = np.clip(np.searchsorted(tb, ta), 1, tb.size - 1)
    near = np.where(np.abs(tb[k] - ta) < np.abs(tb[k - 1] - ta), tb[k], tb[k - 1])
    return near - np.asarray(ta)


def deck_compare(c, band, vctl, label):
    """A few hand-over cases with the real ring and with the replay (bypass off and on), its phase
    set so that CKV falls with the real ring's at 10 ns: each case's shortest pulse, and CLK_OUT's
    edges against CKV's (notes only)."""
    vdd = c["vdd"]
    runs = {}
    start = None
    for kind, bypass in (("ring", False), ("replay", False), ("replay_bypass", True)):
        ch = Chain(15e-9, sel=0, por=1, rstref=0, rstckv=0)
        ch.set("por", 15e-9, 0)
        sel_up(ch, UP_OFFSETS[1])
        sel_down(ch, DOWN_STEPS[1])
        sel_up(ch, 5e-9, "por")
        por_cycle(ch, *POR_PHASES[1])
        cases = Cases(vdd)
        print(f"{label}: compare, {kind}")
        w = run_chain(c, band, vctl, cases, ch, f"compare_{kind}", f"compare, {kind}", label,
                      bypass=bypass, real=kind == "ring", start=start)
        runs[kind] = (w, cases)
        if kind == "ring":
            f0 = measure.next_after(measure.edges(w["t"], w["ckv"], vdd / 2, rising=False), 10e-9)
            start = (REPLAY["delay"] - f0) % REPLAY["period"]
    for a, b in (("ring", "replay"), ("ring", "replay_bypass"), ("replay", "replay_bypass")):
        compare_runs(f"{b} - {a}", *runs[a], *runs[b], vdd)


def compare_runs(title, wa, ca, wb, cb, vdd):
    """Notes on two runs of the same cases: shortest pulses, CKV's edges, CLK_OUT's edges against
    CKV's shift where the ring drives and alone where REF drives."""
    for (name, x, _, _), (_, y, _, _) in zip(ca.rows, cb.rows):
        spice.note(f"compare {title}: {name:44s} {x * 1e12:6.1f} and {y * 1e12:6.1f} ps, "
                   f"{(y - x) * 1e12:+5.2f} ps")
    for rising in (True, False):
        ck = [measure.edges(w["t"], w["ckv"], vdd / 2, rising) for w in (wa, wb)]
        out = [measure.edges(w["t"], w["out"], vdd / 2, rising) for w in (wa, wb)]
        ck = [x[x > 12e-9] for x in ck]
        out = [x[x > 12e-9] for x in out]
        d_ck = edge_shift(ck[0], ck[1])
        d_out = edge_shift(out[0], out[1])
        ref = measure.edges(wa["t"], wa["ref"], vdd / 2, rising)
        on_ring = ~((edge_shift(out[0], ref) < 0) & (edge_shift(out[0], ref) > -1e-9))
        rel = d_out - np.interp(out[0], ck[0], d_ck)
        edge = "rising" if rising else "falling"
        spice.note(f"compare {title}: CKV {edge} edges {d_ck[0] * 1e12:+.2f} ps at first, "
                   f"{d_ck[-1] * 1e12:+.2f} ps at {ck[0][-1] * 1e9:.0f} ns")
        worst_ring = np.max(np.abs(rel[on_ring]))
        worst_ref = np.max(np.abs(d_out[~on_ring]))
        spice.note(f"compare {title}: CLK_OUT {edge} edges on the ring ({on_ring.sum()}) against CKV's "
                   f"shift, mean {rel[on_ring].mean() * 1e12:+.2f} ps, worst {worst_ring * 1e12:.2f} ps; "
                   f"on REF ({(~on_ring).sum()}), worst {worst_ref * 1e12:.2f} ps")


def main():
    c = spice.corner()
    label = f"mux {c['name']}"
    spice.note(f"{label}: figures from {spice.netlists()}; in the hand-over "
               f"decks the ring is its own output stage, its input replayed from the last tuning run, "
               f"and the divider's CKV input a capacitor of its input charge")
    check_vco_present()
    t_start = cpu()
    print(f"{label}: the divider's CKV input charge")
    divider_charge(c, label)
    band, vctl, f, shift = tune(c, label)
    spice.note(f"{label}: tuning took {cpu() - t_start:.1f} CPU-s")
    if COMPARE:
        deck_compare(c, band, vctl, label)
        return
    cases = Cases(c["vdd"])
    fck = dist = p = float("nan")
    falls = None
    for name, fn in (("handover", deck_handover), ("refine", deck_refine), ("rstckv", deck_rstckv),
                     ("ramp", deck_ramp), ("release", deck_release)):
        print(f"{label}: deck {name}, {len(cases.rows)} cases so far")
        sys.stdout.flush()
        if name == "refine":
            fn(c, band, vctl, cases, label, falls)
            continue
        got = fn(c, band, vctl, cases, label)
        if name == "handover":
            fck, dist, p, falls = got
    shortest, where = measure.worst([(r[0], r[1]) for r in cases.rows], "min")
    spice.note(f"shortest pulse: {shortest * 1e12:.1f} ps in {where}")
    spice.note(f"{label}: bench took {cpu() - t_start:.1f} CPU-s in ngspice")
    vals = [("min_pulse_ps", shortest * 1e12), ("duty_dist_ps", dist * 1e12),
            ("power_mw_1g", p * 1e3), ("cases", len(cases.rows)), ("ckv_ghz", fck / 1e9),
            ("load_shift_pct", shift)]
    for name, v in vals:
        spice.figure(name, v)


if __name__ == "__main__":
    spice.main(main)
