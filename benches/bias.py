"""Bench bias: the reference lines, loaded by the pump and the ring, after supply ramps and from forced states.

Cells bias, cp, vco. The bias block drives IREF_CP into the cp and IREF_VCO into the vco; each block
hangs its own mirror lines on them. The cp's controls come from the kit's buffers (ctl_drv) on the
ramping supply: steering idle, code 15, FRZ = 1, preset off. The vco is in band 0 with VCTRL at
0.4 V (from the bench, also on the cp's VCTRL): the least DAC current, so its lines are the slowest,
and the lowest ring frequency, which keeps the decks short. A unit nfet w=4 l=2 on each line, drain
held at VDD/2, is the consumer probe.

Decks:
  op      operating point, supply at its value
  gmin    the same deck's operating point forced through gmin stepping, then 150 ns of transient
  fast    supply ramp 0 V to VDD in 1 ns, then 350 ns (the lines settle within 134 to 177 ns over the
          corners, and the last 100 ns give each line's final value)
  slow    supply ramp 0 V to VDD in 100 us: the bench starts 50 ns before its end, from the
          operating point there (the ramp moves the supply 0.02% in 100 ns, far slower than any
          line; from its 99% point every line stood within 1% throughout), runs those 50 ns and
          100 ns more
  start   bias and cp only (the ring would cost hours at these lengths): ramps of 1 ns, 1 us,
          100 us and 1 ms from 0 V
  state   bias and cp only, transients of 300 ns from forced initial states of the core and the
          lines (dead, high, the point a bypassed gmin stepping once gave, pfets on, start-up on with
          the core high): each state is held by .ic through the operating point, then released;
          no clock runs here, so the step is left to the truncation error (1 ns at most)

A line's settling is read on a 5 ns moving mean (the ring ripples its own lines), against the line's
final value (mean of the last 100 ns), as the gate drive from its source rail: the line's voltage to
VSS for an nfet line, VDD minus it for a pfet line. It is settled from the last time it stood more
than 1% away. The time counts from the supply's 95% point on the fast ramp and from the start of
the slow one: a line that follows the supply (the ring's NB moves about 1.5% over the ramp's last
5%) cannot be within 1% of its final value before the supply is.

Figures (schematic, transistors):
  iref_ua          consumer current on IREF_CP at the operating point
  iref_vco_ua      consumer current on IREF_VCO at the operating point
  start_ratio      consumer current on IREF_CP and on IREF_VCO at the end of each ramp (fast, slow,
                   start decks), over its operating-point value; the one farthest from 1
  line_settle_ns   slowest line's time to within 1% of final, worst of the fast and slow ramps
  state_ratio      consumer currents 300 ns after each forced state and 150 ns after the gmin
                   operating point, over the operating-point values; the one farthest from 1
  startup_off_ua   current of the start-up's kick device (MS3) at the operating point
  power_uw         the bias block's supply power at the operating point
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

MS3 = "@m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]"

# gate lines: (name, node, rail) where rail is the source rail of the line's devices
LINES = {
    "bias": [("IREF_CP", "ircp", "vss"), ("IREF_VCO", "irvco", "vss"),
             ("bias NG", "xbias.ng", "vss"), ("bias BP", "xbias.bp", "vdd")],
    "cp": [("cp PB", "xcp.pb", "vdd"), ("cp VBPC", "xcp.pbs_d", "vdd"), ("cp VBNC", "xcp.vbnc", "vss")],
    "vco": [("vco IREFP", "xvco.irefp", "vdd"), ("vco IREFN", "xvco.irefn", "vss"),
            ("vco PB", "xvco.pb", "vdd"), ("vco NB", "xvco.nb", "vss")],
}
ALL_LINES = [x for cell in ("bias", "cp", "vco") for x in LINES[cell]]

TOL = 0.01            # settled within 1% of the final gate drive
MEAN_WINDOW = 5e-9    # moving mean against the ring's ripple
FINAL_WINDOW = 100e-9
FAST_RISE, FAST_HOLD = 1e-9, 350e-9
SLOW_RISE, SLOW_HOLD, SLOW_FROM = 100e-6, 100e-9, 0.9995
START_RAMPS = [("1ns", 1e-9, 20e-6), ("1us", 1e-6, 20e-6), ("100us", 100e-6, 50e-6),
               ("1ms", 1e-3, 100e-6)]
STATE_TIME = 300e-9
GMIN_TIME = 150e-9    # the gmin point has sat at the operating point at once

# cp controls through ctl_drv: steering idle, code 15, frozen, preset off
CP_CONTROLS = {"UP": 0, "UPB": 1, "DN": 0, "DNB": 1, "ICP3": 1, "ICP2": 1, "ICP1": 1, "ICP0": 1,
               "FRZ": 1, "PRE1": 0, "PRE0": 0}
VCO_CONTROLS = {"BAND4": 0, "BAND3": 0, "BAND2": 0, "BAND1": 0, "BAND0": 0}
VCTRL = 0.4


# ---- measurement ----

def moving_mean(t, v, window, step=0.1e-9):
    """v resampled on a uniform grid of step and averaged over a centred window."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise spice.BenchError("moving mean: no usable waveform")
    if np.any(np.diff(t) < 0):
        raise spice.BenchError("moving mean: time is not monotonic")
    grid = np.arange(t[0], t[-1], step)
    if len(grid) < 2:
        raise spice.BenchError("moving mean: waveform too short")
    u = np.interp(grid, t, v)
    n = max(1, int(round(window / step)))
    if n >= len(u):
        raise spice.BenchError("moving mean: waveform shorter than the window")
    kernel = np.ones(n) / n
    return grid, np.convolve(u, kernel, mode="same"), n


def settle_time(t, drive, t0, tol=TOL, window=MEAN_WINDOW, final_window=FINAL_WINDOW):
    """Time after t0 at which the gate drive last stood more than tol (relative) from its final value.

    drive is a line's gate drive (from its source rail); the final value is its mean over the last
    final_window. Returns (time, final value); the time is 0 if the drive stays within the band
    from t0 on. Raises if it is outside the band in the final window or if the final drive is not
    positive."""
    grid, m, n = moving_mean(t, drive, window)
    half = n // 2 + 1
    grid, m = grid[half:-half], m[half:-half]     # the mean is biased within a half window of each end
    if len(grid) < 2 or grid[-1] - grid[0] < final_window:
        raise spice.BenchError("settle: record shorter than the final window")
    final = m[grid >= grid[-1] - final_window].mean()
    if not final > 0:
        raise spice.BenchError(f"settle: final gate drive {final:g} V is not positive")
    out = np.abs(m - final) > tol * final
    if out[-1] or out[grid >= grid[-1] - final_window].any():
        raise spice.BenchError("settle: still outside the band in the final window")
    after = grid >= t0
    if not after.any():
        raise spice.BenchError("settle: t0 lies after the record")
    idx = np.nonzero(out & after)[0]
    if len(idx) == 0:
        return 0.0, final
    return grid[idx[-1] + 1] - t0, final


def farthest_from_one(ratios):
    """The ratio farthest from 1 (the first of equals)."""
    if not ratios:
        raise spice.BenchError("no ratio to judge")
    worst = None
    for r in ratios:
        if not np.isfinite(r):
            raise spice.BenchError(f"ratio {r} is not finite")
        if worst is None or abs(r - 1) > abs(worst - 1):
            worst = r
    return worst


def t_cross(trise, frac):
    """Time the supply ramp pwl(0 0 trise VDD) reaches frac of VDD."""
    if not 0 < frac <= 1:
        raise spice.BenchError(f"supply fraction {frac} out of range")
    return frac * trise


# ---- decks ----

def subckt_ports(cell):
    """Port names of a listed cell, read from the netlist signoff gives."""
    with open(spice.env("NETLIST")) as f:
        text = f.read()
    m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise spice.BenchError(f"subcircuit {cell} not in the netlist")
    return [p.upper() for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


def instance(name, cell, nets):
    """An instance of cell with its ports connected by name; an unknown port fails."""
    ports = subckt_ports(cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise spice.BenchError(f"{cell}: no bench net for port(s) {', '.join(missing)}")
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {cell}\n"


def controls(levels):
    """ctl_drv buffers on the ramping supply, inputs tied to a rail."""
    s = ""
    for port, level in levels.items():
        s += f"xd{port.lower()} {'vdd' if level else '0'} {port.lower()} vdd 0 ctl_drv\n"
    return s


def circuit(vdd, supply, with_vco=True):
    """Bias, cp (and vco), probes and controls on one supply node vdd (source given)."""
    s = supply + "\n"
    s += "Vib vdd vdb 0\n"                        # ammeter: the bias block's own supply
    s += "xbias ircp irvco vdb 0 bias\n"
    s += spice.drivers()
    s += controls(CP_CONTROLS)
    s += f"Evctl vctl 0 vdd 0 {VCTRL / vdd:.6g}\n"      # VCTRL tracks the ramp up to 0.4 V
    cp_nets = {p: p.lower() for p in CP_CONTROLS}
    cp_nets.update({"IREF": "ircp", "VCTRL": "vctl", "VZ": "vctl", "VHI": "vhi", "VLO": "vlo",
                    "VDD": "vdd", "VSS": "0"})
    s += instance("xcp", "cp", cp_nets)
    if with_vco:
        s += controls(VCO_CONTROLS)
        vco_nets = {p: p.lower() for p in VCO_CONTROLS}
        vco_nets.update({"VCTRL": "vctl", "IREF": "irvco", "CKV": "ckv", "VDD": "vdd", "VSS": "0"})
        s += instance("xvco", "vco", vco_nets)
        s += "Cckv ckv 0 20f\n"                   # divider and mux inputs
    s += """* consumer probes: a unit nfet on each line, drain held at VDD/2 through an ammeter
Emid mid 0 vdd 0 0.5
Vpcp mid dpcp 0
XPCP dpcp ircp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpvco mid dpvco 0
XPVCO dpvco irvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""
    return s


OPTIONS = ".option klu\n"


def line_vectors(lines):
    return " ".join(f"v({node})" for _, node, _ in lines)


def op_deck(c, gmin=False):
    vdd = c["vdd"]
    title = "bias: operating point" + (" forced through gmin stepping" if gmin else "")
    deck = spice.deck_head(title) + OPTIONS
    if gmin:
        deck += ".option noopiter\n"
    deck += circuit(vdd, f"Vdd vdd 0 {vdd}") + ".control\n"
    if gmin:
        deck += f"""tran 0.1n {GMIN_TIME:g}
meas tran icp0 find i(vpcp) at=0
meas tran ivco0 find i(vpvco) at=0
meas tran icp avg i(vpcp) from={GMIN_TIME - 5e-9:g} to={GMIN_TIME:g}
meas tran ivco avg i(vpvco) from={GMIN_TIME - 5e-9:g} to={GMIN_TIME:g}
quit
.endc
.end
"""
        log = spice.run(deck, "gmin")
        if "gmin stepping" not in log.lower():
            raise spice.BenchError("gmin deck: the operating point did not go through gmin stepping")
        return spice.measures(log, ["icp0", "ivco0", "icp", "ivco"])
    lines = ALL_LINES
    deck += f"""op
let icp = i(vpcp)
let ivco = i(vpvco)
let ist = {MS3}
let pw = i(vib) * {vdd}
echo "icp = $&icp"
echo "ivco = $&ivco"
echo "ist = $&ist"
echo "pw = $&pw"
"""
    for k, (_, node, _) in enumerate(lines):
        deck += f"let l{k} = v({node})\necho \"l{k} = $&l{k}\"\n"
    deck += "quit\n.endc\n.end\n"
    log = spice.run(deck, "op")
    return spice.measures(log, ["icp", "ivco", "ist", "pw"] + [f"l{k}" for k in range(len(lines))])


def ramp_deck(c, name, trise, hold, lines, with_vco=True, from_op_at=None):
    """A supply ramp from 0 V; returns the end currents and, if lines, the lines' settling times.

    from_op_at = f starts the run at the ramp's point f x trise, from the operating point there."""
    vdd = c["vdd"]
    tstop = trise + hold
    t0 = 0.0
    if from_op_at is None:
        supply = f"Vdd vdd 0 pwl(0 0 {trise:g} {vdd})"
    else:
        t0 = from_op_at * trise
        supply = f"Vdd vdd 0 pwl(0 {from_op_at * vdd:.6g} {trise - t0:g} {vdd})"
        tstop = trise - t0 + hold
    # the ring sets the step where it runs; elsewhere the supply's breakpoints and the hold do
    tmax = 0.1e-9 if with_vco else hold / 200
    uic = " uic" if from_op_at is None else ""
    avg_window = max(20e-9, 5 * tmax)              # a few steps at least
    # the ring starts off its balance point, where a simulated ring could otherwise stay
    ring_ic = ""
    if with_vco:
        ring_ic = f".ic v(xvco.n1)=0 v(xvco.n2)={0.1 if from_op_at is None else from_op_at * vdd:.4g}\n"
    deck = spice.deck_head(f"bias: supply ramp {name} from 0 V") + OPTIONS + \
        circuit(vdd, supply, with_vco) + ring_ic + f"""
.control
tran {tmax / 2:g} {tstop:g} 0 {tmax:g}{uic}
meas tran icp avg i(vpcp) from={tstop - avg_window:g} to={tstop:g}
meas tran ivco avg i(vpvco) from={tstop - avg_window:g} to={tstop:g}
"""
    if lines:
        deck += f"wrdata {name}.dat v(vdd) {line_vectors(lines)}\n"
    deck += "quit\n.endc\n.end\n"
    log = spice.run(deck, name)
    m = spice.measures(log, ["icp", "ivco"])
    if not lines:
        return m, {}
    path = os.path.join(spice.run_dir(), name + ".dat")
    t, ys = spice.wrdata(path)
    os.remove(path)                                 # waveforms are not kept
    t_ref = t_cross(trise, 0.95 if from_op_at is None else from_op_at) - t0
    supply_v = ys[0]
    settle = {}
    for (label, _, rail), v in zip(lines, ys[1:]):
        drive = supply_v - v if rail == "vdd" else v
        try:
            settle[label] = settle_time(t, drive, t_ref)
        except spice.BenchError as e:
            raise spice.BenchError(f"{name} ramp, {label}: {e}") from e
    return m, settle


STATES = [
    ("dead", dict(ng=0, bp="vdd", su=0, lines=0)),
    ("high", dict(ng="vdd", bp="vdd", su=0, lines="vdd")),
    ("gmin point", dict(ng=0.93, bp=0.30, su=0.68, lines=0.93)),
    ("pfets on", dict(ng=0, bp=0, su=0, lines=0)),
    ("start-up on, core high", dict(ng="vdd", bp=0, su="vdd", lines="vdd")),
]


def state_deck(c, k, label, st):
    vdd = c["vdd"]

    def val(x):
        return vdd if x == "vdd" else x
    ic = (f".ic v(xbias.ng)={val(st['ng'])} v(xbias.bp)={val(st['bp'])} v(xbias.su)={val(st['su'])} "
          f"v(xbias.lu)={val(st['su'])} v(ircp)={val(st['lines'])} v(irvco)={val(st['lines'])}\n")
    deck = spice.deck_head(f"bias: from the {label} state") + OPTIONS + \
        circuit(vdd, f"Vdd vdd 0 {vdd}", with_vco=False) + ic + f"""
.control
tran 0.05n {STATE_TIME:g} 0 1n
meas tran icp avg i(vpcp) from={STATE_TIME - 5e-9:g} to={STATE_TIME:g}
meas tran ivco avg i(vpvco) from={STATE_TIME - 5e-9:g} to={STATE_TIME:g}
quit
.endc
.end
"""
    return spice.measures(spice.run(deck, f"state{k}"), ["icp", "ivco"])


def main():
    c = spice.corner()
    name = c["name"]

    spice.note(f"bias {name}: operating point")
    o = op_deck(c)
    icp, ivco = o["icp"], o["ivco"]
    for label, i in (("IREF_CP", icp), ("IREF_VCO", ivco)):
        if not i > 1e-6:
            raise spice.BenchError(f"operating point: {label} probe has {i:g} A, the core is off")
    spice.note(f"bias {name}: IREF_CP {icp * 1e6:.3f} uA, IREF_VCO {ivco * 1e6:.3f} uA")
    ops = {label: o[f"l{k}"] for k, (label, _, _) in enumerate(ALL_LINES)}
    spice.note(f"bias {name}: lines at the operating point: " +
               ", ".join(f"{k} {v:.3f} V" for k, v in ops.items()))

    def ratios(m):
        return [m["icp"] / icp, m["ivco"] / ivco]

    start, state, worst_settle = [], [], []
    for label, trise, hold, frm in (("fast", FAST_RISE, FAST_HOLD, None),
                                    ("slow", SLOW_RISE, SLOW_HOLD, SLOW_FROM)):
        spice.note(f"bias {name}: {label} ramp with cp and vco loads")
        m, settle = ramp_deck(c, label, trise, hold, ALL_LINES, from_op_at=frm)
        start += ratios(m)
        for line, (ts, final) in settle.items():
            spice.note(f"bias {name}: {label} ramp: {line} settled {ts * 1e9:.1f} ns "
                       f"(gate drive {final:.3f} V)")
        slowest = max(settle, key=lambda k: settle[k][0])
        spice.note(f"bias {name}: {label} ramp: slowest line {slowest}, {settle[slowest][0] * 1e9:.1f} ns")
        worst_settle.append(settle[slowest][0])

    for k, (label, trise, hold) in enumerate(START_RAMPS):
        spice.note(f"bias {name}: start ramp {label} ({k + 1} of {len(START_RAMPS)}), bias and cp")
        m, _ = ramp_deck(c, "start_" + label, trise, hold, [], with_vco=False)
        spice.note(f"bias {name}: start ramp {label}: ratios {m['icp'] / icp:.4f} (IREF_CP), "
                   f"{m['ivco'] / ivco:.4f} (IREF_VCO)")
        start += ratios(m)

    spice.note(f"bias {name}: operating point through gmin stepping")
    g = op_deck(c, gmin=True)
    spice.note(f"bias {name}: gmin point: IREF_CP probe {g['icp0'] * 1e6:.3f} uA at 0 ns, "
               f"{g['icp'] * 1e6:.3f} uA at {GMIN_TIME * 1e9:.0f} ns")
    state += ratios(g)
    for k, (label, st) in enumerate(STATES):
        spice.note(f"bias {name}: from the {label} state ({k + 1} of {len(STATES)})")
        m = state_deck(c, k, label, st)
        spice.note(f"bias {name}: {label}: ratios {m['icp'] / icp:.4f}, {m['ivco'] / ivco:.4f}")
        state += ratios(m)

    spice.figure("iref_ua", icp * 1e6)
    spice.figure("iref_vco_ua", ivco * 1e6)
    spice.figure("start_ratio", farthest_from_one(start))
    spice.figure("line_settle_ns", max(worst_settle) * 1e9)
    spice.figure("state_ratio", farthest_from_one(state))
    spice.figure("startup_off_ua", abs(o["ist"]) * 1e6)
    spice.figure("power_uw", o["pw"] * 1e6)


if __name__ == "__main__":
    spice.main(main)
