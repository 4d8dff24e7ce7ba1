"""Bench loop: the settling run and ten reference cycles on transistors, at N = 9.99."""
import json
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
# controls that reach a block in the settling run; the others are only watched
SETTLE_CONTROLS = ["BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "ICP3", "ICP2", "ICP1", "ICP0", "FRZ",
                   "PRE1", "PRE0", "SEL", "P3", "P2", "P1", "P0"]

# top blocks/pll.spice, ports in order
TOP_PORTS = ["REF_IN", "CLK_OUT", "BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "ICP3", "ICP2",
             "ICP1", "ICP0", "FRZ", "PRE1", "PRE0", "P3", "P2", "P1", "P0", "SEL", "RSTREF",
             "RSTCKV", "POR", "FB", "UP", "DN", "VHI", "VLO", "ACK", "RLOST", "VCTRL", "CKV", "VDD", "VSS"]

FREF = 100e6
TREF = 1.0 / FREF
NINT, FRAC = 9, 0xFD71          # N = 9.98999 (999.0 MHz), the locked row's ratio
ICP = 9                         # Icp = 100 uA
BIAS_WAIT = 20                  # REF cycles of bias wait (the logic's floor)
N = NINT + FRAC / 65536.0
FTARGET = N * FREF

# Device bypass lets the ring's bias line drift by a millivolt in the solution (design failures,
# loop): every run here has it off. With the logic co-simulated ngspice lowers trtol to 1, and the
# settling runs keep that, since 10 let the behavioural ring's phase wander (design failures).
OPTIONS = ".option klu reltol=3e-3 trtol=10 bypass=0"
TSTEP = 20e-12                  # ring runs: 50 steps a 1 GHz cycle

# ring runs: the band at mid-supply, then the fit points in that band
RING_FROM = 8e-9                # the ring's start-up
BAND_PERIODS, BAND_FMIN = 6, 0.35e9             # band runs: 6 periods, down to 350 MHz
FIT_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)     # VCTRL from mid-supply (V)
FIT_PERIODS, FIT_FMIN = 20, 0.8e9

# Settling run. The logic closes the loop on the bias wait's last cycle (3 + BIAS_WAIT REF cycles
# after reset release), 1 us is left for settling, and the locked row's window is the last 2 us.
# Nothing toggles at the ring's rate, so the step is bounded at 50 ps (200 a REF cycle): the
# behavioural FB edge then lands within about 8 ps of its phase crossing, and REF's edges are
# breakpoints.
T_REL = 50e-9
T_CLOSE = T_REL + (3 + BIAS_WAIT + 2) * TREF     # latest closing
T_SETTLE = 1.0e-6
T_FIT = 2e-6
TMAX_SETTLE = 50e-12

# Ten reference cycles on transistors. REF stays low while the ring, the divider and the mux's
# hand-over start from the operating point, with the pump frozen at the settling run's VCTRL and
# VZ. A first short run finds FB's edges; the run proper repeats it and adds one REF edge just
# after FB edge A - 1 (so the detector holds no pending DN), then REF on its grid from FB edge A
# at the settling run's phase offset, each edge moved by the phase step.
CYCLES = 10
T_FIND = 33e-9                  # the first run: FB edge A is the first after T_EDGE_A
T_EDGE_A = 20e-9
T_PAIR = 0.5e-9                 # the pairing REF edge after FB edge A - 1
T_P_AFTER = 4e-9                # P moves this long after each FB edge (mid-period)
STEP = 0.5e-9                   # the reference's phase step, early and late
T_RSTREF = 3e-9                 # the mux's REF side held clear: CLK_OUT goes to the ring at once
C1_OVER_C2 = 20.0               # the filter as drawn (blocks/lf.spice)


def logic_params(band):
    """Register reset values of this run: forced band, the pump code, the shortest bias wait."""
    return dict(nint=NINT, frac=FRAC, force_band=1, band=band, icp_auto=0, icp=ICP,
                bias_wait=BIAS_WAIT)


CPU = [0.0]


def run_timed(deck, name, timeout):
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, name, timeout=timeout)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    CPU[0] += cpu
    spice.note(f"{name}: ngspice CPU {cpu:.1f} s")
    return log


BENCH = ["loop"]                # the bench named in progress lines


def progress(text):
    print(f"{BENCH[0]} {os.environ.get('SIGNOFF_CORNER', '')}: {text}", flush=True)


def static_lines(levels, vdd, supply="VDD"):
    """Static controls, each through the logic's output inverter fed its complement."""
    return "".join(f"V{n}b {n}B 0 {0 if on else vdd}\nxd{n} {n}B {n} {supply} 0 ctl_inv\n"
                   for n, on in levels.items())


def bits(prefix, value, width):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width - 1, -1, -1)}


# ---------------------------------------------------------------- ring runs

def ring_deck(band, vdd, points, periods, fmin, title, nint=NINT):
    """Ring with its bias in one band, loaded by the divider (modulus nint) and the mux, VCTRL at
    each point in turn; the band, modulus and POR lines come through the logic's output inverters."""
    levels = bits("B", band, 5)
    levels.update(bits("P", nint, 4))
    levels["POR"] = 1
    d = spice.deck_head(f"plumsa loop: {title}")
    d += OPTIONS + "\n" + spice.drivers()
    d += f"""
Vdd VDD 0 {vdd}
Vc VC 0 {points[0]:.4f}
{static_lines(levels, vdd)}xbias IRCP IRV VDD 0 bias
xvco VC B4 B3 B2 B1 B0 IRV CKV VDD 0 vco
xdiv CKV P3 P2 P1 P0 FB VDD 0 div
xmux 0 CKV 0 0 0 POR ACK CLK_OUT VDD 0 mux
Cload CLK_OUT 0 1p
* a transistor ring solves to its metastable point in the operating point: kick it
.ic v(CKV)=0 v(FB)=0 v(CLK_OUT)=0
.save v(ckv)
.control
"""
    for k, v in enumerate(points):
        d += f"alter Vc dc={v:.4f}\n"
        d += f"tran {TSTEP} {RING_FROM + (periods + 2) / fmin:.4e} 0 {TSTEP}\n"
        d += f"meas tran ta{k} when v(ckv)={vdd / 2} rise=1 td={RING_FROM}\n"
        d += f"meas tran tb{k} when v(ckv)={vdd / 2} rise={periods + 1} td={RING_FROM}\n"
        d += "destroy all\n"
    d += "quit\n.endc\n.end\n"
    return d


def ring_points(band, vdd, points, name, periods=FIT_PERIODS, fmin=FIT_FMIN, nint=NINT):
    log = run_timed(ring_deck(band, vdd, points, periods, fmin, f"ring, band {band}, VCTRL {points}", nint),
                    name, timeout=900)
    m = spice.measures(log, [f"t{x}{k}" for k in range(len(points)) for x in "ab"])
    out = []
    for k, v in enumerate(points):
        span = m[f"tb{k}"] - m[f"ta{k}"]
        if not span > 0:
            raise spice.BenchError(f"band {band} at {v:.3f} V: no ring edges")
        out.append(periods / span)
    return np.array(out)


def pick_band(vdd):
    """Band nearest the target at mid-supply: bisection for the lowest band at or above it, then
    its lower neighbour."""
    freq = {}

    def f(band):
        if band not in freq:
            freq[band] = ring_points(band, vdd, [vdd / 2], f"band{band}", BAND_PERIODS, BAND_FMIN)[0]
            progress(f"band {band} of 32: {freq[band] / 1e6:.1f} MHz at mid-supply")
        return freq[band]

    lo, hi = 0, 31
    while lo < hi:
        mid = (lo + hi) // 2
        if f(mid) >= FTARGET:
            hi = mid
        else:
            lo = mid + 1
    cands = [b for b in (lo - 1, lo) if 0 <= b <= 31]
    return min(cands, key=lambda b: abs(f(b) - FTARGET))


def fit_ring(volts, freqs, v0):
    """Cubic in VCTRL - v0 (GHz), least squares; the ring must rise with VCTRL at every point."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(volts) < 4 or np.any(np.diff(freqs) <= 0) or np.any(np.diff(volts) <= 0):
        raise spice.BenchError("ring fit: fewer than four points, or frequency not rising with VCTRL")
    c3, c2, c1, c0 = np.polyfit(volts - v0, freqs / 1e9, 3)
    resid = freqs / 1e9 - np.polyval([c3, c2, c1, c0], volts - v0)
    return dict(c0=c0, c1=c1, c2=c2, c3=c3, v0=v0, resid_ppm=float(np.max(np.abs(resid / (freqs / 1e9)))) * 1e6)


def ring_at(fit, v):
    x = v - fit["v0"]
    return 1e9 * (fit["c0"] + fit["c1"] * x + fit["c2"] * x * x + fit["c3"] * x ** 3)


# ---------------------------------------------------------------- settling run

SETTLE_WAVES = ["v(vctrl)", "v(vz)", "v(ph)", "v(fb)", "v(ref_in)", "v(ref_src)", "v(up)", "v(dn)", "v(frz)",
                "v(sel)", "v(ack)", "v(lock)", "v(p3)", "v(p2)", "v(p1)", "v(p0)", "v(band4)",
                "v(band3)", "v(band2)", "v(band1)", "v(band0)", "i(vdd)"]


REF_PULSE = "PULSE(0 {vdd} 2n 200p 200p 4.8n 10n)"


def settle_deck(fit, vdd, tstop, models, path, n=N, ref=None, phase0=0.0, release=T_REL, tmax=TMAX_SETTLE,
                waves=SETTLE_WAVES):
    """The settling run's deck at ratio n. ref is REF's source (100 MHz pulses from 2 ns when
    None); phase0 is the ring's phase at t = 0 in CKV cycles (PH), which moves every FB edge.
    release is the reset pin's rise, tmax the largest time step, and waves the vectors written
    to path."""
    observed = [p for p in LOGIC_OUT if p not in SETTLE_CONTROLS]
    dig_in = ["d_" + p.lower() for p in LOGIC_IN]
    dig_out = ["q_" + p.lower() for p in LOGIC_OUT]
    d = spice.deck_head(f"plumsa loop at N = {n:.5f}: settling run, behavioural ring and divider")
    d += OPTIONS + "\n" + spice.drivers()
    for f in ("ringdiv_behav", "ack_behav"):
        d += f".include {os.path.join(spice.ROOT, 'benches', 'behav', f + '.spice')}\n"
    d += models
    params = " ".join(f"{k}={fit[k]:.9g}" for k in ("c0", "c1", "c2", "c3", "v0"))

    # Each control leaves the logic through its own output inverter (ctl_inv), fed the complement
    # by an inverted bridge. The inverters and the reference buffer have a supply of their own
    # (VDL), so VDD carries the detector, pump and bias alone.
    drive = "".join(f"xd{p} LB_{p} {p} VDL 0 ctl_inv\n" for p in SETTLE_CONTROLS)
    d += f"""
Vdd VDD 0 {vdd}
Vdl VDL 0 {vdd}
* 100 MHz reference through the crystal buffer
Vref REF_SRC 0 {ref or REF_PULSE.format(vdd=vdd)}
xdref REF_SRC REF_IN VDL 0 ref_drv
Vrst RSTN 0 PWL(0 0 {release} 0 {release + 200e-12} {vdd})
{drive}* detector, pump, filter and bias in transistors
xbias IREF_CP IREF_VCO VDD 0 bias
xpfd REF_IN FB UP UPB DN DNB RLOST VDD 0 pfd
xcp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF_CP VCTRL VZ VHI VLO VDD 0 cp
xlf VCTRL VZ 0 lf
* ring and divider, and the mux's ACK, behavioural
xring VCTRL P3 P2 P1 P0 FB PH VDD 0 ringdiv_behav {params} f0={n * FREF / 1e9:.9g}
xack SEL REF_IN FB ACK VDD 0 ack_behav
* logic: one input and one output vector
alg_in [{' '.join(LOGIC_IN)}] [{' '.join(dig_in)}] lg_in
.model lg_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [{' '.join(dig_in)}]
+ [{' '.join(dig_out)}]
+ pll_logic_sim
* An output the logic has not set yet (unknown until REF's first edge) is a low control: a bridge
* leaving its unknown level stopped runs with "Timestep too small" at that edge
alg_out [{' '.join('q_' + p.lower() for p in SETTLE_CONTROLS)}]
+ [{' '.join('LB_' + p for p in SETTLE_CONTROLS)}]
+ lg_inv
.model lg_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=50p t_fall=50p
alg_obs [{' '.join('q_' + p.lower() for p in observed)}]
+ [{' '.join(observed)}]
+ lg_obs
.model lg_obs dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
* a transistor latch solves to its metastable mid-point in the operating point: pin UP and DN
.ic v(VCTRL)={vdd / 2} v(VZ)={vdd / 2} v(PH)={phase0:.6g} v(UP)=0 v(DN)=0
.save {' '.join(w for w in waves if w.startswith('v('))} vdd#branch
.control
tran {tmax} {tstop} 0 {tmax}
wrdata {path} {' '.join(waves)}
quit
.endc
.end
"""
    return d


def first(times, what, after=0.0):
    later = [x for x in times if x >= after]
    if not later:
        raise spice.BenchError(f"{what} never came")
    return later[0]


def moving_avg(t, v, width, dt=10e-12):
    tu = np.arange(t[0], t[-1], dt)
    vu = np.interp(tu, t, v)
    n = max(1, int(round(width / dt)))
    return tu, np.convolve(vu, np.ones(n) / n, mode="same")


def code_at(t, lines, times, vdd):
    """Binary value of control lines (most significant first) at each time."""
    value = np.zeros(len(times), dtype=int)
    for v in lines:
        value = 2 * value + (np.interp(times, t, v) > vdd / 2)
    return value


def lock_point(t, v, efb, eref, moduli, t0, vdd):
    """The transistor cycles' starting point in a settling run's window from t0 on; writes
    lock_point.json into the run folder and returns it.

    The lock point is an FB edge in the window from which REF's offset over the next ten cycles
    (the MASH's pattern) averages to its mean over the window, so the transistor cycles start
    with no net correction of their own; its modulus sequence, REF's offset and VZ (C1's node,
    where VCTRL rests between pulses)."""
    half = vdd / 2
    offsets = np.array([eref[np.argmin(np.abs(eref - e))] - e for e in efb])
    inwin = [k for k in range(len(efb)) if t0 <= efb[k] and k + CYCLES + 4 < len(efb)]
    if not inwin:
        raise spice.BenchError("no FB edge in the window with ten cycles after it")
    mean_win = float(np.mean(offsets[inwin]))
    k0 = min(inwin, key=lambda k: abs(np.mean(offsets[k:k + CYCLES]) - mean_win))
    i0 = int(np.argmin(np.abs(t - (efb[k0] - 1e-9))))
    src = spice.crossings(t, v["ref_src"], half, rising=True)
    n_ref = min(len(src), len(eref))
    start = dict(vctrl=float(v["vz"][i0]), vz=float(v["vz"][i0]), moduli=[int(m) for m in moduli[k0:]],
                 offset=float(offsets[k0]), fb_index=k0, t_fb=float(efb[k0]),
                 pattern=[float(x) for x in offsets[k0:k0 + CYCLES]],
                 ref_delay=float(np.median(eref[:n_ref] - src[:n_ref])))
    spice.note(f"settling run: lock point at FB edge {k0} ({efb[k0] * 1e6:.4f} us): VZ "
               f"{start['vz']:.4f} V, REF {start['offset'] * 1e12:+.0f} ps from FB; moduli from there "
               f"{' '.join(str(m) for m in start['moduli'][:CYCLES + 4])}; REF less FB over the next ten "
               f"cycles {' '.join(f'{x * 1e12:+.0f}' for x in start['pattern'])} ps (mean "
               f"{np.mean(start['pattern']) * 1e12:+.0f}), over the window {np.min(offsets[inwin]) * 1e12:+.0f} "
               f"to {np.max(offsets[inwin]) * 1e12:+.0f} ps (mean {mean_win * 1e12:+.0f}); reference "
               f"buffer delay {start['ref_delay'] * 1e12:.0f} ps")
    with open(os.path.join(spice.run_dir(), "lock_point.json"), "w") as fh:
        json.dump(start, fh, indent=1)
    return start


def settle(band, fit, vdd):
    """The settling run and its figures; returns what the transistor cycles start from."""
    models = cosim.logic_model(**logic_params(band)) + "\n" + cosim.ringdiv_model() + "\n"
    tstop = T_CLOSE + T_SETTLE + T_FIT
    t0 = tstop - T_FIT
    progress(f"settling run: {tstop * 1e6:.2f} us, closing by {T_CLOSE * 1e6:.2f} us, "
             f"window {t0 * 1e6:.2f} to {tstop * 1e6:.2f} us")
    raw = os.path.join(spice.run_dir(), "settle.txt")
    cpu0 = CPU[0]
    log = run_timed(settle_deck(fit, vdd, tstop, models, raw), "settle", timeout=1500)
    cosim.check_log(log)
    cpu = CPU[0] - cpu0
    spice.note(f"settling run: {cpu / (tstop * 1e6):.0f} CPU-s a simulated microsecond")
    t, w = spice.wrdata(raw)
    os.remove(raw)      # tens of MB of waveform: the run keeps lock.csv and the logs
    v = dict(zip([s[2:-1] if s.startswith("v(") else s for s in SETTLE_WAVES], w))
    half = vdd / 2

    # the fitted band held from reset release on
    codes = code_at(t, [v[f"band{k}"] for k in (4, 3, 2, 1, 0)], t[t > T_REL + 20e-9], vdd)
    if np.any(codes != band):
        raise spice.BenchError(f"the band lines left band {band}: the ring's fit no longer holds")

    # sequence: closing, lock flag, SEL, ACK
    t_close = first(spice.crossings(t, v["frz"], half, rising=False), "closing (FRZ falling)")
    if t_close > T_CLOSE:
        raise spice.BenchError(f"the loop closed at {t_close * 1e9:.1f} ns, after the latest "
                               f"{T_CLOSE * 1e9:.1f} ns: the settling before the window is short")
    if np.max(v["frz"][t > t_close + 1e-9]) > half:
        raise spice.BenchError("FRZ rose again after closing: the logic left the closed loop")
    t_lock = first(spice.crossings(t, v["lock"], half, rising=True), "the lock flag", t_close)
    if np.min(v["lock"][t > t_lock + 1e-9]) < half:
        raise spice.BenchError("the lock flag fell after rising")
    t_sel = first(spice.crossings(t, v["sel"], half, rising=True), "SEL", t_lock)
    t_ack = first(spice.crossings(t, v["ack"], half, rising=True), "ACK", t_sel)
    spice.note(f"settling run: closed {t_close * 1e6:.3f} us, lock flag {t_lock * 1e6:.3f} us, "
               f"SEL {t_sel * 1e6:.3f} us, ACK {t_ack * 1e6:.3f} us, window {t0 * 1e6:.3f} to "
               f"{tstop * 1e6:.3f} us")

    # locked: the ring's edges (whole cycles of its phase) over the window
    cycles = v["ph"] + FTARGET * t
    try:
        eck = phase.phase_edges(t, cycles)
        ew = eck[(eck >= t0) & (eck <= tstop)]
        fig = phase.figures(ew, 1.0 / FTARGET)
        wins = phase.window_ppm(eck[eck >= t_close], 1.0 / FTARGET, 0.25e-6)
    except phase.PhaseError as err:
        raise spice.BenchError(f"ring phase: {err}") from err
    spice.note(f"settling run: ring {FTARGET * (1 + fig['ppm'] * 1e-6) / 1e6:.4f} MHz from {len(ew)} "
               f"edges (target {FTARGET / 1e6:.4f} MHz), {fig['ppm']:+.1f} ppm")
    spice.note("settling run: ring 0.25 us windows from closing (start us: ppm): "
               + " ".join(f"{s * 1e6:.2f}: {p:+.0f}" for s, p in wins))

    # FB against REF over the same window
    efb = spice.crossings(t, v["fb"], half, rising=True)
    eref = spice.crossings(t, v["ref_in"], half, rising=True)
    fbw = efb[(efb >= t0) & (efb <= tstop)]
    try:
        fig_fb = phase.figures(fbw, TREF)
    except phase.PhaseError as err:
        raise spice.BenchError(f"FB: {err}") from err
    spice.note(f"settling run: FB {fig_fb['ppm']:+.1f} ppm against REF from {len(fbw)} edges "
               f"(times N, the same as the ring's if no cycle slips)")

    # VCTRL settling, ripple filtered (100 ns centred average)
    tu, vf = moving_avg(t, v["vctrl"], 100e-9)
    inside = (tu >= t0 + 50e-9) & (tu <= tstop - 50e-9)
    final = float(np.mean(vf[inside]))
    try:
        t_settle = phase.settle_time(tu, vf, t_close, tstop - 50e-9, final, 5e-3)
    except phase.PhaseError as err:
        raise spice.BenchError(f"VCTRL: {err}") from err
    spice.note(f"settling run: VCTRL final {final:.4f} V, 100 ns means over the window "
               f"{(np.max(vf[inside]) - np.min(vf[inside])) * 1e3:.1f} mV peak to peak; the ring's "
               f"fit gives {ring_at(fit, final) / 1e6:.3f} MHz there")

    # the lock point for the transistor cycles
    moduli = code_at(t, [v[f"p{k}"] for k in (3, 2, 1, 0)], efb, vdd)
    start = lock_point(t, v, efb, eref, moduli, t0, vdd)

    # the MASH's moduli in the window, and their mean against N
    win_mod = moduli[(efb >= t0) & (efb <= tstop)]
    spice.note(f"settling run: {len(win_mod)} moduli in the window, mean {np.mean(win_mod):.4f} "
               f"(N {N:.5f}), {np.min(win_mod)} to {np.max(win_mod)}")

    # lock.csv: 10 ns bins of VCTRL and the ring's frequency, with the timeline in its head
    fi = 1.0 / np.diff(eck)
    tm = 0.5 * (eck[1:] + eck[:-1])
    bins = np.arange(0, tstop + 1e-12, 10e-9)
    rows = []
    for lo, hi in zip(bins[:-1], bins[1:]):
        sv = (t >= lo) & (t < hi)
        sf = (tm >= lo) & (tm < hi)
        if sv.any() and sf.any():
            rows.append((0.5 * (lo + hi) * 1e6, v["vctrl"][sv].mean(), fi[sf].mean() / 1e6))
    csv = os.path.join(spice.run_dir(), "lock.csv")
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    events = [("closed", t_close), ("lock flag", t_lock), ("SEL", t_sel), ("ACK", t_ack)]
    with open(csv, "w") as fh:
        fh.write(f"# plumsa loop, settling run (behavioural ring and divider fitted to the transistor "
                 f"ring at {os.environ.get('SIGNOFF_CORNER', '')}; detector, pump, filter and bias in "
                 f"transistors), band {band}, N {N:.5f}\n")
        fh.write(f"# run: {command_line()}, {stamp}\n")
        fh.write("# events (us): " + ", ".join(f"{k} {x * 1e6:.3f}" for k, x in events)
                 + f", window {t0 * 1e6:.3f} {tstop * 1e6:.3f}\n")
        fh.write(f"# {fig['ppm']:+.1f} ppm: the behavioural ring's edge times over the window "
                 f"(least-squares fit) against N x 100 MHz; settling run\n")
        fh.write("t_us,vctrl_v,f_ring_mhz\n")
        for r in rows:
            fh.write(f"{r[0]:.4f},{r[1]:.5f},{r[2]:.3f}\n")
    spice.note(f"wrote {csv}")

    return dict(fig=fig, fig_fb=fig_fb, t_lock=t_lock, t_close=t_close, t_settle=t_settle,
                start=start, n_window=len(ew), t0=t0, tstop=tstop, cpu=cpu)


def command_line():
    """The signoff command that made this run, read from its folder's name."""
    if os.sep + "pll.sim.loop" + os.sep in spice.run_dir():
        return f"signoff sim signoff/pll.toml loop --corner {os.environ.get('SIGNOFF_CORNER', '')}"
    return "signoff run signoff/pll.toml"


# ---------------------------------------------------------------- ten cycles on transistors

CYCLE_WAVES = ["v(ckv)", "v(fb)", "v(ref_in)", "v(ref_src)", "v(up)", "v(dn)", "v(vctrl)",
               "v(xpll.vz)", "v(ack)", "v(clk_out)", "v(p3)", "v(p2)", "v(p1)", "v(p0)", "i(vdd)",
               "i(vdl)"]


def pwl(points):
    return "PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in points) + ")"


def edges_pwl(rises, vdd, edge=200e-12):
    """REF source: low, then a pulse at each rising edge time, half a REF period wide, or up to
    1 ns before the next edge."""
    pts = [(0.0, 0.0)]
    for k, r in enumerate(rises):
        width = TREF / 2 - edge
        if k + 1 < len(rises):
            width = min(width, rises[k + 1] - r - 2 * edge - 1e-9)
        pts += [(r, 0.0), (r + edge, vdd), (r + edge + width, vdd), (r + 2 * edge + width, 0.0)]
    return pwl(pts)


def code_pwl(value_times, bit, vdd, edge=50e-12):
    """Complement of one bit of a code that changes at the given times (for ctl_inv)."""
    pts = [(0.0, 0.0 if value_times[0][1] >> bit & 1 else vdd)]
    for tc, value in value_times[1:]:
        level = 0.0 if value >> bit & 1 else vdd
        pts += [(tc, pts[-1][1]), (tc + edge, level)]
    return pwl(pts)


def cycles_deck(band, vdd, start, ref_rises, p_changes, t_free, tstop, path, title, icp=ICP, n=N,
                tstep=TSTEP):
    ports = " ".join("0" if p == "VSS" else p for p in TOP_PORTS)
    static = bits("BAND", band, 5)
    static.update(bits("ICP", icp, 4))
    static.update(dict(PRE1=0, PRE0=0, SEL=1, RSTCKV=0))
    codes = "".join(f"VP{k}b P{k}B 0 {code_pwl(p_changes, k, vdd)}\nxdP{k} P{k}B P{k} VDL 0 ctl_inv\n"
                    for k in (3, 2, 1, 0))
    d = spice.deck_head(f"plumsa loop at N = {n:.5f}: {title}")
    d += OPTIONS + "\n" + spice.drivers()
    d += f".include {os.path.join(spice.ROOT, 'blocks', 'pll.spice')}\n"
    d += f"""
Vdd VDD 0 {vdd}
Vdl VDL 0 {vdd}
* reference through the crystal buffer: low while the loop starts, then on the lock point's grid
Vref REF_SRC 0 {edges_pwl(ref_rises, vdd) if ref_rises else 0}
xdref REF_SRC REF_IN VDL 0 ref_drv
* static controls through the logic's output inverters (their own supply, VDL)
{static_lines(static, vdd, 'VDL')}* the pump frozen until the lock point's grid starts
VFRZb FRZB 0 PWL(0 0 {t_free} 0 {t_free + 50e-12} {vdd})
xdFRZ FRZB FRZ VDL 0 ctl_inv
* the mux from its reset, its REF side held clear: CLK_OUT goes to the ring's side at once
VPORb PORB 0 PWL(0 0 1n 0 1.05n {vdd})
xdPOR PORB POR VDL 0 ctl_inv
VRSTREFb RSTREFB 0 PWL(0 0 {T_RSTREF} 0 {T_RSTREF + 50e-12} {vdd})
xdRSTREF RSTREFB RSTREF VDL 0 ctl_inv
* the MASH's moduli of the settling run from its lock point
{codes}xpll {ports} pll
Cload CLK_OUT 0 1p
* Transistor latches and rings solve to their metastable mid-point in the operating point: pin
* the outputs that reach a ring or a latch low
.ic v(VCTRL)={start['vctrl']:.5f} v(xpll.VZ)={start['vz']:.5f} v(UP)=0 v(DN)=0 v(FB)=0 v(CKV)=0
+ v(ACK)=0 v(CLK_OUT)=0
.save {' '.join(w for w in CYCLE_WAVES if w.startswith('v('))} vdd#branch vdl#branch
.control
tran {tstep:.6g} {tstop} 0 {tstep:.6g}
wrdata {path} {' '.join(CYCLE_WAVES)}
quit
.endc
.end
"""
    return d


def cycles_run(band, vdd, start, ref_rises, p_changes, t_free, tstop, name, title, **setting):
    raw = os.path.join(spice.run_dir(), name + ".txt")
    run_timed(cycles_deck(band, vdd, start, ref_rises, p_changes, t_free, tstop, raw, title, **setting),
              name, timeout=1200)
    t, w = spice.wrdata(raw)
    os.remove(raw)
    return t, dict(zip([s[2:-1].replace("xpll.", "") if s.startswith("v(") else s for s in CYCLE_WAVES], w))


def transistor_cycles(band, vdd, start, **setting):
    """Find FB's edges, then the ten cycles with REF early and late. setting may give the pump
    code (icp), the ratio for the title (n) and the time step (tstep)."""
    half = vdd / 2
    moduli = start["moduli"]
    if len(moduli) < CYCLES + 4:
        raise spice.BenchError(f"only {len(moduli)} moduli after the lock point")

    # the first run: REF low, the pump frozen, P at the lock point's first modulus
    progress("transistor cycles: finding FB's edges with REF low and the pump frozen")
    hold = [(0.0, moduli[0])]
    t, v = cycles_run(band, vdd, start, [], hold, T_FIND + 1e-9, T_FIND, "find",
                      "every block in transistors, finding FB's edges", **setting)
    efb = spice.crossings(t, v["fb"], half, rising=True)
    eck = spice.crossings(t, v["ckv"], half, rising=True)
    after = [k for k in range(len(efb)) if efb[k] > T_EDGE_A]
    if not after or after[0] < 1 or efb[after[0]] > T_FIND - 1e-9:
        raise spice.BenchError(f"no FB edge A between {T_EDGE_A * 1e9:.0f} and {T_FIND * 1e9:.0f} ns "
                               f"(FB edges at {np.round(efb * 1e9, 2)} ns)")
    a = efb[after[0]]
    before = efb[after[0] - 1]
    tck = float(np.median(np.diff(eck[eck > a - 8e-9])))
    t_ack = first(spice.crossings(t, v["ack"], half, rising=True), "ACK in the first run")
    spice.note(f"first run: FB edges {', '.join(f'{x * 1e9:.3f}' for x in efb)} ns; A at "
               f"{a * 1e9:.3f} ns, CKV period {tck * 1e12:.2f} ps, ACK at {t_ack * 1e9:.2f} ns")

    # reference buffer's delay, from the settling run's deck: the same cell into the same detector
    pred = [a]
    for m in moduli[:CYCLES + 2]:
        pred.append(pred[-1] + m * tck)
    p_changes = [(0.0, moduli[0])] + [(pred[j] + T_P_AFTER, moduli[j + 1]) for j in range(CYCLES + 2)]
    t_free = before + T_PAIR + 2e-9
    results = {}
    # REF's ramp crosses mid-supply 100 ps after it starts, then the buffer's delay
    grid0 = a + start["offset"] - start["ref_delay"] - 100e-12
    for label, shift in (("early", -STEP), ("late", STEP)):
        rises = [before + T_PAIR] + [grid0 + shift + j * TREF for j in range(CYCLES + 1)]
        tstop = rises[-1] + 1.5e-9
        progress(f"transistor cycles: REF {label} by {STEP * 1e12:.0f} ps, {tstop * 1e9:.0f} ns")
        t, v = cycles_run(band, vdd, start, rises, p_changes, t_free, tstop, f"cycles_{label}",
                          f"every block in transistors, ten cycles from lock, REF {label}", **setting)
        results[label] = (t, v, pred)
    return results, dict(a=a, before=before, tck=tck, t_ack=t_ack, t_free=t_free)



def judge_cycles(label, t, v, pred, vdd):
    """Counts, correction and power of one transistor run."""
    half = vdd / 2
    src = spice.crossings(t, v["ref_src"], half, rising=True)
    ref = spice.crossings(t, v["ref_in"], half, rising=True)
    efb = spice.crossings(t, v["fb"], half, rising=True)
    eck = spice.crossings(t, v["ckv"], half, rising=True)
    grid = ref[1:]                          # the pairing edge first, then the lock point's grid
    if len(grid) != CYCLES + 1:
        raise spice.BenchError(f"{label}: {len(grid)} REF edges on the grid, not {CYCLES + 1}")
    delay = float(np.median(ref - src[:len(ref)]))

    # count: CKV edges in every FB period against the modulus latched at its start
    fbw = efb[efb > pred[0] - 1e-9]
    latched = code_at(t, [v[f"p{k}"] for k in (3, 2, 1, 0)], fbw - 20e-12, vdd)
    try:
        counts, wrong = phase.period_counts(eck, fbw, latched[:-1])
        per_ref = phase.per_window(efb, grid[:CYCLES], TREF / 2)
    except phase.PhaseError as err:
        raise spice.BenchError(f"{label}: {err}") from err
    # and every FB period of the run but the first, which starts from the operating point
    run_fb = efb[1:]
    run_latched = code_at(t, [v[f"p{k}"] for k in (3, 2, 1, 0)], run_fb - 20e-12, vdd)
    try:
        counts_all, wrong_all = phase.period_counts(eck, run_fb, run_latched[:-1])
    except phase.PhaseError as err:
        raise spice.BenchError(f"{label}: {err}") from err

    # correction: the detector's net pump time and the control step over the ten cycles
    a, b = grid[0] - TREF / 2, grid[CYCLES] - TREF / 2
    try:
        balance = (phase.high_time(t, v["up"], half, a, b) - phase.high_time(t, v["dn"], half, a, b))
        i_loop = phase.mean_between(t, -v["i(vdd)"], a, b)
        i_drv = phase.mean_between(t, -v["i(vdl)"], a, b)
    except phase.PhaseError as err:
        raise spice.BenchError(f"{label}: {err}") from err
    # VCTRL's step: the level it settles to once a pulse's charge on C2 has spread into C1,
    # (C1 VZ + C2 VCTRL) / (C1 + C2), before the first pair and 1 ns before the eleventh. VCTRL
    # itself there still carries the last pulse, which follows the MASH's pattern.
    va = float(np.interp(grid[0] - 1e-9, t, v["vctrl"]))
    vb = float(np.interp(grid[CYCLES] - 1e-9, t, v["vctrl"]))
    za = float(np.interp(grid[0] - 1e-9, t, v["vz"]))
    zb = float(np.interp(grid[CYCLES] - 1e-9, t, v["vz"]))
    rest = (C1_OVER_C2 * (zb - za) + (vb - va)) / (C1_OVER_C2 + 1)
    ack_low = np.min(v["ack"][(t >= a) & (t <= b)]) < half
    offsets = [r - efb[np.argmin(np.abs(efb - r))] for r in grid[:CYCLES]]
    return dict(counts=counts, wrong=wrong, latched=latched, per_ref=per_ref, balance=balance,
                dv=rest, dvctrl=vb - va, dz=zb - za, i_loop=i_loop, i_drv=i_drv, span=(a, b), ack_low=ack_low,
                delay=delay, offsets=offsets, counts_all=counts_all, wrong_all=wrong_all)


def judge_all(runs, vdd, icp=ICP):
    """Judge both transistor runs and note what they show; returns them and the problems found."""
    judged = {}
    for label, (t, v, pred) in runs.items():
        j = judge_cycles(label, t, v, pred, vdd)
        judged[label] = j
        spice.note(f"transistor cycles, REF {label}: CKV edges a FB period {' '.join(str(x) for x in j['counts'])} "
                   f"against latched moduli {' '.join(str(x) for x in j['latched'][:-1])}; "
                   f"{len(j['wrong_all'])} wrong of {len(j['counts_all'])} periods in the whole run; "
                   f"FB edges a REF period {' '.join(str(x) for x in j['per_ref'])}; REF less FB "
                   f"{' '.join(f'{x * 1e12:+.0f}' for x in j['offsets'])} ps")
        spice.note(f"transistor cycles, REF {label}: UP less DN {j['balance'] * 1e12:+.0f} ps over ten "
                   f"cycles ({j['balance'] * (icp + 1) * 10e-6 * 1e15:+.1f} fC at the nominal Icp), "
                   f"VCTRL step {j['dv'] * 1e3:+.3f} mV at rest ((C1 VZ + C2 VCTRL) / (C1 + C2)), "
                   f"VZ {j['dz'] * 1e3:+.3f} mV, VCTRL itself {j['dvctrl'] * 1e3:+.2f} mV with the last "
                   f"pulse on C2; VDD "
                   f"{j['i_loop'] * 1e3:.3f} mA, the drivers and reference buffer (VDL) "
                   f"{j['i_drv'] * 1e3:.3f} mA; reference buffer delay {j['delay'] * 1e12:.0f} ps")
    problems = []
    for label, j in judged.items():
        if j["wrong"] or j["wrong_all"]:
            problems.append(f"REF {label}: CKV count differs from the latched modulus in FB periods "
                            f"{j['wrong_all']}")
        if np.any(j["per_ref"] != 1):
            problems.append(f"REF {label}: FB edges a REF period {list(j['per_ref'])}")
        if not phase.correction_right(label == "early", j["balance"], j["dv"]):
            problems.append(f"REF {label}: correction of the wrong sign (UP less DN "
                            f"{j['balance'] * 1e12:+.0f} ps, VCTRL step {j['dv'] * 1e3:+.2f} mV)")
        if j["ack_low"]:
            problems.append(f"REF {label}: CLK_OUT was not on the ring through the ten cycles")
    diff_dv = judged["early"]["dv"] - judged["late"]["dv"]
    diff_q = judged["early"]["balance"] - judged["late"]["balance"]
    spice.note(f"transistor cycles: early less late, UP less DN {diff_q * 1e12:+.0f} ps, VCTRL step "
               f"{diff_dv * 1e3:+.2f} mV")
    return judged, problems


# ---------------------------------------------------------------- bench

def main():
    c = spice.corner()
    vdd = c["vdd"]
    progress(f"N = {N:.5f}; the settling run with a behavioural ring and divider fitted at "
             f"{c['name']}, then ten reference cycles on transistors alone from its lock point")

    # band nearest the target at mid-supply, and the ring's curve in it
    band = pick_band(vdd)
    volts = [round(vdd / 2 + dv, 4) for dv in FIT_OFFSETS]
    progress(f"ring fit: band {band} at VCTRL {', '.join(f'{x:.2f}' for x in volts)} V")
    freqs = ring_points(band, vdd, volts, "ring_fit")
    fit = fit_ring(volts, freqs, vdd / 2)
    spice.note(f"ring fit, band {band} (transistor ring with bias, divider and mux loads): "
               + ", ".join(f"{x:.2f} V {f / 1e6:.2f} MHz" for x, f in zip(volts, freqs))
               + f"; f = {fit['c0']:.5f} + {fit['c1']:.5f} x + {fit['c2']:.5f} x^2 + {fit['c3']:.5f} x^3 "
               f"GHz, x = VCTRL - {fit['v0']:.2f} V; largest residual {fit['resid_ppm']:.0f} ppm")

    # settling run
    s = settle(band, fit, vdd)

    # ten cycles on transistors from the lock point
    runs, found = transistor_cycles(band, vdd, s["start"])
    judged, problems = judge_all(runs, vdd)

    # figures, each naming its run; without the right count and sign the locked row has no figure
    fig = s["fig"]
    for problem in problems:
        spice.note("ten cycles on transistors: " + problem)
    if problems:
        spice.note("freq_error_ppm is not given: the ten cycles on transistors do not show the right "
                   "count and a correction of the right sign")
    else:
        spice.note(f"freq_error_ppm: settling run (behavioural ring and divider fitted to the "
                   f"transistor ring at {c['name']}; detector, pump, filter, bias and logic as built), "
                   f"the ring's edge times from its phase, least-squares fit of {s['n_window']} edges "
                   f"from {s['t0'] * 1e6:.3f} to {s['tstop'] * 1e6:.3f} us against N x 100 MHz")
        spice.figure("freq_error_ppm", abs(fig["ppm"]))
    spice.note("phase_range_ps, phase_resid_ps: settling run, the ring's edges less the ideal grid over "
               "the same window, range and rms residual of the linear fit (a noiseless run: no random "
               "jitter)")
    spice.figure("phase_range_ps", fig["range"] * 1e12)
    spice.figure("phase_resid_ps", fig["resid"] * 1e12)
    spice.note("lock_flag_us: settling run, reset release to the lock flag; lock_settle_us: settling "
               "run, closing to VCTRL's 100 ns mean staying within 5 mV of its window mean")
    spice.figure("lock_flag_us", (s["t_lock"] - T_REL) * 1e6)
    spice.figure("lock_settle_us", s["t_settle"] * 1e6)
    i_loop = np.mean([j["i_loop"] for j in judged.values()])
    spans = "; ".join(f"REF {k} {j['span'][0] * 1e9:.2f} to {j['span'][1] * 1e9:.2f} ns"
                      for k, j in judged.items())
    spice.note(f"power_mw: ten cycles on transistors (every block, CLK_OUT on the ring into 1 pF), mean "
               f"VDD current x {vdd} V over ten REF periods of each run ({spans}), the two runs "
               f"averaged; the logic's output inverters and the reference buffer (VDL) excluded")
    spice.figure("power_mw", i_loop * vdd * 1e3)
    spice.note("driver_power_mw: ten cycles on transistors, VDL (the logic's output inverters and the "
               "reference buffer), reported apart")
    spice.figure("driver_power_mw", np.mean([j["i_drv"] for j in judged.values()]) * vdd * 1e3)
    spice.note("cycle_errors: ten cycles on transistors, FB periods whose CKV count differs from the "
               "latched modulus plus REF periods without exactly one FB edge, both runs")
    spice.figure("cycle_errors", sum(len(j["wrong_all"]) + int(np.sum(j["per_ref"] != 1))
                                     for j in judged.values()))
    spice.note("cpu_s: ngspice CPU of the ring runs, the settling run and the transistor runs")
    spice.figure("cpu_s", CPU[0])
    if problems:
        raise spice.BenchError("ten cycles on transistors: " + "; ".join(problems))


if __name__ == "__main__":
    spice.main(main)
