"""plumsa lost-reference bench"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import cosim  # noqa: E402
import loopdeck  # noqa: E402
import loopmeasure  # noqa: E402
import measure  # noqa: E402
import pll_model  # noqa: E402
import spice  # noqa: E402

FREF = loopdeck.FREF
PERIOD = 1 / FREF
RATIOS = {"6.01": (6, 655), "9.99": (9, 0xFD71)}

# Each corner runs the quiet run at 6.01 (a closing with FB about 5 ns ahead of REF, rule R1, then
# 2 us locked with the modulator running) ending in REF's stop, and one short run at 9.99 that
# stops REF at the other level, so the three corners stop REF high and low at both ratios.
QUIET_RATIO = "6.01"
SHORT_RATIO = "9.99"
QUIET_LEVEL = {"tt": "high", "ss": "low", "ff": "high"}
OTHER = {"high": "low", "low": "high"}
PHASE_RUNS = 3              # phase runs at most to place FB's lead at the closing
LEAD_AIM = 1e-9             # a phase run within this of FB_LEAD ends the placing
JUMP_CYCLES = 12            # REF cycles from the release to its phase step, after the modulus is set
JUMP_STEP = 2.5e-9          # the step moves each REF period by at most this, spread over periods


def jumped(rises, falls, at, jump, period=PERIOD):
    """Reference edges with a phase step of jump seconds (positive: earlier) from time at on,
    spread evenly over as many periods as keep each period's change within JUMP_STEP, so no low
    phase shrinks below 2.5 ns and no gap between rising edges nears the missing-edge timer."""
    count = max(1, int(np.ceil(abs(jump) / JUMP_STEP - 1e-9)))

    def move(x):
        if x < at:
            return x
        k = int(np.floor((x - at) / period + 1e-6))
        return x - jump * min(k + 1, count) / count

    rises, falls = [move(x) for x in rises], [move(x) for x in falls]
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    for (a, ka), (b, kb) in zip(events, events[1:]):
        if ka == kb or b - a < 1e-9:
            raise spice.BenchError(f"the reference's phase step of {jump * 1e9:.2f} ns leaves edges "
                                   f"{(b - a) * 1e9:.2f} ns apart at {a * 1e9:.1f} ns")
    return rises, falls

FIRST_RISE = 12e-9          # first REF rising edge
RELEASE_AFTER = 17.5e-9     # reset release after it, mid-way through a low phase
FB_LEAD = 5e-9              # quiet run: FB's rising edge ahead of REF's at the closing
CLOSE_CYCLES = 24           # REF cycles from release to closing at most (3 + 20 and the bridges)
LOCK_ALLOW = 100            # REF cycles from closing for the lock flag (96 at every corner)
QUIET_LOCKED = 2e-6         # locked with the modulator running before REF stops
SHORT_CLOSED = 5            # short runs: REF cycles from the latest closing to the stop
ARMED = 3                   # REF periods from the closing to the stop at least: R1 armed through its synchroniser
AFTER_STOP = 6              # REF periods simulated after the stop
LIMIT = 4                   # the specification's periods, for the progress lines only
SEQUENCE = pll_model.Sequence()

SAVES = ["REF_IN", "FB", "FRZ", "L_IRQ", "L_LOCK", "RLOST", "VCTRL", "UP", "DN"] + \
    [f"BAND{k}" for k in (4, 3, 2, 1, 0)]


class Bench:
    def __init__(self):
        self.corner = spice.corner()
        self.vdd = self.corner["vdd"]
        self.name = self.corner["name"]
        self.runner = loopdeck.Runner(f"lostref {self.name}")

    def say(self, text):
        loopdeck.progress(f"lostref {self.name}: {text}")

    # ------------------------------------------------------------ ring, codes and the mux's load

    def setup(self, ring, ratio):
        """Band nearest N x fref at mid-supply and the pump code the logic's formula gives for its
        gain, both from short ring runs at this corner."""
        nint, frac = RATIOS[ratio]
        n = nint + frac / 65536
        target = n * FREF
        band = ring.band_nearest(target)
        gain = ring.gain(band)
        # gain count: FB edges gained over 128 cycles by 0.4 V, as the logic counts it
        difference = int(round(gain * 0.4 * 128 * PERIOD / nint))
        code = SEQUENCE.icp_code(difference, nint, frac)
        self.say(f"N {n:.5f}: band {band} ({ring.freq(band, self.vdd / 2) / 1e6:.1f} MHz at mid-supply), "
                 f"gain {gain / 1e6:.0f} MHz/V, gain count {difference}, Icp code {code}")
        return dict(ratio=ratio, nint=nint, frac=frac, n=n, band=band, code=code)

    def mux_loads(self, fclk):
        """The mux's input loads on CKV and REF_IN (F): charge into each pin over a rising edge
        over the supply, from a run of the mux alone driven as in the loop."""
        path = os.path.join(spice.run_dir(), "mux_load.txt")
        deck = loopdeck.mux_load_deck("plumsa lost reference: the mux's input loads", self.vdd, fclk, path)
        self.runner.run(deck, "mux_load", timeout=600)
        t, (i_ck, i_ref, v_ck, v_ref) = spice.wrdata(path)
        os.remove(path)
        loads = dict(ckv=loopdeck.edge_charge(t, i_ck, v_ck, self.vdd / 2, 0.25 / fclk) / self.vdd,
                     ref=loopdeck.edge_charge(t, i_ref, v_ref, self.vdd / 2, 1.5e-9, skip=0) / self.vdd)
        for pin, c in loads.items():
            if not 1e-15 < c < 200e-15:
                raise spice.BenchError(f"the mux's {pin} load came out at {c * 1e15:.2f} fF")
        self.say(f"the mux's input loads: CKV {loads['ckv'] * 1e15:.2f} fF, REF_IN {loads['ref'] * 1e15:.2f} fF "
                 f"(charge over a rising edge at {fclk / 1e6:.0f} MHz)")
        return loads

    # ------------------------------------------------------------ one run

    def run(self, setup, jump, stop, level, tail, name):
        """The loop without the mux, REF stopping at level with its last edge before stop (None: no
        stop), simulated until tail. REF's edges from JUMP_CYCLES after the release on come jump
        seconds earlier (a phase step of the reference while the pump is still frozen)."""
        model = cosim.logic_model(nint=setup["nint"], frac=setup["frac"], force_band=1,
                                  band=setup["band"], icp_auto=0, icp=setup["code"], bias_wait=0)
        release = FIRST_RISE + RELEASE_AFTER
        rises, falls = loopdeck.ref_edges(FIRST_RISE, stop if stop else tail,
                                          stop_high=None if stop is None else level == "high")
        ref = jumped(rises, falls, release + JUMP_CYCLES * PERIOD, jump)
        tstep = 1 / (setup["n"] * FREF * loopdeck.STEPS)
        text = loopdeck.split_deck(f"plumsa lost reference, N {setup['n']:.5f}, {name}", self.vdd, model, ref,
                                   release, tail, tstep, self.vdd / 2, self.vdd / 2, SAVES, self.loads)
        self.say(f"{name}: {tail * 1e6:.2f} us of loop at N {setup['n']:.5f}")
        log = self.runner.run(text, name, timeout=4 * 3600)
        cosim.check_log(log)
        path = os.path.join(spice.run_dir(), "loop.txt")
        t, columns = spice.wrdata(path)
        os.remove(path)
        return release, t, dict(zip(SAVES, columns))

    def edges(self, t, wave, rising=True, level=0.5):
        return measure.edges(t, wave, level * self.vdd, rising)

    # ------------------------------------------------------------ phase at the closing

    def closing(self, t, w):
        falls = self.edges(t, w["FRZ"], rising=False)
        if falls.size == 0:
            raise spice.BenchError("the logic never closed the loop (FRZ at the pump stayed high)")
        return float(falls[0])

    def fb_lead(self, t, w, t_close):
        """FB's rising edge ahead of REF's first rising edge after the closing (s)."""
        ref = self.edges(t, w["REF_IN"])
        fb = self.edges(t, w["FB"])
        r = loopmeasure.first_after(ref, t_close, "REF")
        before = fb[fb <= r]
        if before.size == 0:
            raise spice.BenchError("no FB edge before the closing")
        return r - float(before[-1])

    def jump_for_lead(self, setup):
        """The reference's phase step that puts FB's edge FB_LEAD ahead of REF's first edge after the
        closing. The divider starts from the modulus that the logic sets at a REF edge, so moving
        the whole reference moves FB with it; a step after that edge and before the closing, with
        the pump frozen, moves REF alone. Each step is checked by a run up to the closing and
        corrected, PHASE_RUNS runs at most."""
        tail = FIRST_RISE + RELEASE_AFTER + (CLOSE_CYCLES + 2) * PERIOD
        jump = 0.0
        for k in range(PHASE_RUNS):
            _, t, w = self.run(setup, jump, None, None, tail, f"phase{k + 1}")
            t_close = self.closing(t, w)
            lead = self.fb_lead(t, w, t_close)
            self.say(f"phase run {k + 1}: REF stepped {jump * 1e9:+.2f} ns earlier, closing at "
                     f"{t_close * 1e9:.1f} ns with FB {lead * 1e9:.2f} ns ahead of REF")
            if abs(lead - FB_LEAD) <= LEAD_AIM:
                return jump
            jump += lead - FB_LEAD
            jump -= PERIOD * round(jump / PERIOD)
        raise spice.BenchError(f"FB's lead at the closing not within {LEAD_AIM * 1e9:.0f} ns of "
                               f"{FB_LEAD * 1e9:.0f} ns after {PHASE_RUNS} phase runs")

    # ------------------------------------------------------------ figures of one run

    def judge(self, name, level, release, t, w):
        ref_r = self.edges(t, w["REF_IN"])
        ref_f = self.edges(t, w["REF_IN"], rising=False)
        flag = self.edges(t, w["L_IRQ"], level=0.75)
        freeze = self.edges(t, w["FRZ"], level=0.5)
        periods, d = loopmeasure.detect_periods(ref_r, ref_f, flag, freeze)
        if d["level"] != level:
            raise spice.BenchError(f"{name}: REF stopped {d['level']}, planned {level}")
        last = d["missing"] - d["period"] / 2
        false = int(np.count_nonzero((flag > release) & (flag < last)))
        band_zero = all(np.max(w[f"BAND{k}"][t > d["flag"] + 1e-9]) < self.vdd / 2 for k in range(5))
        rlost = self.edges(t, w["RLOST"])
        rlost_after = rlost[rlost > last]
        self.say(f"{name}: REF stopped {level} at {last * 1e9:.1f} ns, first missing edge "
                 f"{d['missing'] * 1e9:.1f} ns; flag (IRQ) {(d['flag'] - d['missing']) * 1e9:.1f} ns and "
                 f"freeze (FRZ at the pump) {(d['freeze'] - d['missing']) * 1e9:.1f} ns after it: "
                 f"{periods:.2f} periods (limit {LIMIT}); RLOST "
                 + (f"{(rlost_after[0] - last) * 1e9:.1f} ns after the last edge" if rlost_after.size
                    else "did not rise")
                 + ("; band forced to 0" if band_zero else "; band not forced to 0"))
        self.say(f"{name}: {false} flags with REF present")
        return periods, false, last, d

    def check_closed(self, name, t, w, t_stop, cycles):
        t_close = self.closing(t, w)
        if t_close > t_stop - cycles * PERIOD:
            raise spice.BenchError(f"{name}: closing at {t_close * 1e9:.1f} ns is too near the stop")
        return t_close

    # ------------------------------------------------------------ the bench

    def start(self, ratios):
        self.say(f"vdd {self.vdd} V, {self.corner['temp']} C; bias, detector, pump, filter, ring and divider "
                 "in transistors, the logic co-simulated through its output inverters; the mux left out, its "
                 "input loads measured here and put on CKV and REF_IN, its ACK behavioural")
        # the divider's load on CKV does not depend on its modulus
        ring = loopdeck.Ring(self.runner, self.vdd, 6)
        setups = {r: self.setup(ring, r) for r in ratios}
        self.loads = self.mux_loads(max(s["n"] for s in setups.values()) * FREF)
        return setups

    def short_run(self, s, level):
        """REF stopped a few cycles after the closing; returns (name, periods, flags)."""
        stop = FIRST_RISE + RELEASE_AFTER + (CLOSE_CYCLES + SHORT_CLOSED) * PERIOD
        tail = stop + AFTER_STOP * PERIOD
        name = f"short_{s['ratio']}_{level}"
        release, t, w = self.run(s, 0.0, stop, level, tail, name)
        t_close = self.check_closed(name, t, w, stop, ARMED)
        self.say(f"{name}: closed at {t_close * 1e9:.1f} ns, REF's last edge "
                 f"{(stop - t_close) / PERIOD:.1f} periods later at most")
        periods, false, _, _ = self.judge(name, level, release, t, w)
        return name, periods, false

    def quiet_run(self, s, level):
        """A closing with FB ahead, 2 us locked with the modulator running, then REF stops at level;
        returns (name, periods, flags, locked seconds)."""
        jump = self.jump_for_lead(s)
        release = FIRST_RISE + RELEASE_AFTER
        close_by = release + CLOSE_CYCLES * PERIOD
        stop = close_by + LOCK_ALLOW * PERIOD + QUIET_LOCKED
        tail = stop + AFTER_STOP * PERIOD
        name = f"quiet_{s['ratio']}_{level}"
        release, t, w = self.run(s, jump, stop, level, tail, name)
        t_close = self.check_closed(name, t, w, stop, LOCK_ALLOW)
        lead = self.fb_lead(t, w, t_close)
        self.say(f"{name}: closing at {t_close * 1e9:.1f} ns with FB {lead * 1e9:.2f} ns ahead of REF")
        if abs(lead - FB_LEAD) > 1.5e-9:
            raise spice.BenchError(f"{name}: FB ahead by {lead * 1e9:.2f} ns at the closing, not about 5 ns")
        periods, false, last, _ = self.judge(name, level, release, t, w)
        locks = self.edges(t, w["L_LOCK"])
        if locks.size == 0 or last - locks[0] < QUIET_LOCKED:
            raise spice.BenchError(f"{name}: not 2 us locked before REF stopped (lock flag at "
                                   f"{locks[0] * 1e9 if locks.size else float('nan'):.0f} ns)")
        self.say(f"{name}: lock flag {(locks[0] - t_close) * 1e9:.0f} ns after the closing, "
                 f"{(last - locks[0]) * 1e6:.2f} us locked before the stop")
        return name, periods, false, last - locks[0]

    def main(self):
        level = QUIET_LEVEL.get(self.name)
        if level is None:
            raise spice.BenchError(f"no stop level planned for corner {self.name}")
        self.say(f"at this corner: the quiet run at N {QUIET_RATIO} stopping REF {level}, a short run at N "
                 f"{SHORT_RATIO} stopping it {OTHER[level]}")
        setups = self.start([QUIET_RATIO, SHORT_RATIO])
        quiet = self.quiet_run(setups[QUIET_RATIO], level)
        short = self.short_run(setups[SHORT_RATIO], OTHER[level])

        worst, where = measure.worst([(quiet[0], quiet[1]), (short[0], short[1])], "max")
        flags = quiet[2] + short[2]
        self.say(f"worst: {worst:.2f} periods ({where}); {flags} flags with REF present; ngspice CPU "
                 f"{self.runner.cpu:.0f} s")
        spice.note(f"figures from the schematic at {self.name}: bias, detector, pump, filter, ring and divider in "
                   "transistors, the logic co-simulated through its output inverters; the mux left out (its "
                   "measured input loads on CKV and REF_IN, a behavioural ACK)")
        spice.note(f"detect_periods: worst of {quiet[0]} and {short[0]}; false_flags: IRQ rises from reset "
                   f"release until REF stopped in both runs, {quiet[3] * 1e6:.2f} us of {quiet[0]} locked")
        spice.figure("detect_periods", worst)
        spice.figure("false_flags", flags)
        spice.figure("cpu_s", self.runner.cpu)


def main():
    Bench().main()


if __name__ == "__main__":
    spice.main(main)
