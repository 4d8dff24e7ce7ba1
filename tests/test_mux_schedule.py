"""Short tests of the mux bench's schedule and hand-over reading: REF edges, case ends, who drives
CLK_OUT, the trigger's phase, the next edge.

    python3 tests/test_mux_schedule.py      # prints one line a test, exits 1 on any failure
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402
import mux  # noqa: E402
import spice  # noqa: E402


def expect(name, ok):
    print(f"{'pass' if ok else 'FAIL'}: {name}")
    return ok


def raises(fn):
    try:
        fn()
    except (spice.BenchError, measure.MeasureError):
        return True
    return False


def square(t, period, high, delay=0.0, vdd=1.8, edge=20e-12):
    """A clock of the given period and high time, rising at delay + k*period, edges of `edge`."""
    ph = np.mod(t - delay, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - high) / edge, 0, 1)
    return vdd * (up - down)


def main():
    results = []
    ns = 1e-9

    # REF falls at 5 + 10k ns, rises at 10k ns
    results.append(expect("next REF fall from 7 ns is 15 ns", abs(mux.next_ref_fall(7 * ns) - 15 * ns) < 1e-15))
    results.append(expect("a REF fall is its own next", abs(mux.next_ref_fall(25 * ns) - 25 * ns) < 1e-15))
    results.append(expect("7.5 ns after a rise, from 8 ns, is 17.5 ns",
                          abs(mux.at_phase(8 * ns, 7.5 * ns) - 17.5 * ns) < 1e-15))

    # to the ring: REF side takes the request on the next fall, lets go a period later, then SHOW_CKV
    got = mux.ends_on_ckv(12 * ns)
    results.append(expect(f"SEL up at 12 ns ends at 30.5 ns ({got / ns:.2f})", abs(got - 30.5 * ns) < 1e-15))
    got = mux.ends_on_ckv(14.9 * ns)          # inside the setup of the 15 ns fall: the next one
    results.append(expect(f"SEL up 0.1 ns ahead of a fall waits a period ({got / ns:.2f})",
                          abs(got - 40.5 * ns) < 1e-15))
    got = mux.ends_on_ref(10 * ns, mux.LEAD_DOWN)
    results.append(expect(f"SEL down at 10 ns ends at 35.8 ns ({got / ns:.2f})", abs(got - 35.8 * ns) < 1e-15))

    # schedule steps: each case starts where the last ended, lines in order
    ch = mux.Chain(15 * ns, sel=0, por=1, rstref=0, rstckv=0)
    for off, step in zip(mux.UP_OFFSETS, mux.DOWN_STEPS):
        mux.sel_up(ch, off)
        mux.sel_down(ch, step)
    ends = [c[3] for c in ch.cases]
    starts = [c[2] for c in ch.cases]
    results.append(expect("select cases follow each other",
                          all(s >= e - 1e-15 for s, e in zip(starts[1:], ends[:-1]))))
    phases = [((s - mux.REF_FALL0) % mux.TREF) for s in starts[0::2]]
    want = [o % mux.TREF for o in mux.UP_OFFSETS]
    results.append(expect("SEL up lands at its REF phase",
                          all(abs(p - q) < 1e-15 or abs(abs(p - q) - mux.TREF) < 1e-15 for p, q in zip(phases, want))))
    ch.set("sel", 1 * ns, 1)
    results.append(expect("a step out of order fails", raises(ch.check)))

    # static lines through the logic's output inverter, from the complement; moving ones through ctl_drv
    txt = mux.pwl([(0.0, 1)], "sel")
    results.append(expect("a line held high: its inverter's input low",
                          "Bsel sels 0 V=0*v(vddl)" in txt and "ctl_inv" in txt and "pwl" not in txt))
    txt = mux.pwl([(0.0, 0)], "rstckv")
    results.append(expect("a line held low: its inverter's input high", "Brstckv rstckvs 0 V=1*v(vddl)" in txt))
    txt = mux.pwl([(0.0, 0), (20 * ns, 1)], "por", shift=False)
    results.append(expect("a line that steps: buffer and PWL", "ctl_drv" in txt and "ctl_inv" not in txt
                          and "Vporn porn 0 pwl(" in txt))
    mux.STAND_IN["farad"] = 20e-15
    txt = mux.ring_lines("vddr", 0.9, 11, 1.8)
    results.append(expect("band 11 (01011): inverter inputs 0, 0, 1, 0, 1 from bit 0",
                          all(f"BB{b} b{b}s 0 V={v}*v(vddr)" in txt for b, v in enumerate((0, 0, 1, 0, 1)))
                          and txt.count("ctl_inv") == 5))

    # CKV stopped high: held from T_DEAD ahead of RSTCKV until T_RET ahead of SEL -> 1
    ch = mux.Chain(38 * ns, sel=1, por=0, rstref=0, rstckv=0)
    mux.ckv_stop(ch, 1, 0.0)
    t_rc, t_sel1 = ch.ev["rstckv"][1][0], ch.ev["sel"][2][0]
    results.append(expect("CKV held high from T_DEAD before RSTCKV to T_RET before SEL -> 1",
                          ch.held == [(t_rc - mux.T_DEAD, t_sel1 - mux.T_RET, 1)]
                          and min(t_rc % mux.TREF, mux.TREF - t_rc % mux.TREF) < 1e-15
                          and set(ch.ev) == {"sel", "por", "rstref", "rstckv"}))

    # RSTREF a period after REF's last edge; REF stopped high after one fall: its last edge a rise
    ch = mux.Chain(15 * ns, sel=0, por=0, rstref=0, rstckv=0)
    mux.ref_stop(ch, 1, 1)
    ts = ch.ev["sel"][1][0]
    last = ts - 2.5 * ns + 5 * ns + mux.TREF
    rr = ch.ev["rstref"][1][0]
    results.append(expect(f"RSTREF {mux.T_LOST / ns:.0f} ns after REF's last rise ({(rr - last) / ns:.2f})",
                          abs(rr - last - mux.T_LOST) < 1e-15 and ch.stops[0][0] > last))
    results.append(expect("REF back on a fall after RSTREF and the ring's show",
                          ch.stops[0][1] >= rr + mux.SHOW_CKV
                          and abs(mux.next_ref_fall(ch.stops[0][1]) - ch.stops[0][1]) < 1e-15))

    # who drives: the ring (1 GHz) after 100 ns, REF (100 MHz) before
    t = np.arange(0, 200 * ns, 5e-12)
    ckv = square(t, 1 * ns, 0.49 * ns, 0.3 * ns)
    ref = square(t, 10 * ns, 5 * ns)
    out = np.where(t < 100 * ns, ref, ckv)
    ack = np.where(t < 100 * ns, 0.0, 1.8)
    w = dict(t=t, out=out, ack=ack, ckv=ckv, ref=ref, vdd=np.full(t.size, 1.8))
    results.append(expect("the ring drives at 150 ns", mux.outcome(w, 150 * ns, 1.8)[:2] == ("ckv", True)))
    results.append(expect("REF drives at 96 ns", mux.outcome(w, 96 * ns, 1.8)[:2] == ("ref", False)))
    flat = dict(w, out=np.zeros(t.size))
    results.append(expect("nothing drives a flat output", mux.outcome(flat, 96 * ns, 1.8)[0] == "none"))

    # trigger phase: SEL rises at 42.2 ns, REF falls at 45 ns: 2.8 ns; CKV falls at 42.8 ns
    sel = np.where(t < 42.2 * ns, 0.0, 1.8)
    w["sel"] = sel
    x, ph = mux.trigger(w, 1.8, "sel", True, "ref", 42.2 * ns)
    results.append(expect(f"SEL to REF's next fall 2.8 ns ({ph / ns:.3f})", abs(ph - 2.8 * ns) < 10e-12))
    x, ph = mux.trigger(w, 1.8, "sel", True, "ckv", 42.2 * ns)
    results.append(expect(f"SEL to CKV's next fall 0.6 ns ({ph / ns:.3f})", abs(ph - 0.6 * ns) < 10e-12))
    results.append(expect("a trigger that does not move fails",
                          raises(lambda: mux.trigger(w, 1.8, "sel", False, "ref", 42.2 * ns))))

    # the next edge after a time, and garbled trains
    results.append(expect("next edge after 2.5 of 1, 2, 3 is 3", measure.next_after([1.0, 2.0, 3.0], 2.5) == 3.0))
    results.append(expect("an edge at t is not after t", measure.next_after([1.0, 2.0, 3.0], 2.0) == 3.0))
    results.append(expect("no edge after the last fails", raises(lambda: measure.next_after([1.0, 2.0], 2.0))))
    results.append(expect("unordered edges fail", raises(lambda: measure.next_after([2.0, 1.0], 0.0))))
    results.append(expect("NaN fails", raises(lambda: measure.next_after([1.0, float("nan")], 0.0))))

    if not all(results):
        sys.exit(1)


if __name__ == "__main__":
    main()
