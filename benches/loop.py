"""Bench `loop`: the whole plumsa loop at N = 9.99 with the logic co-simulated.

blocks/pll.spice wires the seven leaf blocks; the logic (rtl/*.sv) runs through ngspice's d_cosim
(Icarus), built into this run's folder. Steps, all in this run:
  1. sweep: the ring (with the bias) at VCTRL = VDD/2, every band; the band nearest 999 MHz is kept.
  2. build: the logic with its register reset values (band from 1 forced, Nint 9, F 0xFD71, Icp
     code 9 by hand, bias wait 8 REF cycles).
  3. loop: 100 MHz REF (200 ps edges), reset released at 50 ns; the logic holds VCTRL at mid-supply
     (preset) with the pump frozen, closes the loop 23 REF cycles after release (the bias wait
     lasts at least 20), hands CLK_OUT to the PLL the cycle after its lock flag; a 2 us fit window
     follows 180 REF cycles after closing. 1 pF on CLK_OUT; trap, 20 ps steps (50 a
     cycle at 1 GHz).
Figures (tt):
  freq_error_ppm  |f - N fref| / (N fref) x 1e6, f from a least-squares fit of CLK_OUT rising-edge
                  times over the final 2 us
  power_mw        mean supply current of the whole loop (1 pF buffer included) x VDD, final 2 us
  cpu_s           ngspice CPU seconds of this bench's simulations (sweep and loop)
  lock_settle_us  from the loop closing (FRZ falling) until VCTRL, averaged over 100 ns, stays
                  within 5 mV of its mean over the fit window (informative)
It writes lock.csv (time, VCTRL, CKV frequency in 10 ns bins) in the run folder for
benches/loop_plot.py.

PLUMSA_BEHAV = "all" or a comma-separated list of blocks (pfd, cp, lf, vco, div, bias, mux) swaps
those instances for the stand-ins NAME_behav of benches/behav/ in a copy of the top in the run
folder. Unset (signoff's run): every block in transistors.
"""
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice   # noqa: E402
import cosim   # noqa: E402

BLOCKS = ["pfd", "cp", "lf", "vco", "div", "bias", "mux"]
NINT, FRAC = 9, 0xFD71          # N = 9.98999 (999.0 MHz)
N = NINT + FRAC / 65536.0
FREF = 100e6
ICP = 9                         # Icp = 100 uA
BIAS_WAIT = 8                   # logic: bias wait register; it closes 3 + max(8, 20) cycles after release
CLOSE_CYC = 3 + max(BIAS_WAIT, 20)
SETTLE_CYC = 180                # REF cycles from closing to the fit window (1.8 us). The loop
                                # closes with FB's phase anywhere in a REF period; the phase error then
                                # decays with the filter zero's slow tail (about 0.45 us an e-fold at
                                # tt), and the fit window must start with well under 0.2 ns of it left
                                # (100 ppm of 2 us): 0.5 us gave 425 ppm (doc/failures.md)
T_REL = 50e-9                   # reset release
T_FIT = 2e-6                    # fit window at the end
TSTEP = 20e-12                  # 50 steps a 1 GHz cycle


def behav_set():
    v = os.environ.get("PLUMSA_BEHAV", "").strip()
    if not v:
        return []
    if v == "all":
        return list(BLOCKS)
    names = [s.strip() for s in v.split(",") if s.strip()]
    bad = [s for s in names if s not in BLOCKS]
    if bad:
        raise spice.BenchError(f"PLUMSA_BEHAV names unknown blocks: {bad}")
    return names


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
    for i, l in enumerate(lines):
        tok = l.split()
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


def sweep_band(behav, vdd):
    """Ring and bias alone, VCTRL = VDD/2, each band: frequency; returns the band nearest 999 MHz."""
    ftarget = N * FREF
    d = spice.deck_head("plumsa loop: band sweep of the ring at mid-supply")
    d += behav_includes([b for b in behav if b in ("vco", "bias")])
    # a transistor ring solves to its metastable point in the operating point: kick it
    kick = "" if "vco" in behav else ".ic v(CKV)=0\n"
    d += f"""
Vdd VDD 0 {vdd}
Vc VC 0 {vdd / 2}
Vb4 B4 0 0
Vb3 B3 0 0
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
xbias IRCP IREF VDD 0 {name('bias', behav)}
xvco VC B4 B3 B2 B1 B0 IREF CKV VDD 0 {name('vco', behav)}
* the divider's and the mux's inputs on CKV
Cin CKV 0 10f
{kick}.save v(ckv)
.control
"""
    for b in range(32):
        bits = [(b >> k) & 1 for k in (4, 3, 2, 1, 0)]
        for k, bit in zip((4, 3, 2, 1, 0), bits):
            d += f"alter vb{k} dc = {vdd if bit else 0}\n"
        d += "tran 20p 45n 0 20p\n"
        d += f"meas tran ta{b} when v(ckv)={vdd / 2} rise=1 td=20n\n"
        d += f"meas tran tb{b} when v(ckv)={vdd / 2} rise=6 td=20n\n"
        d += "destroy all\n"
    d += "quit\n.endc\n.end\n"
    log = run_timed(d, "sweep", timeout=1800)
    m = spice.measures(log, [f"t{x}{b}" for b in range(32) for x in "ab"])
    f = np.array([5.0 / (m[f"tb{b}"] - m[f"ta{b}"]) for b in range(32)])
    spice.note("band sweep at mid-supply (MHz): " + " ".join(f"{b}:{x / 1e6:.0f}" for b, x in enumerate(f)))
    band = int(np.argmin(np.abs(f - ftarget)))
    spice.note(f"band {band}: {f[band] / 1e6:.1f} MHz at mid-supply (target {ftarget / 1e6:.2f} MHz)")
    return band, f


def moving_avg(t, v, width, dt=10e-12):
    tu = np.arange(t[0], t[-1], dt)
    vu = np.interp(tu, t, v)
    n = max(1, int(round(width / dt)))
    k = np.ones(n) / n
    return tu, np.convolve(vu, k, mode="same"), n


def main():
    c = spice.corner()
    vdd = c["vdd"]
    behav = behav_set()
    run_name = ("PLUMSA_BEHAV=" + ",".join(behav)) if behav else "all blocks in transistors"
    if set(behav) == set(BLOCKS):
        run_name = "PLUMSA_BEHAV=all"
    spice.note(f"loop at {c['name']}: {run_name}")

    band, _ = sweep_band(behav, vdd)

    models = cosim.logic_model(nint=NINT, frac=FRAC, force_band=1, band=band, icp_auto=0, icp=ICP,
                               bias_wait=BIAS_WAIT) + "\n"
    if "div" in behav:
        models += cosim.div_model() + "\n"
    top = top_copy(behav)

    t_sel = T_REL + (CLOSE_CYC + SETTLE_CYC + 4) * 1 / FREF     # latest handover, with the synchroniser
    tstop = t_sel + 100e-9 + T_FIT
    # Transistor latches and rings solve to their metastable mid-point in the operating point, and
    # an adc_bridge at exactly its threshold never settles ("Convergence problems at node"): pin
    # each transistor block's outputs that reach a bridge or a ring low for the operating point.
    ics = {"pfd": ["UP", "DN"], "div": ["FB"], "mux": ["ACK", "CLK_OUT"], "vco": ["CKV"]}
    ic_lines = "".join(f".ic v({n})=0\n" for b, ns in ics.items() if b not in behav for n in ns)
    d = spice.deck_head(f"plumsa loop at N = {N:.5f}: {run_name}")
    # Simulation tolerances of the loop run (DR9): KLU, reltol 3e-3, trtol 10 and device bypass
    # halve its CPU time against the defaults over the same 40 ns (measured, doc/failures.md).
    # A phase-locked loop's mean frequency does not depend on them; power moves by well under 1%.
    d += ".option klu reltol=3e-3 trtol=10 bypass=1\n"
    d += behav_includes(behav)
    d += f".include {top}\n"
    d += models
    d += f"""
Vdd VDD 0 {vdd}
* 100 MHz reference, 200 ps edges
Vref REF_IN 0 PULSE(0 {vdd} 2n 200p 200p 4.8n 10n)
Vrst RSTN 0 PWL(0 0 {T_REL} 0 {T_REL + 200e-12} {vdd})
* The mux's POR is the chip's reset (RST_N low) itself, high from t = 0: the logic's copy
* (POR_LOGIC) reaches the mux only after its bridge, too late for the flops' power-up state
Vpor POR 0 PWL(0 {vdd} {T_REL} {vdd} {T_REL + 200e-12} 0)
xpll REF_IN CLK_OUT BAND4 BAND3 BAND2 BAND1 BAND0 ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 P3 P2 P1 P0
+ SEL RSTREF RSTCKV POR FB UP DN VHI VLO ACK RLOST VCTRL CKV VDD 0 pll
Cload CLK_OUT 0 1p
* logic: one input and one output vector (bit map in rtl/pll_cosim.sv)
alg_in [REF_IN FB RSTN UP DN VHI VLO ACK RLOST] [dref dfb drstn dup ddn dvhi dvlo dack drlost] lg_in
.model lg_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [dref dfb drstn dup ddn dvhi dvlo dack drlost]
+ [db4 db3 db2 db1 db0 di3 di2 di1 di0 dfrz dpre1 dpre0 dsel drstref drstckv dpor dp3 dp2 dp1 dp0 dlock dirq]
+ pll_logic_sim
alg_out [db4 db3 db2 db1 db0 di3 di2 di1 di0 dfrz dpre1 dpre0 dsel drstref drstckv dpor dp3 dp2 dp1 dp0 dlock dirq]
+ [BAND4 BAND3 BAND2 BAND1 BAND0 ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 SEL RSTREF RSTCKV POR_LOGIC P3 P2 P1 P0 LOCK IRQ]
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
    log = run_timed(d, "loop", timeout=6 * 3600)
    cosim.check_log(log)
    iavg = spice.measures(log, ["iavg"])["iavg"]

    raw = os.path.join(spice.run_dir(), "loop.txt")
    t, (vc, ckv, out, frz, sel, ack) = spice.wrdata(raw)
    os.remove(raw)      # tens of MB of waveform: the run keeps lock.csv and the logs
    t0 = tstop - T_FIT
    # the sequence happened: loop closed, output handed to the PLL before the window, held there
    tf = spice.crossings(t, frz, vdd / 2, rising=False)
    ts = spice.crossings(t, sel, vdd / 2, rising=True)
    ta = spice.crossings(t, ack, vdd / 2, rising=True)
    if len(tf) < 1 or len(ts) < 1 or len(ta) < 1:
        raise spice.BenchError("the logic did not close the loop and hand over (FRZ, SEL, ACK)")
    if ta[0] > t0 or np.min(ack[t >= t0]) < vdd / 2:
        raise spice.BenchError(f"CLK_OUT not on the PLL through the fit window (ACK rose at {ta[0]:.3g} s)")
    spice.note(f"loop closed at {tf[0] * 1e9:.1f} ns, SEL at {ts[0] * 1e9:.1f} ns, ACK at {ta[0] * 1e9:.1f} ns")

    # shortest CLK_OUT pulse from reset release on (the start_pulse row's measure; a note until the
    # cold start with band search exists)
    er = spice.crossings(t, out, vdd / 2, rising=True)
    ef = spice.crossings(t, out, vdd / 2, rising=False)
    ee = np.sort(np.concatenate([er, ef]))
    ee = ee[ee >= T_REL]
    if len(ee) > 2:
        spice.note(f"shortest CLK_OUT pulse after reset release {np.min(np.diff(ee)) * 1e12:.0f} ps")

    e = spice.crossings(t, out, vdd / 2, rising=True)
    e = e[(e >= t0) & (e <= tstop)]
    if len(e) < 1000:
        raise spice.BenchError(f"only {len(e)} CLK_OUT edges in the fit window")
    k = np.arange(len(e))
    period = np.polyfit(k, e, 1)[0]
    f = 1.0 / period
    ftarget = N * FREF
    ppm = abs(f - ftarget) / ftarget * 1e6
    spice.note(f"CLK_OUT {f / 1e6:.4f} MHz from {len(e)} edges (target {ftarget / 1e6:.4f} MHz)")

    # VCTRL settling, ripple filtered (100 ns centred average)
    tu, vf, n = moving_avg(t, vc, 100e-9)
    final = float(np.mean(vf[(tu >= t0) & (tu <= tstop - 50e-9)]))
    valid = (tu >= tf[0]) & (tu <= tstop - 50e-9)
    off = np.nonzero(valid & (np.abs(vf - final) >= 5e-3))[0]
    t_settle = (tu[off[-1]] if len(off) else tf[0]) - tf[0]
    spice.note(f"VCTRL final {final:.4f} V (mid {vdd / 2:.3f} V)")

    # lock.csv: 10 ns bins of VCTRL and the instantaneous CKV frequency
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
    with open(csv, "w") as fh:
        fh.write(f"# plumsa loop, corner {c['name']}, {run_name}, band {band}, N {N:.5f}; "
                 f"loop closed {tf[0] * 1e6:.3f} us, SEL {ts[0] * 1e6:.3f} us\n")
        fh.write("t_us,vctrl_v,f_ckv_mhz\n")
        for r in rows:
            fh.write(f"{r[0]:.4f},{r[1]:.5f},{r[2]:.3f}\n")
    spice.note(f"wrote {csv}")

    spice.figure("freq_error_ppm", ppm)
    spice.figure("power_mw", -iavg * vdd * 1e3)
    spice.figure("cpu_s", CPU[0])
    spice.figure("lock_settle_us", t_settle * 1e6)


if __name__ == "__main__":
    spice.main(main)
