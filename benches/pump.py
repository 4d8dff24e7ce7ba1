"""Bench pump: phase-frequency detector, charge pump and loop filter, with the real bias block.

Decks (each includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST; IREF comes from blocks/bias.spice):
  pfd    REF and FB rising together at 100 MHz into pfd -> cp (code 9) -> lf: the reset pulse
         (time UP and DN are both high), the UP/UPB and DN/DNB crossing skews, pfd and cp power.
         2 ps steps for the ps-level skews; one cycle to settle and three measured (the detector is
         periodic after the first).
  dc     VCTRL forced by a source, swept over the control window (0.4 V to VDD - 0.4 V) with UP held
         on, then DN held on, at every current code: Iup, Idn, their mismatch; a unit nfet on IREF
         gives the bias current. A finer sweep gives the VHI and VLO thresholds.
  frz    VCTRL preset to mid, then REF leading FB by 2 ns at 100 MHz (code 15): 500 ns frozen, then
         200 ns free, so the frozen drift is judged against what the same pulses do unfrozen. Steps of
         at most 50 ps (40 a 2 ns pulse; trap's error control refines the edges): 20 ps gave the same
         drift and a free step 0.7% larger, at twice the CPU time.
  pre    filter from 0 V: PRE0 for 3 us (mid), PRE0 + PRE1 for 3 us (mid + 0.4 V), then released.

Figures:
  reset_pulse_ps   UP and DN both high (50 % of VDD) when REF and FB rise together, smallest of 3 cycles after one to settle
  updn_skew_ps     largest |t(UP) - t(UPB)| or |t(DN) - t(DNB)| at 50 % over all edges of those cycles
  pfd_power_mw     pfd supply power at 100 MHz, REF and FB in phase (loaded by the cp)
  cp_power_mw      cp supply power in the same run (code 9)
  iref_ua          current of a consumer's unit nfet on IREF (drain at VDD/2)
  icp_ua_min       mean of Iup and Idn at VCTRL = VDD/2, code 0
  icp_ua_max       the same at code 15
  mismatch_pct     largest |Iup - Idn| / mean over the control window and every code (row pump_match)
  frz_drift_mv     |VCTRL change| over 500 ns frozen with 2 ns UP pulses every 10 ns
  frz_free_mv      VCTRL change over the next 200 ns unfrozen (the pulses' effect; shows the test bites)
  pre_mid_v        VCTRL with PRE0 = 1 after 3 us (target VDD/2)
  pre_high_v       VCTRL with PRE0 = PRE1 = 1 after 3 us (target VDD/2 + 0.4 V)
  pre_mid_err_mv, pre_high_err_mv   those against their targets
  pre_settle_ns    from PRE0 rising until the filter's C1 node (not only VCTRL) is within 10 mV of its
                   final value, from 0 V
  vhi_th_v, vlo_th_v               VCTRL at which VHI and VLO switch (DC sweep)
  vhi_err_mv, vlo_err_mv           those against VDD/2 + 0.35 V and VDD/2 - 0.35 V
The reference spur (pump.ref_spur_dbc) needs the oscillator's measured gain and is not printed here.
CPU: about 2.5 minutes a corner on one thread (the dc deck, about half of it, falls back to gmin stepping
at most points: the off pfet groups' units sit at exactly Vds = 0).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

PERIOD = 10e-9          # 100 MHz reference
EDGE = 100e-12          # REF and FB edges (the REF buffer squares slower crystal edges)
FRZ_HOLD, FRZ_FREE = 500e-9, 200e-9    # freeze run: frozen, then free
FRZ_STEP = 50e-12       # its largest time step


def controls(vdd, code, frz=0, pre0=0, pre1=0):
    """DC sources for the cp's static controls."""
    bits = [(code >> i) & 1 for i in range(4)]
    s = "".join(f"Vicp{i} icp{i} 0 {vdd * bits[i]}\n" for i in range(4))
    for name, v in (("pre0", pre0), ("pre1", pre1), ("frz", frz)):
        if v is not None:       # None: the caller drives this control itself
            s += f"V{name} {name} 0 {vdd * v}\n"
    return s


def core(vdd):
    """Supplies (separate for pfd and cp, to split their power), bias, pfd, cp, lf."""
    return f"""Vdd vdd 0 {vdd}
Vdpfd vpfd 0 {vdd}
Vdcp vcp 0 {vdd}
XBIAS iref irvco vdd 0 bias
XPFD ref fb up upb dn dnb vpfd 0 pfd
XCP up upb dn dnb icp3 icp2 icp1 icp0 frz pre1 pre0 iref vc vhi vlo vcp 0 cp
XLF vc 0 lf
"""


def clock(name, node, vdd, delay):
    return (f"V{name} {node} 0 pulse(0 {vdd} {delay:g} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:g} {PERIOD:g})\n")


def pfd_run(c):
    vdd = c["vdd"]
    t0, ncyc = 2e-9, 4          # one cycle to settle, three measured (the detector is periodic after one)
    tstop = t0 + ncyc * PERIOD
    deck = spice.deck_head("pump: pfd reset pulse, skew and power") + core(vdd) + controls(vdd, 9) + \
        clock("ref", "ref", vdd, t0) + clock("fb", "fb", vdd, t0) + f"""
.ic v(vc)={vdd / 2} v(xlf.nz)={vdd / 2}
.control
tran 2p {tstop:g}
wrdata pfd.txt v(up) v(upb) v(dn) v(dnb)
meas tran ipfd avg i(vdpfd) from={t0 + 1 * PERIOD:g} to={tstop:g}
meas tran icp avg i(vdcp) from={t0 + 1 * PERIOD:g} to={tstop:g}
quit
.endc
.end
"""
    log = spice.run(deck, "pfd")
    m = spice.measures(log, ["ipfd", "icp"])
    t, (up, upb, dn, dnb) = spice.wrdata(os.path.join(spice.run_dir(), "pfd.txt"))
    h = vdd / 2
    sel = t > t0 + PERIOD - 1e-9          # the first cycle settles the detector
    t, up, upb, dn, dnb = t[sel], up[sel], upb[sel], dn[sel], dnb[sel]
    ur, uf = spice.crossings(t, up, h, True), spice.crossings(t, up, h, False)
    dr, df = spice.crossings(t, dn, h, True), spice.crossings(t, dn, h, False)
    ubf, ubr = spice.crossings(t, upb, h, False), spice.crossings(t, upb, h, True)
    dbf, dbr = spice.crossings(t, dnb, h, False), spice.crossings(t, dnb, h, True)
    n = min(len(ur), len(uf), len(dr), len(df), len(ubf), len(ubr), len(dbf), len(dbr))
    if n < 3:
        raise spice.BenchError(f"pfd: only {n} UP/DN pulses seen (expected 3)")
    pulses, skews = [], []
    kinds = {"UP rise/UPB fall": [], "UP fall/UPB rise": [], "DN rise/DNB fall": [], "DN fall/DNB rise": []}
    for k in range(n):
        # the pulse following each rise: both high from the later rise to the earlier fall
        fu = uf[uf > ur[k]][0]
        fd = df[df > dr[k]][0]
        pulses.append(min(fu, fd) - max(ur[k], dr[k]))
        for kind, a, b in zip(kinds, (ur[k], fu, dr[k], fd), (ubf, ubr, dbf, dbr)):
            j = np.argmin(np.abs(b - a))
            skews.append(abs(b[j] - a))
            kinds[kind].append(b[j] - a)
    offset = np.mean(dr[:n] - ur[:n])
    spice.note(f"pfd: {n} pulses; UP width {np.mean(uf[:n] - ur[:n]) * 1e12:.1f} ps, "
               f"DN width {np.mean(df[:n] - dr[:n]) * 1e12:.1f} ps, DN rise - UP rise {offset * 1e12:.2f} ps")
    spice.note("complement minus true, ps: " + ", ".join(
        f"{k} {min(v) * 1e12:+.1f}..{max(v) * 1e12:+.1f}" for k, v in kinds.items()))
    spice.figure("reset_pulse_ps", min(pulses) * 1e12)
    spice.figure("updn_skew_ps", max(skews) * 1e12)
    spice.figure("pfd_power_mw", -m["ipfd"] * vdd * 1e3)
    spice.figure("cp_power_mw", -m["icp"] * vdd * 1e3)


def dc_run(c):
    vdd = c["vdd"]
    lo, hi = 0.4, round(vdd - 0.4, 3)
    lines = []
    for code in range(16):
        bits = [(code >> i) & 1 for i in range(4)]
        lines += [f"alter vicp{i} dc={vdd * bits[i]}" for i in range(4)]
        lines += [f"alter vup dc={vdd}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={vdd}",
                  f"dc vvc {lo} {hi} 0.02", f"wrdata up{code}.txt i(vvc)",
                  "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
                  f"dc vvc {lo} {hi} 0.02", f"wrdata dn{code}.txt i(vvc)"]
    # flags: UP and DN off (both to the dump), fine sweep across both thresholds
    lines += ["alter vdn dc=0", f"alter vdnb dc={vdd}",
              f"dc vvc {vdd / 2 + 0.2:.3f} {vdd / 2 + 0.5:.3f} 0.002", "wrdata flagh.txt v(vhi)",
              f"dc vvc {vdd / 2 - 0.5:.3f} {vdd / 2 - 0.2:.3f} 0.002", "wrdata flagl.txt v(vlo)"]
    ctl = "\n".join(lines)
    deck = spice.deck_head("pump: DC currents, mismatch and flags") + f"""Vdd vdd 0 {vdd}
XBIAS iref irvco vdd 0 bias
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vvc vc 0 {vdd / 2}
XCP up upb dn dnb icp3 icp2 icp1 icp0 frz pre1 pre0 iref vc vhi vlo vdd 0 cp
* a consumer's unit on IREF, drain at VDD/2: the bias current the pump mirrors
Vprobe pd 0 {vdd / 2}
XPROBE pd iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + controls(vdd, 0) + f"""
.control
op
let iprobe = -i(vprobe)
echo "iprobe = $&iprobe"
{ctl}
quit
.endc
.end
"""
    log = spice.run(deck, "dc")
    m = spice.measures(log, ["iprobe"])
    spice.figure("iref_ua", m["iprobe"] * 1e6)
    d = spice.run_dir()
    worst, worst_at = 0.0, None
    icp = {}
    for code in range(16):
        vu, (iu,) = spice.wrdata(os.path.join(d, f"up{code}.txt"))
        vd, (idn,) = spice.wrdata(os.path.join(d, f"dn{code}.txt"))
        idn = -idn
        if len(vu) != len(vd) or np.any(iu <= 0) or np.any(idn <= 0):
            raise spice.BenchError(f"dc: code {code}: a current has the wrong sign or the sweeps differ")
        mis = np.abs(iu - idn) / (0.5 * (iu + idn)) * 100
        k = int(np.argmax(mis))
        if mis[k] > worst:
            worst, worst_at = mis[k], (code, vu[k], iu[k], idn[k])
        j = int(np.argmin(np.abs(vu - vdd / 2)))
        icp[code] = 0.5 * (iu[j] + idn[j]) * 1e6
    spice.note("icp (uA) by code at VDD/2: " + " ".join(f"{k}:{v:.1f}" for k, v in icp.items()))
    code, v, a, b = worst_at
    spice.note(f"worst mismatch at code {code}, VCTRL {v:.2f} V: Iup {a * 1e6:.2f} uA, Idn {b * 1e6:.2f} uA")
    spice.figure("icp_ua_min", icp[0])
    spice.figure("icp_ua_max", icp[15])
    spice.figure("mismatch_pct", worst)
    vs, (vh,) = spice.wrdata(os.path.join(d, "flagh.txt"))
    vs2, (vl,) = spice.wrdata(os.path.join(d, "flagl.txt"))
    th = spice.crossings(vs, vh, vdd / 2, True)
    tl = spice.crossings(vs2, vl, vdd / 2, False)
    if len(th) != 1 or len(tl) != 1:
        raise spice.BenchError(f"flags: VHI switched {len(th)} times, VLO {len(tl)} times over the sweep")
    if vh[0] > vdd / 2 or vh[-1] < vdd / 2 or vl[0] < vdd / 2 or vl[-1] > vdd / 2:
        raise spice.BenchError("flags: VHI or VLO has the wrong sense at the ends of the sweep")
    spice.figure("vhi_th_v", th[0])
    spice.figure("vlo_th_v", tl[0])
    spice.figure("vhi_err_mv", (th[0] - (vdd / 2 + 0.35)) * 1e3)
    spice.figure("vlo_err_mv", (tl[0] - (vdd / 2 - 0.35)) * 1e3)


def frz_run(c):
    vdd = c["vdd"]
    t0, lead = 5e-9, 2e-9
    tf = t0 + FRZ_HOLD          # frozen until here
    tstop = tf + FRZ_FREE
    deck = spice.deck_head("pump: freeze hold") + core(vdd) + controls(vdd, 15, frz=None) + \
        f"Vfrz frz 0 pwl(0 {vdd} {tf:g} {vdd} {tf + 0.1e-9:g} 0)\n" + \
        clock("ref", "ref", vdd, t0) + clock("fb", "fb", vdd, t0 + lead) + f"""
.ic v(vc)={vdd / 2} v(xlf.nz)={vdd / 2}
.control
tran {FRZ_STEP:g} {tstop:g}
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
    vdd = c["vdd"]
    t1, t2, t3, tstop = 50e-9, 3.05e-6, 6.05e-6, 7.05e-6
    deck = spice.deck_head("pump: preset levels and time") + core(vdd) + \
        controls(vdd, 9, frz=1, pre0=None, pre1=None) + \
        f"Vpre0 pre0 0 pwl(0 0 {t1:g} 0 {t1 + 1e-9:g} {vdd} {t3:g} {vdd} {t3 + 1e-9:g} 0)\n" + \
        f"Vpre1 pre1 0 pwl(0 0 {t2:g} 0 {t2 + 1e-9:g} {vdd})\n" + \
        f"Vref ref 0 0\nVfb fb 0 0\n" + f"""
.ic v(vc)=0 v(xlf.nz)=0
.control
tran 1n {tstop:g}
meas tran vmid find v(vc) at={t2:g}
meas tran vhigh find v(vc) at={t3:g}
meas tran vrel find v(vc) at={tstop:g}
wrdata pre.txt v(vc) v(xlf.nz)
quit
.endc
.end
"""
    log = spice.run(deck, "pre")
    m = spice.measures(log, ["vmid", "vhigh", "vrel"])
    t, (vc, nz) = spice.wrdata(os.path.join(spice.run_dir(), "pre.txt"))
    ph = (t > t1) & (t <= t2)
    fin = nz[ph][-1]
    out = np.nonzero(np.abs(nz[ph] - fin) > 0.010)[0]
    settle = t[ph][out[-1] + 1] - t1 if len(out) else 0.0
    ph2 = (t > t2) & (t <= t3)
    fin2 = nz[ph2][-1]
    out2 = np.nonzero(np.abs(nz[ph2] - fin2) > 0.010)[0]
    settle2 = t[ph2][out2[-1] + 1] - t2 if len(out2) else 0.0
    spice.note(f"preset: C1 node within 10 mV {settle2 * 1e9:.0f} ns after PRE1 rises (mid to mid + 0.4 V); "
               f"VCTRL {m['vrel']:.3f} V 1 us after release (frozen)")
    spice.figure("pre_mid_v", m["vmid"])
    spice.figure("pre_high_v", m["vhigh"])
    spice.figure("pre_mid_err_mv", (m["vmid"] - vdd / 2) * 1e3)
    spice.figure("pre_high_err_mv", (m["vhigh"] - (vdd / 2 + 0.4)) * 1e3)
    spice.figure("pre_settle_ns", settle * 1e9)


def main():
    c = spice.corner()
    spice.note(f"corner {c['name']}: {c['process']}, {c['vdd']} V, {c['temp']} C; IREF from blocks/bias.spice")
    pfd_run(c)
    dc_run(c)
    frz_run(c)
    pre_run(c)


if __name__ == "__main__":
    spice.main(main)
