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


# The loop closes with FB anywhere in a REF period; the filter zero's slow tail (about 0.45 us an
# e-fold) must have decayed to a few ps before the fit window opens, 1.8 us after closing.
T_REL = 50e-9                   # reset release
T_SEL = T_REL + 1.5e-6         # latest hand-over: bias wait, closing, settling and the lock flag
T_AFTER_SEL = 0.3e-6            # hand-over to the fit window
T_FIT = 2e-6
TSTEP = 20e-12                  # 50 steps a 1 GHz cycle
T_BAND = 30e-9                  # band runs: 6 periods after 20 ns

# Device bypass lets the ring's bias line drift by a millivolt in the solution, which moves the
# ring by up to 0.5% (doc/failures.md, loop): the loop runs with bypass off.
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


def band_deck(band, behav, vdd, options):
    """Ring with its bias at mid-supply in one band, loaded by the divider and the mux."""
    d = spice.deck_head(f"plumsa loop: ring at mid-supply, band {band}")
    d += options + "\n"
    d += behav_includes([b for b in behav if b in ("vco", "bias", "div", "mux")])
    if "div" in behav:
        d += cosim.div_model() + "\n"
    bits = "".join(f"Vb{k} B{k} 0 {vdd if (band >> k) & 1 else 0}\n" for k in (4, 3, 2, 1, 0))
    # a transistor ring solves to its metastable point in the operating point: kick it
    ics = [] if "vco" in behav else ["CKV"]
    ics += [] if "div" in behav else ["FB"]
    ics += [] if "mux" in behav else ["CLK_OUT"]
    ic = (".ic " + " ".join(f"v({n})=0" for n in ics) + "\n") if ics else ""
    d += f"""
Vdd VDD 0 {vdd}
Vc VC 0 {vdd / 2}
{bits}Vp3 P3 0 {vdd}
Vp2 P2 0 0
Vp1 P1 0 {vdd}
Vp0 P0 0 0
Vpor POR 0 {vdd}
xbias IRCP IRV VDD 0 {name('bias', behav)}
xvco VC B4 B3 B2 B1 B0 IRV CKV VDD 0 {name('vco', behav)}
xdiv CKV P3 P2 P1 P0 FB VDD 0 {name('div', behav)}
xmux 0 CKV 0 0 0 POR ACK CLK_OUT VDD 0 {name('mux', behav)}
Cload CLK_OUT 0 1p
{ic}.save v(ckv)
.control
tran {TSTEP} {20e-9 + T_BAND} 0 {TSTEP}
meas tran ta when v(ckv)={vdd / 2} rise=1 td=20n
meas tran tb when v(ckv)={vdd / 2} rise=7 td=20n
quit
.endc
.end
"""
    return d


def pick_band(behav, vdd, options, ftarget):
    """Band nearest the target at mid-supply: bisection for the lowest band at or above it, then
    its lower neighbour."""
    freq = {}

    def f(band):
        if band not in freq:
            log = run_timed(band_deck(band, behav, vdd, options), f"band{band}", timeout=900)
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


def loop_deck(sw, band, vdd, tstop, top, models, run_name):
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

    # controls: bridge output L_NAME, then a kit buffer into the block's pin
    controls = [p for p in LOGIC_OUT if p in TOP_PORTS]
    if sw["held"]:
        controls.remove("SEL")
    drive = "".join(f"xd{p} L_{p} {p} VDD 0 ctl_drv\n" for p in controls)
    if sw["held"]:
        drive += "* SEL held low: the CKV side never takes CLK_OUT\nxdSEL 0 SEL VDD 0 ctl_drv\n"
    outs = [f"L_{p}" for p in LOGIC_OUT]
    dig_in = ["d_" + p.lower() for p in LOGIC_IN]
    dig_out = ["q_" + p.lower() for p in LOGIC_OUT]
    ports = " ".join("0" if p == "VSS" else p for p in TOP_PORTS)
    d += f"""
Vdd VDD 0 {vdd}
* 100 MHz reference through the crystal buffer
Vref REF_SRC 0 PULSE(0 {vdd} 2n 200p 200p 4.8n 10n)
xdref REF_SRC REF_IN VDD 0 ref_drv
Vrst RSTN 0 PWL(0 0 {T_REL} 0 {T_REL + 200e-12} {vdd})
* The mux's POR is the chip's reset itself, high from t = 0: the logic's copy (POR_LOGIC) comes
* after its bridge, too late for the flops' power-up state
Vpor POR_SRC 0 PWL(0 {vdd} {T_REL} {vdd} {T_REL + 200e-12} 0)
xdPOR POR_SRC POR VDD 0 ctl_drv
{drive}xpll {ports} pll
Cload CLK_OUT 0 1p
* logic: one input and one output vector
alg_in [{' '.join(LOGIC_IN)}] [{' '.join(dig_in)}] lg_in
.model lg_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [{' '.join(dig_in)}]
+ [{' '.join(dig_out)}]
+ pll_logic_sim
alg_out [{' '.join(dig_out)}]
+ [{' '.join(outs)}]
+ lg_out
.model lg_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
.ic v(VCTRL)={vdd / 2}
{ic_lines}.save v(vctrl) v(ckv) v(clk_out) v(frz) v(sel) v(ack) vdd#branch
.control
tran {TSTEP} {tstop} 0 {TSTEP}
meas tran iavg avg vdd#branch from={tstop - T_FIT} to={tstop}
wrdata {os.path.join(spice.run_dir(), 'loop.txt')} v(vctrl) v(ckv) v(clk_out) v(frz) v(sel) v(ack)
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


def main():
    c = spice.corner()
    vdd = c["vdd"]
    sw = switches()
    behav = sw["behav"]
    n = sw["nint"] + sw["frac"] / 65536.0
    ftarget = n * FREF
    run_name = describe(sw) or "all blocks in transistors"
    source = ("the schematic, every block in transistors" if not behav else
              f"behavioural stand-ins for {', '.join(behav)}, the rest schematic (a development run)")
    spice.note(f"loop at {c['name']}: {run_name}; N = {n:.5f}; figures from {source}")

    # band nearest the target at mid-supply
    band = pick_band(behav, vdd, OPTIONS[sw["tol"]], ftarget)

    # logic with this run's register values
    models = cosim.logic_model(**logic_params(band, sw["nint"], sw["frac"])) + "\n"
    if "div" in behav:
        models += cosim.div_model() + "\n"
    top = top_copy(behav)

    # loop: preset, closing, hand-over, fit window
    tstop = T_SEL + T_AFTER_SEL + T_FIT
    spice.note(f"loop {c['name']}: {tstop * 1e6:.2f} us of loop, hand-over near {T_SEL * 1e6:.2f} us")
    log = run_timed(loop_deck(sw, band, vdd, tstop, top, models, run_name), "loop", timeout=6 * 3600)
    cosim.check_log(log)
    iavg = spice.measures(log, ["iavg"])["iavg"]

    raw = os.path.join(spice.run_dir(), "loop.txt")
    t, (vc, ckv, out, frz, sel, ack) = spice.wrdata(raw)
    os.remove(raw)      # tens of MB of waveform: the run keeps lock.csv and the logs
    t0 = tstop - T_FIT

    # sequence: closed, handed over before the window and held there
    tf = spice.crossings(t, frz, vdd / 2, rising=False)
    if len(tf) < 1:
        raise spice.BenchError("the logic did not close the loop (FRZ never fell)")
    if sw["held"]:
        if np.max(ack) > vdd / 2:
            raise spice.BenchError("ACK rose with SEL held low")
        clock, which = ckv, "CKV"
        spice.note(f"loop closed at {tf[0] * 1e9:.1f} ns; SEL held low, figures from CKV")
    else:
        ts = spice.crossings(t, sel, vdd / 2, rising=True)
        ta = spice.crossings(t, ack, vdd / 2, rising=True)
        if len(ts) < 1 or len(ta) < 1:
            raise spice.BenchError("the logic did not hand over (SEL, ACK)")
        if ts[0] > T_SEL + 20e-9 or ta[0] > t0 - T_AFTER_SEL / 2:
            raise spice.BenchError(f"hand-over late: SEL at {ts[0] * 1e9:.1f} ns, ACK at {ta[0] * 1e9:.1f} ns")
        if np.min(ack[t >= t0]) < vdd / 2:
            raise spice.BenchError("CLK_OUT left the PLL in the fit window")
        clock, which = out, "CLK_OUT"
        spice.note(f"loop closed at {tf[0] * 1e9:.1f} ns, SEL at {ts[0] * 1e9:.1f} ns, ACK at {ta[0] * 1e9:.1f} ns")

    # phase error against the ideal N x fref grid over the window
    e = spice.crossings(t, clock, vdd / 2, rising=True)
    ew = e[(e >= t0) & (e <= tstop)]
    if len(ew) < 1000:
        raise spice.BenchError(f"only {len(ew)} {which} edges in the fit window")
    try:
        fig = phase.figures(ew, 1.0 / ftarget)
        eck = spice.crossings(t, ckv, vdd / 2, rising=True)
        wins = phase.window_ppm(eck[eck >= tf[0]], 1.0 / ftarget, 0.25e-6)
    except phase.PhaseError as err:
        raise spice.BenchError(f"{which}: {err}") from err
    spice.note(f"{which} {ftarget * (1 + fig['ppm'] * 1e-6) / 1e6:.4f} MHz from {len(ew)} edges "
               f"(target {ftarget / 1e6:.4f} MHz), {fig['ppm']:+.1f} ppm")
    spice.note("CKV 0.25 us windows from closing (start us: ppm): "
               + " ".join(f"{s * 1e6:.2f}: {p:+.0f}" for s, p in wins))

    # VCTRL settling, ripple filtered (100 ns centred average)
    tu, vf = moving_avg(t, vc, 100e-9)
    final = float(np.mean(vf[(tu >= t0) & (tu <= tstop - 50e-9)]))
    valid = (tu >= tf[0]) & (tu <= tstop - 50e-9)
    off = np.nonzero(valid & (np.abs(vf - final) >= 5e-3))[0]
    t_settle = (tu[off[-1]] if len(off) else tf[0]) - tf[0]
    swing = vf[(tu >= t0 + 50e-9) & (tu <= tstop - 50e-9)]
    spice.note(f"VCTRL final {final:.4f} V (mid {vdd / 2:.3f} V), 100 ns means over the window "
               f"{(np.max(swing) - np.min(swing)) * 1e3:.1f} mV peak to peak")

    # lock.csv: 10 ns bins of VCTRL and the CKV frequency
    ec = spice.crossings(t, ckv, vdd / 2, rising=True)
    fi = 1.0 / np.diff(ec)
    tm = 0.5 * (ec[1:] + ec[:-1])
    bins = np.arange(0, tstop + 1e-12, 10e-9)
    rows = []
    for a, b in zip(bins[:-1], bins[1:]):
        sv = (t >= a) & (t < b)
        sf = (tm >= a) & (tm < b)
        if sv.any() and sf.any():
            rows.append((0.5 * (a + b) * 1e6, vc[sv].mean(), fi[sf].mean() / 1e6))
    csv = os.path.join(spice.run_dir(), "lock.csv")
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    cmd = command_line(c["name"]) + (f" with {describe(sw)}" if describe(sw) else "")
    with open(csv, "w") as fh:
        fh.write(f"# plumsa loop, corner {c['name']}, {run_name}, band {band}, N {n:.5f}; "
                 f"loop closed {tf[0] * 1e6:.3f} us\n")
        fh.write(f"# run: {cmd}, {stamp}\n")
        fh.write("t_us,vctrl_v,f_ckv_mhz\n")
        for r in rows:
            fh.write(f"{r[0]:.4f},{r[1]:.5f},{r[2]:.3f}\n")
    spice.note(f"wrote {csv}")

    spice.note(f"figures from {source}")
    spice.figure("freq_error_ppm", abs(fig["ppm"]))
    spice.figure("phase_range_ps", fig["range"] * 1e12)
    spice.figure("phase_resid_ps", fig["resid"] * 1e12)
    spice.figure("power_mw", -iavg * vdd * 1e3)
    spice.figure("cpu_s", CPU[0])
    spice.figure("lock_settle_us", t_settle * 1e6)


if __name__ == "__main__":
    spice.main(main)
