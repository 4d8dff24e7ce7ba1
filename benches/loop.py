"""Bench loop: the whole plumsa loop at N = 9.99 with its logic co-simulated."""
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice   # noqa: E402
import cosim   # noqa: E402
import phase   # noqa: E402

# logic wrapper rtl/pll_cosim.sv: d_cosim vectors, most significant bit first, as deck nodes
LOGIC_IN = ["REF_IN", "FB", "RSTN", "UP", "DN", "VHI", "VLO", "ACK", "RLOST"]
LOGIC_OUT = ["BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "ICP3", "ICP2", "ICP1", "ICP0", "FRZ",
             "PRE1", "PRE0", "SEL", "RSTREF", "RSTCKV", "POR_LOGIC", "P3", "P2", "P1", "P0", "LOCK", "IRQ"]

# top blocks/pll.spice, ports in order
TOP_PORTS = ["REF_IN", "CLK_OUT", "BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "ICP3", "ICP2",
             "ICP1", "ICP0", "FRZ", "PRE1", "PRE0", "P3", "P2", "P1", "P0", "SEL", "RSTREF",
             "RSTCKV", "POR", "FB", "UP", "DN", "VHI", "VLO", "ACK", "RLOST", "VCTRL", "CKV", "VDD", "VSS"]

FREF = 100e6
NINT, FRAC = 9, 0xFD71          # N = 9.98999 (999.0 MHz), the locked row's ratio
ICP = 9                         # Icp = 100 uA
BIAS_WAIT = 20                  # REF cycles of bias wait (the logic's floor)


def logic_params(band, nint, frac):
    """Register reset values of this run: forced band, the pump code, the shortest bias wait."""
    return dict(nint=nint, frac=frac, force_band=1, band=band, icp_auto=0, icp=ICP,
                bias_wait=BIAS_WAIT)


# Timeline. The logic closes the loop on the bias wait's last cycle (3 + BIAS_WAIT REF cycles after
# reset release) and the preset leaves VCTRL and C1 at mid-supply, so the loop settles within about
# a microsecond of closing. The locked row's window is the run's last 2 us, taken on CKV from
# T_SETTLE after the latest closing on, and the lock flag and the hand-over may fall inside it.
T_REL = 50e-9                   # reset release
T_CLOSE = T_REL + (3 + BIAS_WAIT + 2) * 10e-9     # latest closing
T_SETTLE = 1.0e-6               # closing to the window
T_FIT = 2e-6
T_GUARD = 20e-9                 # ACK to the power interval and the edge check
TSTEP = 20e-12                  # 50 steps a 1 GHz cycle
T_BAND = 16e-9                  # band runs: 6 periods after 10 ns, down to 375 MHz

# Device bypass lets the ring's bias line drift by a millivolt in the solution, which moves the
# ring by up to 0.5% (design failures, loop): the loop runs with bypass off.
OPTIONS = {"bench": ".option klu reltol=3e-3 trtol=10 bypass=0",
           "default": ".option bypass=0",
           "loose": ".option klu reltol=3e-3 trtol=10 bypass=1"}

BLOCKS = ["pfd", "cp", "lf", "vco", "div", "bias", "mux"]


def switches():
    """Development switches from the environment; signoff's run sets none of them.

    PLUMSA_BEHAV   "all" or blocks (pfd, cp, lf, vco, div, bias, mux) swapped for benches/behav
    PLUMSA_LOOP_N  "10" runs at N = 10.0 with the modulator static
    PLUMSA_LOOP_TOL "default" (ngspice's tolerances) or "loose" (with device bypass)
    PLUMSA_LOOP_SEL "held": SEL stays low, the CKV side of the mux never takes CLK_OUT; the figures
                   then come from CKV"""
    env = os.environ
    v = env.get("PLUMSA_BEHAV", "").strip()
    behav = list(BLOCKS) if v == "all" else [s.strip() for s in v.split(",") if s.strip()]
    bad = [s for s in behav if s not in BLOCKS]
    if bad:
        raise spice.BenchError(f"PLUMSA_BEHAV names unknown blocks: {bad}")
    n = env.get("PLUMSA_LOOP_N", "").strip()
    if n not in ("", "10"):
        raise spice.BenchError(f"PLUMSA_LOOP_N must be 10 or unset, not {n!r}")
    tol = env.get("PLUMSA_LOOP_TOL", "").strip() or "bench"
    if tol not in OPTIONS:
        raise spice.BenchError(f"PLUMSA_LOOP_TOL must be one of {sorted(OPTIONS)}, not {tol!r}")
    sel = env.get("PLUMSA_LOOP_SEL", "").strip()
    if sel not in ("", "held"):
        raise spice.BenchError(f"PLUMSA_LOOP_SEL must be held or unset, not {sel!r}")
    return dict(behav=behav, nint=10 if n else NINT, frac=0 if n else FRAC, tol=tol, held=bool(sel))


def describe(sw):
    parts = []
    if sw["behav"]:
        parts.append("PLUMSA_BEHAV=" + ("all" if set(sw["behav"]) == set(BLOCKS) else ",".join(sw["behav"])))
    if sw["nint"] == 10:
        parts.append("PLUMSA_LOOP_N=10")
    if sw["tol"] != "bench":
        parts.append("PLUMSA_LOOP_TOL=" + sw["tol"])
    if sw["held"]:
        parts.append("PLUMSA_LOOP_SEL=held")
    return " ".join(parts)


def name(blk, behav):
    return blk + "_behav" if blk in behav else blk


def behav_includes(behav):
    return "".join(f".include {os.path.join(spice.ROOT, 'benches', 'behav', b + '_behav.spice')}\n"
                   for b in behav)


def top_copy(behav):
    """blocks/pll.spice with the chosen instances renamed to NAME_behav, in the run folder."""
    with open(os.path.join(spice.ROOT, "blocks", "pll.spice")) as f:
        lines = f.read().splitlines()
    done = set()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) > 2 and tok[0].lower().startswith("x") and tok[-1] in behav:
            if tok[-1] in done:
                raise spice.BenchError(f"blocks/pll.spice has two {tok[-1]} instances")
            done.add(tok[-1])
            lines[i] = " ".join(tok[:-1] + [tok[-1] + "_behav"])
    if done != set(behav):
        raise spice.BenchError(f"no instance of {sorted(set(behav) - done)} in blocks/pll.spice")
    path = os.path.join(spice.run_dir(), "pll_top.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


CPU = [0.0]


def run_timed(deck, nm, timeout):
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, nm, timeout=timeout)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    CPU[0] += cpu
    spice.note(f"{nm}: ngspice CPU {cpu:.1f} s")
    return log


def band_deck(band, behav, vdd, options, nint):
    """Ring with its bias at mid-supply in one band, loaded by the divider and the mux; the band,
    modulus and POR lines come through the logic's output inverters."""
    d = spice.deck_head(f"plumsa loop: ring at mid-supply, band {band}")
    d += options + "\n"
    d += spice.drivers()
    d += behav_includes([b for b in behav if b in ("vco", "bias", "div", "mux")])
    if "div" in behav:
        d += cosim.div_model() + "\n"
    levels = {f"B{k}": (band >> k) & 1 for k in (4, 3, 2, 1, 0)}
    levels.update({f"P{k}": (nint >> k) & 1 for k in (3, 2, 1, 0)})
    levels["POR"] = 1
    lines = "".join(f"V{n}b {n}B 0 {0 if on else vdd}\nxd{n} {n}B {n} VDD 0 ctl_inv\n"
                    for n, on in levels.items())
    # a transistor ring solves to its metastable point in the operating point: kick it
    ics = [] if "vco" in behav else ["CKV"]
    ics += [] if "div" in behav else ["FB"]
    ics += [] if "mux" in behav else ["CLK_OUT"]
    ic = (".ic " + " ".join(f"v({n})=0" for n in ics) + "\n") if ics else ""
    d += f"""
Vdd VDD 0 {vdd}
Vc VC 0 {vdd / 2}
{lines}xbias IRCP IRV VDD 0 {name('bias', behav)}
xvco VC B4 B3 B2 B1 B0 IRV CKV VDD 0 {name('vco', behav)}
xdiv CKV P3 P2 P1 P0 FB VDD 0 {name('div', behav)}
xmux 0 CKV 0 0 0 POR ACK CLK_OUT VDD 0 {name('mux', behav)}
Cload CLK_OUT 0 1p
{ic}.save v(ckv)
.control
tran {TSTEP} {10e-9 + T_BAND} 0 {TSTEP}
meas tran ta when v(ckv)={vdd / 2} rise=1 td=10n
meas tran tb when v(ckv)={vdd / 2} rise=7 td=10n
quit
.endc
.end
"""
    return d


def pick_band(behav, vdd, options, ftarget, nint):
    """Band nearest the target at mid-supply: bisection for the lowest band at or above it, then
    its lower neighbour."""
    freq = {}

    def f(band):
        if band not in freq:
            log = run_timed(band_deck(band, behav, vdd, options, nint), f"band{band}", timeout=900)
            m = spice.measures(log, ["ta", "tb"])
            if not m["tb"] > m["ta"] > 0:
                raise spice.BenchError(f"band {band}: no ring edges")
            freq[band] = 6.0 / (m["tb"] - m["ta"])
            spice.note(f"loop {os.environ.get('SIGNOFF_CORNER', '')}: band {band} of 32: "
                       f"{freq[band] / 1e6:.1f} MHz at mid-supply")
        return freq[band]

    lo, hi = 0, 31
    while lo < hi:
        mid = (lo + hi) // 2
        if f(mid) >= ftarget:
            hi = mid
        else:
            lo = mid + 1
    cands = [b for b in (lo - 1, lo) if 0 <= b <= 31]
    band = min(cands, key=lambda b: abs(f(b) - ftarget))
    spice.note(f"band {band}: {freq[band] / 1e6:.1f} MHz at mid-supply (target {ftarget / 1e6:.2f} MHz)")
    return band


def loop_deck(sw, band, vdd, tstop, top, models, run_name, waves):
    behav = sw["behav"]
    n = sw["nint"] + sw["frac"] / 65536.0
    # Transistor latches and rings solve to their metastable mid-point in the operating point, and
    # an adc_bridge at exactly its threshold never settles: pin each transistor block's outputs that
    # reach a bridge or a ring low for the operating point.
    ics = {"pfd": ["UP", "DN"], "div": ["FB"], "mux": ["ACK", "CLK_OUT"], "vco": ["CKV"]}
    ic_lines = "".join(f".ic v({n_})=0\n" for b, ns in ics.items() if b not in behav for n_ in ns)
    d = spice.deck_head(f"plumsa loop at N = {n:.5f}: {run_name}")
    d += OPTIONS[sw["tol"]] + "\n"
    d += spice.drivers()
    d += behav_includes(behav)
    d += f".include {top}\n"
    d += models

    # Each control leaves the logic through its own output inverter (ctl_inv), fed the complement
    # by an inverted bridge. The inverters and the reference buffer have a supply of their own
    # (VDL), so VDD carries the transistor loop alone.
    controls = [p for p in LOGIC_OUT if p in TOP_PORTS]
    if sw["held"]:
        controls.remove("SEL")
    drive = "".join(f"xd{p} LB_{p} {p} VDL 0 ctl_inv\n" for p in controls)
    if sw["held"]:
        drive += "* SEL held low: the CKV side never takes CLK_OUT\nxdSEL VDL SEL VDL 0 ctl_inv\n"
    observed = [p for p in LOGIC_OUT if p not in TOP_PORTS]
    dig_in = ["d_" + p.lower() for p in LOGIC_IN]
    dig_out = ["q_" + p.lower() for p in LOGIC_OUT]
    ports = " ".join("0" if p == "VSS" else p for p in TOP_PORTS)
    save = " ".join(w for w in waves if w.startswith("v(")) + " vdd#branch vdl#branch"
    d += f"""
Vdd VDD 0 {vdd}
Vdl VDL 0 {vdd}
* 100 MHz reference through the crystal buffer
Vref REF_SRC 0 PULSE(0 {vdd} 2n 200p 200p 4.8n 10n)
xdref REF_SRC REF_IN VDL 0 ref_drv
Vrst RSTN 0 PWL(0 0 {T_REL} 0 {T_REL + 200e-12} {vdd})
* The mux's POR is the chip's reset itself, high from t = 0: the logic's copy (POR_LOGIC) comes
* after its bridge, too late for the flops' power-up state
Vporb PORB 0 PWL(0 0 {T_REL} 0 {T_REL + 200e-12} {vdd})
xdPOR PORB POR VDL 0 ctl_inv
{drive}xpll {ports} pll
Cload CLK_OUT 0 1p
* logic: one input and one output vector
alg_in [{' '.join(LOGIC_IN)}] [{' '.join(dig_in)}] lg_in
.model lg_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [{' '.join(dig_in)}]
+ [{' '.join(dig_out)}]
+ pll_logic_sim
alg_out [{' '.join('q_' + p.lower() for p in controls)}]
+ [{' '.join('LB_' + p for p in controls)}]
+ lg_inv
.model lg_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd / 2} t_rise=50p t_fall=50p
alg_obs [{' '.join('q_' + p.lower() for p in observed)}]
+ [{' '.join(observed)}]
+ lg_obs
.model lg_obs dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
.ic v(VCTRL)={vdd / 2} v(xpll.VZ)={vdd / 2}
{ic_lines}.save {save}
.control
tran {TSTEP} {tstop} 0 {TSTEP}
wrdata {os.path.join(spice.run_dir(), 'loop.txt')} {' '.join(waves)}
quit
.endc
.end
"""
    return d


def moving_avg(t, v, width, dt=10e-12):
    tu = np.arange(t[0], t[-1], dt)
    vu = np.interp(tu, t, v)
    n = max(1, int(round(width / dt)))
    return tu, np.convolve(vu, np.ones(n) / n, mode="same")


def command_line(corner):
    """The signoff command that made this run, read from its folder's name."""
    if os.sep + "pll.sim.loop" + os.sep in spice.run_dir():
        return f"signoff sim signoff/pll.toml loop --corner {corner}"
    return "signoff run signoff/pll.toml"


WAVES = ["v(vctrl)", "v(ckv)", "v(clk_out)", "v(frz)", "v(sel)", "v(ack)", "v(lock)", "i(vdd)",
         "i(vdl)"]


def first(times, what, after=0.0):
    later = [x for x in times if x >= after]
    if not later:
        raise spice.BenchError(f"{what} never came")
    return later[0]


def main():
    c = spice.corner()
    vdd = c["vdd"]
    sw = switches()
    behav = sw["behav"]
    n = sw["nint"] + sw["frac"] / 65536.0
    ftarget = n * FREF
    period = 1.0 / ftarget
    run_name = describe(sw) or "all blocks in transistors"
    source = ("the schematic, every block in transistors" if not behav else
              f"behavioural stand-ins for {', '.join(behav)}, the rest schematic (a development run)")
    spice.note(f"loop at {c['name']}: {run_name}; N = {n:.5f}; figures from {source}")

    # band nearest the target at mid-supply
    band = pick_band(behav, vdd, OPTIONS[sw["tol"]], ftarget, sw["nint"])

    # logic with this run's register values
    models = cosim.logic_model(**logic_params(band, sw["nint"], sw["frac"])) + "\n"
    if "div" in behav:
        models += cosim.div_model() + "\n"
    top = top_copy(behav)

    # loop: reset, bias wait, closing, settling, then the 2 us window
    tstop = T_CLOSE + T_SETTLE + T_FIT
    t0 = tstop - T_FIT
    spice.note(f"loop {c['name']}: {tstop * 1e6:.2f} us of loop, closing by {T_CLOSE * 1e6:.2f} us, "
               f"window {t0 * 1e6:.2f} to {tstop * 1e6:.2f} us")
    cpu0 = CPU[0]
    log = run_timed(loop_deck(sw, band, vdd, tstop, top, models, run_name, WAVES), "loop",
                    timeout=3600)
    cosim.check_log(log)
    spice.note(f"loop: {(CPU[0] - cpu0) / (tstop * 1e6):.0f} CPU-s a simulated microsecond")

    raw = os.path.join(spice.run_dir(), "loop.txt")
    t, (vc, ckv, out, frz, sel, ack, lock, ivdd, ivdl) = spice.wrdata(raw)
    os.remove(raw)      # tens of MB of waveform: the run keeps lock.csv and the logs

    # sequence: closing, lock flag, SEL, ACK
    half = vdd / 2
    t_close = first(spice.crossings(t, frz, half, rising=False), "closing (FRZ falling)")
    if t_close > T_CLOSE:
        raise spice.BenchError(f"the loop closed at {t_close * 1e9:.1f} ns, after the latest "
                               f"{T_CLOSE * 1e9:.1f} ns: the settling before the window is short")
    if np.max(frz[t > t_close + 1e-9]) > half:
        raise spice.BenchError("FRZ rose again after closing: the logic left the closed loop")
    t_lock = first(spice.crossings(t, lock, half, rising=True), "the lock flag", t_close)
    if np.min(lock[t > t_lock + 1e-9]) < half:
        raise spice.BenchError("the lock flag fell after rising")
    if sw["held"]:
        if np.max(ack) > half:
            raise spice.BenchError("ACK rose with SEL held low")
        t_sel = t_ack = None
        spice.note(f"closed {t_close * 1e6:.3f} us, lock flag {t_lock * 1e6:.3f} us; SEL held low")
    else:
        t_sel = first(spice.crossings(t, sel, half, rising=True), "SEL", t_lock)
        t_ack = first(spice.crossings(t, ack, half, rising=True), "ACK", t_sel)
        if np.min(ack[t > t_ack + 1e-9]) < half:
            raise spice.BenchError("ACK fell after the hand-over")
        if t_ack > tstop - 0.5e-6:
            raise spice.BenchError(f"hand-over at {t_ack * 1e6:.3f} us leaves less than 0.5 us of "
                                   f"the run after it")
        spice.note(f"closed {t_close * 1e6:.3f} us, lock flag {t_lock * 1e6:.3f} us, "
                   f"SEL {t_sel * 1e6:.3f} us, ACK {t_ack * 1e6:.3f} us, "
                   f"window {t0 * 1e6:.3f} to {tstop * 1e6:.3f} us")

    # locked: CKV's edges over the window against the ideal N x fref grid
    eck = spice.crossings(t, ckv, half, rising=True)
    ew = eck[(eck >= t0) & (eck <= tstop)]
    try:
        fig = phase.figures(ew, period)
        wins = phase.window_ppm(eck[eck >= t_close], period, 0.25e-6)
    except phase.PhaseError as err:
        raise spice.BenchError(f"CKV: {err}") from err
    spice.note(f"CKV {ftarget * (1 + fig['ppm'] * 1e-6) / 1e6:.4f} MHz from {len(ew)} edges "
               f"(target {ftarget / 1e6:.4f} MHz), {fig['ppm']:+.1f} ppm")
    spice.note("CKV 0.25 us windows from closing (start us: ppm): "
               + " ".join(f"{s_ * 1e6:.2f}: {p:+.0f}" for s_, p in wins))

    # CLK_OUT repeats CKV's edges from the hand-over on
    if not sw["held"]:
        eout = spice.crossings(t, out, half, rising=True)
        a = max(t_ack, t0) + T_GUARD
        try:
            fo = phase.follows(eout, eck, a, tstop - T_GUARD)
            fig_out = phase.figures(eout[(eout >= t_ack + T_GUARD) & (eout <= tstop - T_GUARD)], period)
        except phase.PhaseError as err:
            raise spice.BenchError(f"CLK_OUT after the hand-over: {err}") from err
        spice.note(f"CLK_OUT from {fo['start'] * 1e6:.3f} to {fo['stop'] * 1e6:.3f} us: {fo['n_out']} "
                   f"rising edges against CKV's {fo['n_in']}, {fo['delay'] * 1e12:.0f} ps behind, "
                   f"{fo['spread'] * 1e12:.1f} ps spread; {fig_out['ppm']:+.1f} ppm from ACK on")
        if fo["n_out"] != fo["n_in"] or fo["spread"] > fo["period"] / 4:
            raise spice.BenchError("CLK_OUT does not repeat CKV's edges after the hand-over")

    # power: the loop's own supply from the hand-over on
    p_from = (t_ack if t_ack is not None else t_lock) + T_GUARD
    try:
        i_loop = phase.mean_between(t, -ivdd, p_from, tstop)
        i_logic = phase.mean_between(t, -ivdl, p_from, tstop)
    except phase.PhaseError as err:
        raise spice.BenchError(f"supply current: {err}") from err
    spice.note(f"VDD {i_loop * 1e3:.3f} mA from {p_from * 1e6:.3f} to {tstop * 1e6:.3f} us; the logic's "
               f"output inverters and the reference buffer (VDL, not counted) {i_logic * 1e3:.3f} mA")

    # VCTRL settling, ripple filtered (100 ns centred average)
    tu, vf = moving_avg(t, vc, 100e-9)
    inside = (tu >= t0 + 50e-9) & (tu <= tstop - 50e-9)
    final = float(np.mean(vf[inside]))
    try:
        t_settle = phase.settle_time(tu, vf, t_close, tstop - 50e-9, final, 5e-3)
    except phase.PhaseError as err:
        raise spice.BenchError(f"VCTRL: {err}") from err
    spice.note(f"VCTRL final {final:.4f} V (mid {half:.3f} V), 100 ns means over the window "
               f"{(np.max(vf[inside]) - np.min(vf[inside])) * 1e3:.1f} mV peak to peak")

    # lock.csv: 10 ns bins of VCTRL and the CKV frequency, with the timeline in its head
    fi = 1.0 / np.diff(eck)
    tm = 0.5 * (eck[1:] + eck[:-1])
    bins = np.arange(0, tstop + 1e-12, 10e-9)
    rows = []
    for lo, hi in zip(bins[:-1], bins[1:]):
        sv = (t >= lo) & (t < hi)
        sf = (tm >= lo) & (tm < hi)
        if sv.any() and sf.any():
            rows.append((0.5 * (lo + hi) * 1e6, vc[sv].mean(), fi[sf].mean() / 1e6))
    csv = os.path.join(spice.run_dir(), "lock.csv")
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    cmd = command_line(c["name"]) + (f" with {describe(sw)}" if describe(sw) else "")
    events = [("closed", t_close), ("lock flag", t_lock), ("SEL", t_sel), ("ACK", t_ack)]
    with open(csv, "w") as fh:
        fh.write(f"# plumsa loop, corner {c['name']}, {run_name}, band {band}, N {n:.5f}\n")
        fh.write(f"# run: {cmd}, {stamp}\n")
        fh.write("# events (us): " + ", ".join(f"{k} {v * 1e6:.3f}" for k, v in events if v is not None)
                 + f", window {t0 * 1e6:.3f} {tstop * 1e6:.3f}, power {p_from * 1e6:.3f} {tstop * 1e6:.3f}\n")
        fh.write(f"# {fig['ppm']:+.1f} ppm: CKV's edge times over the window (least-squares fit); "
                 f"{i_loop * vdd * 1e3:.2f} mW: mean VDD current over the power span (ACK + "
                 f"{T_GUARD * 1e9:.0f} ns to the end, CLK_OUT into 1 pF); {source}\n")
        fh.write("t_us,vctrl_v,f_ckv_mhz\n")
        for r in rows:
            fh.write(f"{r[0]:.4f},{r[1]:.5f},{r[2]:.3f}\n")
    spice.note(f"wrote {csv}")

    spice.note(f"figures from {source}")
    spice.note(f"freq_error_ppm: CKV, least-squares fit of {len(ew)} rising-edge times from "
               f"{t0 * 1e6:.3f} to {tstop * 1e6:.3f} us against N x fref; the lock flag and the "
               f"hand-over fall inside the window")
    spice.figure("freq_error_ppm", abs(fig["ppm"]))
    spice.note("phase_range_ps, phase_resid_ps: CKV's edge times less the ideal grid over the same "
               "window, range and rms residual of the linear fit")
    spice.figure("phase_range_ps", fig["range"] * 1e12)
    spice.figure("phase_resid_ps", fig["resid"] * 1e12)
    spice.note(f"power_mw: mean VDD current x {vdd} V from {p_from * 1e6:.3f} to {tstop * 1e6:.3f} us "
               f"(ACK + {T_GUARD * 1e9:.0f} ns to the end), every block and CLK_OUT into 1 pF at the "
               f"PLL's rate; the logic's output inverters and the reference buffer excluded")
    spice.figure("power_mw", i_loop * vdd * 1e3)
    spice.note("cpu_s: ngspice CPU of the band runs and the loop run")
    spice.figure("cpu_s", CPU[0])
    spice.note("lock_settle_us: closing to VCTRL's 100 ns mean staying within 5 mV of its window mean")
    spice.figure("lock_settle_us", t_settle * 1e6)


if __name__ == "__main__":
    spice.main(main)
