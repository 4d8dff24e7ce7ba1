"""plumsa lost-reference bench"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import cosim  # noqa: E402
import loop as loopbench  # noqa: E402
import loopdeck  # noqa: E402
import loopmeasure  # noqa: E402
import measure  # noqa: E402
import pll_model  # noqa: E402
import spice  # noqa: E402

FREF = loopdeck.FREF
PERIOD = 1 / FREF
RATIOS = {"6.01": (6, 655), "9.99": (9, 0xFD71)}

# Each corner runs the quiet run at 6.01 (a closing with FB about 5 ns ahead of REF, rule R1, then
# 1 us locked with the modulator running) ending in REF's stop, and one short run at 9.99 that
# stops REF at the other level, so the three corners stop REF high and low at both ratios. The
# quiet run is a settling run (detector, pump, filter and bias in transistors, the logic
# co-simulated, the ring and divider behavioural and fitted to the transistor ring in this bench);
# the short run has every block but the mux in transistors.
QUIET_RATIO = "6.01"
SHORT_RATIO = "9.99"
QUIET_LEVEL = {"tt": "high", "ss": "low", "ff": "high"}
OTHER = {"high": "low", "low": "high"}
LEAD_AIM = 1e-9             # the quiet run's FB lead within this of FB_LEAD
JUMP_CYCLES = 18            # REF cycles from the release to its phase step, after the modulus is set
JUMP_STEP = 2.5e-9          # the step moves each REF period by at most this, spread over periods


def spread(jump):
    """REF periods over which a phase step of jump seconds is spread."""
    return max(1, int(np.ceil(abs(jump) / JUMP_STEP - 1e-9)))


def jumped(rises, falls, at, jump, period=PERIOD):
    """Reference edges with a phase step of jump seconds (positive: earlier) from time at on,
    spread evenly over as many periods as keep each period's change within JUMP_STEP, so no low
    phase shrinks below 2.5 ns and no gap between rising edges nears the missing-edge timer."""
    count = spread(jump)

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
CLOSE_EDGE = 24             # REF's rising edge, from the first (0), at which the logic closes the loop
PROBE_BEFORE = 4e-9         # the quiet run pauses this long before the step to place it
FB_FIT = 5                  # FB rising edges before the pause that give FB's period
STEP_BASE = 5e-9            # delay of the stepped sources with no step; the step takes up to this off
CLOSE_CYCLES = 24           # REF cycles from release to closing at most (3 + 20 and the bridges)
# The quiet run counts as locked from the first REF rising edge after which FB's nearest rising
# edge stays within LOCK_PHASE of every REF rising edge until REF stops. That holds the logic's own
# lock conditions (UP and DN low at each REF falling edge, 32 +- 1 FB edges a window) from then on,
# without the lock flag's 64 to 96 cycles of latency; the lock flag must still rise before the stop.
LOCK_PHASE = 2e-9           # above the MASH's dither of about one CKV period (1.66 ns at 601 MHz)
LOCK_CYCLES = 80            # REF cycles from the closing to that lock planned (6, 59 and 8 measured at tt, ss, ff)
QUIET_LOCKED = 1e-6         # locked with the modulator running before REF stops
SHORT_CLOSED = 5            # short runs: REF cycles from the latest closing to the stop
ARMED = 3                   # REF periods from the closing to the stop at least: R1 armed through its synchroniser
AFTER_STOP = 5              # REF periods simulated after the stop: the limit and half a period
LIMIT = 4                   # the specification's periods, for the progress lines only
SEQUENCE = pll_model.Sequence()

RING_SETTLE = 8e-9          # ring runs: CKV's period from its 1st to 5th rising edge after this
RING_SPAN = 25e-9           # span after the settling with no slower point known
RING_MARGIN = 0.9           # a ring run lasts five periods at this share of the slower point's frequency
RING_SLOPE = 60e6           # first guesses of the band search: about 60 MHz a band,
RING_OFFSET = 4.5           # f near RING_SLOPE x (band + RING_OFFSET) at mid-supply

# The quiet run's behavioural ring: a cubic through short runs of the transistor ring in its band
# at these offsets of VCTRL from mid-supply (mid and mid + 0.4 V are the gain count's own runs).
FIT_OFFSETS = (-0.3, -0.15, 0.0, 0.2, 0.4)
FIT_RESIDUAL = 0.005        # a fit that misses a run by more than this fraction fails
PHASE_START = -30.0         # the ring's phase at t = 0 (CKV cycles): FB's first edge after P is set
QUIET_TMAX = 100e-12        # the settling run's time step bound
QUIET_WAVES = ["v(ref_in)", "v(fb)", "v(frz)", "v(irq)", "v(lock)", "v(rlost)"] + \
    [f"v(band{k})" for k in (4, 3, 2, 1, 0)]

SAVES = ["REF_IN", "FB", "FRZ", "L_IRQ", "L_LOCK", "RLOST", "VCTRL", "UP", "DN"] + \
    [f"BAND{k}" for k in (4, 3, 2, 1, 0)]


def next_band(known, target, low, high):
    """The band to run next in the search for the pair about target: known maps bands to their
    frequencies at mid-supply, and low and high bracket target (f(low) < target <= f(high); -1
    and 32 while no band on that side is known). Interpolates between low and high when both
    are known, else steps from the nearest known band by the slope of its nearest neighbour."""
    if low >= 0 and high <= 31:
        guess = low + (target - known[low]) / (known[high] - known[low]) * (high - low)
    elif known:
        near = low if low >= 0 else high
        others = sorted((b for b in known if b != near), key=lambda b: abs(b - near))
        slope = (known[near] - known[others[0]]) / (near - others[0]) if others else RING_SLOPE
        guess = near + (target - known[near]) / (slope if slope > 0 else RING_SLOPE)
    else:
        guess = target / RING_SLOPE - RING_OFFSET
    return int(min(max(round(guess), low + 1), high - 1))


def bracket(known, target):
    """The highest known band below target and the lowest at or above it (-1, 32 if none)."""
    low = max((b for b, f in known.items() if f < target), default=-1)
    high = min((b for b, f in known.items() if f >= target), default=32)
    if low > high:
        raise spice.BenchError(f"the band map is not monotonic about {target / 1e6:.1f} MHz: band {low} "
                               f"at {known[low] / 1e6:.1f} MHz, band {high} at {known[high] / 1e6:.1f} MHz")
    return low, high


def ring_floor(known, band, vctrl):
    """The highest known frequency at a band and VCTRL at or below these (None if none): a
    lower bound of the ring's frequency at band and vctrl, the map rising with both."""
    key = (band, round(vctrl, 4))
    below = [f for (b, v), f in known.items() if b <= key[0] and v <= key[1] and (b, v) != key]
    return max(below, default=None)


def ring_span(floor):
    """Span after the settling that holds five CKV periods, given a lower bound of the frequency."""
    return RING_SPAN if floor is None else 5 / (RING_MARGIN * floor) + 1e-9


def ring_fit(volts, freqs, mid):
    """The behavioural ring's cubic about mid through the ring runs (V, Hz); a ring that does not
    rise with VCTRL, too few runs or a fit that misses a run by more than FIT_RESIDUAL fails."""
    if len(volts) != len(freqs) or not all(np.isfinite(f) and f > 0 for f in freqs):
        raise spice.BenchError(f"ring fit: garbled runs {volts!r} V, {freqs!r} Hz")
    fit = loopbench.fit_ring(volts, freqs, mid)
    if not fit["resid_ppm"] <= FIT_RESIDUAL * 1e6:
        raise spice.BenchError(f"ring fit: misses a run by {fit['resid_ppm']:.0f} ppm "
                               f"({', '.join(f'{f / 1e6:.2f}' for f in freqs)} MHz)")
    return fit


def held_band(t, lines, t0, t1, vdd):
    """The code that the band lines (most significant first) hold from t0 to t1; a code that
    changes there, or a span outside the record, fails."""
    t = np.asarray(t, dtype=float)
    if not (t.size > 1 and t[0] <= t0 < t1 <= t[-1]):
        raise spice.BenchError(f"band lines: {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns is outside the record")
    inside = (t >= t0) & (t <= t1)
    codes = np.zeros(np.count_nonzero(inside), dtype=int)
    for line in lines:
        codes = 2 * codes + (np.asarray(line, dtype=float)[inside] > vdd / 2)
    if np.any(codes != codes[0]):
        raise spice.BenchError(f"band lines: the code moves from {codes[0]} to {codes[codes != codes[0]][0]} "
                               f"between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return int(codes[0])


def step_for_lead(lead):
    """The phase step of REF (s, positive: earlier) that turns FB's lead at the closing into
    FB_LEAD, within half a period either way."""
    jump = lead - FB_LEAD
    return jump - PERIOD * round(jump / PERIOD)


def quiet_stop():
    """The quiet run's stop: REF's last edge at either level comes QUIET_LOCKED or a little more
    after a lock LOCK_CYCLES after the closing, even with the closing one REF edge late.
    REF's edges are laid out before the phase step moves the closing and every later edge alike."""
    return FIRST_RISE + (CLOSE_EDGE + LOCK_CYCLES + 2) * PERIOD + QUIET_LOCKED


def predict_lead(fb_rises, probe):
    """FB's lead at the closing with no phase step, and FB's period, from FB's rising edges
    before probe: the ring runs at the preset's VCTRL until the closing and the modulator is
    off, so FB keeps its period."""
    e = np.asarray(fb_rises, dtype=float)
    e = e[e < probe][-FB_FIT:]
    if e.size < FB_FIT or not np.all(np.isfinite(e)):
        raise spice.BenchError(f"{e.size} FB edges before {probe * 1e9:.1f} ns, {FB_FIT} needed to place the step")
    periods = np.diff(e)
    fb_period = float(np.mean(periods))
    if np.ptp(periods) > 0.01 * fb_period:
        raise spice.BenchError(f"FB's period not steady before the step: {np.min(periods) * 1e9:.3f} to "
                               f"{np.max(periods) * 1e9:.3f} ns")
    ref = FIRST_RISE + (CLOSE_EDGE + 1) * PERIOD
    fb = e[-1] + np.floor((ref - e[-1]) / fb_period) * fb_period
    return float(ref - fb), fb_period


def stepped_groups(rises, falls, at):
    """REF's edges split for three sources in series: those before at, those of the period from
    at, and the later ones; the last two groups STEP_BASE early, for a source delay that the step
    then shortens. ngspice's alter takes only a short list, so the step moves two source delays
    and not the PWL points themselves."""
    groups = [([], []), ([], []), ([], [])]
    for side, edges in enumerate((rises, falls)):
        for x in edges:
            k = 0 if x < at else 1 if x < at + PERIOD - 1e-15 else 2
            groups[k][side].append(x if k == 0 else x - STEP_BASE)
    return groups


def step_delays(jump):
    """The delays of the second and third stepped sources for a phase step of jump seconds,
    spread as jumped() spreads it (two periods at most, the step being half a period at most)."""
    if abs(jump) > PERIOD / 2 + 1e-15:
        raise spice.BenchError(f"a phase step of {jump * 1e9:.2f} ns, over half a period")
    return STEP_BASE - jump / spread(jump), STEP_BASE - jump


def stepped_sources(rises, falls, at, vdd, end):
    """Deck lines of REF's source as the three stepped sources, with no step yet."""
    names = [("Vref", "REF_SRC", "REF_S1"), ("Vrefs1", "REF_S1", "REF_S2"), ("Vrefs2", "REF_S2", "0")]
    lines = []
    for k, ((r, f), (name, plus, minus)) in enumerate(zip(stepped_groups(rises, falls, at), names)):
        delay = f" td={STEP_BASE:.6e}" if k else ""
        lines.append(f"{name} {plus} {minus} PWL({loopdeck.square_pwl(r, f, vdd, end=end)}){delay}")
    return "\n".join(lines)


def place(argv):
    """Run from the quiet run's deck while it pauses: reads REF_IN and FB so far, writes the
    ngspice lines that set the phase step and a record of it."""
    probe, script, record, vdd, corner = argv[0], argv[1], argv[2], float(argv[3]), argv[4]
    t, (_, fb) = spice.wrdata(probe)
    lead, fb_period = predict_lead(measure.edges(t, fb, vdd / 2, True), t[-1])
    jump = step_for_lead(lead)
    first, later = step_delays(jump)
    with open(script, "w") as f:
        f.write(f"*ng_script\nalter @vrefs1[td] = {first:.6e}\nalter @vrefs2[td] = {later:.6e}\n")
    with open(record, "w") as f:
        f.write(f"{jump:.6e} {lead:.6e} {fb_period:.6e}\n")
    print(f"progress lostref {corner}: FB's period {fb_period * 1e9:.4f} ns before the step, FB {lead * 1e9:.2f} ns "
          f"ahead of REF at the closing with no step: REF steps {jump * 1e9:+.2f} ns earlier", flush=True)


class Ring(loopdeck.Ring):
    """loopdeck's short ring runs, each only as long as its five periods need, and a band search
    that guesses each band from those known, for the same band as loopdeck's bisection."""

    def freq(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.known:
            name = f"ring_b{band}_{int(round(vctrl * 1e4))}"
            span = ring_span(ring_floor(self.known, band, vctrl))
            deck = loopdeck.ring_deck(f"plumsa ring, band {band}, VCTRL {vctrl:.4f} V", self.vdd, band, vctrl,
                                      self.modulus, settle=RING_SETTLE, span=span)
            log = self.runner.run(deck, name, timeout=900)
            m = spice.measures(log, ["ta", "tb"])
            if not m["tb"] > m["ta"] > 0:
                raise spice.BenchError(f"ring band {band}: no edges")
            self.known[key] = 4.0 / (m["tb"] - m["ta"])
            loopdeck.progress(f"{self.runner.prefix}: band {band} of 32 at {vctrl:.3f} V: "
                              f"{self.known[key] / 1e6:.1f} MHz ({span * 1e9:.1f} ns run)")
        return self.known[key]

    def band_nearest(self, target):
        """Band nearest target at mid-supply: the nearer of the pair that brackets it."""
        mid = self.vdd / 2
        for _ in range(32):
            known = {b: f for (b, v), f in self.known.items() if v == round(mid, 4)}
            low, high = bracket(known, target)
            if high - low <= 1:
                break
            self.freq(next_band(known, target, low, high), mid)
        else:
            raise spice.BenchError(f"no band pair about {target / 1e6:.1f} MHz after 32 ring runs")
        pair = [b for b in (low, high) if 0 <= b <= 31]
        return min(pair, key=lambda b: abs(self.freq(b, mid) - target))


class Bench:
    def __init__(self):
        self.corner = spice.corner()
        self.vdd = self.corner["vdd"]
        self.name = self.corner["name"]
        self.runner = loopdeck.Runner(f"lostref {self.name}")

    def say(self, text):
        loopdeck.progress(f"lostref {self.name}: {text}")

    # ------------------------------------------------------------ ring, codes and the mux's load

    def setup(self, ring, ratio, band=None):
        """Band nearest N x fref at mid-supply (or the band given) and the pump code the logic's
        formula gives for its gain, both from short ring runs at this corner."""
        nint, frac = RATIOS[ratio]
        n = nint + frac / 65536
        target = n * FREF
        if band is None:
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
        at = release + JUMP_CYCLES * PERIOD
        rises, falls = loopdeck.ref_edges(FIRST_RISE, stop if stop else tail,
                                          stop_high=None if stop is None else level == "high")
        ref = jumped(rises, falls, at, jump)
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

    def settle(self, setup, fit, stop, level, tail, name):
        """The settling run: detector, pump, filter and bias in transistors, the logic co-simulated,
        the ring and divider behavioural on fit. REF stops at level with its last edge before stop,
        and the run pauses before JUMP_CYCLES after the release to set REF's phase step from FB's
        phase so far (place()). Returns the release, the record, the step and the predicted lead."""
        models = (cosim.logic_model(nint=setup["nint"], frac=setup["frac"], force_band=1, band=setup["band"],
                                    icp_auto=0, icp=setup["code"], bias_wait=0) + "\n" + cosim.ringdiv_model() + "\n")
        release = FIRST_RISE + RELEASE_AFTER
        at = release + JUMP_CYCLES * PERIOD
        rises, falls = loopdeck.ref_edges(FIRST_RISE, stop, stop_high=level == "high")
        path = os.path.join(spice.run_dir(), name + ".txt")
        source = f"PWL({loopdeck.square_pwl(rises, falls, self.vdd, end=tail)})"
        text = loopbench.settle_deck(fit, self.vdd, tail, models, path, n=setup["n"], ref=source,
                                     phase0=PHASE_START, release=release, tmax=QUIET_TMAX, waves=QUIET_WAVES)
        text, files = self.placing(text, rises, falls, at, tail)
        self.say(f"{name}: {tail * 1e6:.2f} us of the settling run at N {setup['n']:.5f}")
        log = self.runner.run(text, name, timeout=4 * 3600)
        cosim.check_log(log)
        t, columns = spice.wrdata(path)
        os.remove(path)
        w = dict(zip([x[2:-1].upper() for x in QUIET_WAVES], columns))
        w["L_IRQ"], w["L_LOCK"] = w.pop("IRQ"), w.pop("LOCK")
        try:
            with open(files["record"]) as f:
                jump, lead, _ = (float(x) for x in f.read().split())
        except (OSError, ValueError) as e:
            raise spice.BenchError(f"{name}: the phase step was not placed ({e})") from e
        os.remove(files["probe"])
        jumped(rises, falls, at, jump)
        return release, t, w, jump, lead

    def placing(self, text, rises, falls, at, tail):
        """The deck with REF as the three stepped sources and a pause before the step, in which
        this file's place() reads FB and sets the step."""
        d = spice.run_dir()
        files = {k: os.path.join(d, f"place_{k}.txt") for k in ("probe", "script", "record")}
        for path in files.values():
            if os.path.exists(path):
                os.remove(path)
        sources = stepped_sources(rises, falls, at, self.vdd, tail)
        text, n = re.subn(r"^Vref REF_SRC 0 PWL\(.*\)$", lambda m: sources, text, flags=re.M)
        command = " ".join([sys.executable, os.path.abspath(__file__), "place", files["probe"], files["script"],
                            files["record"], f"{self.vdd}", self.name])

        def pause(m):
            return (f"stop when time > {at - PROBE_BEFORE:.6e}\n{m.group(0)}\n"
                    f"wrdata {files['probe']} v(REF_IN) v(FB)\nshell {command}\nsource {files['script']}\n"
                    "delete all\nresume")

        text, m = re.subn(r"^tran .*$", pause, text, flags=re.M)
        if n != 1 or m != 1:
            raise spice.BenchError("the loop deck's REF source or transient line is not where placing() expects it")
        return text, files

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
        self.say(f"vdd {self.vdd} V, {self.corner['temp']} C; the quiet run a settling run (bias, detector, pump "
                 "and filter in transistors, the logic co-simulated, the ring and divider behavioural and fitted "
                 "to the transistor ring here); the short run with bias, detector, pump, filter, ring and divider "
                 "in transistors, the logic co-simulated through its output inverters, the mux left out (its input "
                 "loads measured here and put on CKV and REF_IN) and its ACK behavioural")
        # the divider's load on CKV does not depend on its modulus
        ring = Ring(self.runner, self.vdd, 6)
        setups = {r: self.setup(ring, r) for r in ratios}
        self.loads = self.mux_loads(setups[SHORT_RATIO]["n"] * FREF)
        return ring, setups

    def quiet_fit(self, ring, setup):
        """The behavioural ring of the quiet run, fitted to short runs of the transistor ring (with
        its bias, the divider and the mux) in the run's band."""
        mid = self.vdd / 2
        volts = [round(mid + dv, 4) for dv in FIT_OFFSETS]
        freqs = [ring.freq(setup["band"], v) for v in volts]
        fit = ring_fit(volts, freqs, mid)
        spice.note(f"ring fit, band {setup['band']} (transistor ring with bias, divider and mux loads): "
                   + ", ".join(f"{x:.3f} V {f / 1e6:.2f} MHz" for x, f in zip(volts, freqs))
                   + f"; f = {fit['c0']:.5f} + {fit['c1']:.5f} x + {fit['c2']:.5f} x^2 + {fit['c3']:.5f} x^3 GHz, "
                   f"x = VCTRL - {fit['v0']:.3f} V; largest residual {fit['resid_ppm']:.0f} ppm")
        return fit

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

    def quiet_run(self, s, fit, level):
        """A closing with FB ahead, QUIET_LOCKED locked with the modulator running, then REF stops at
        level; returns (name, periods, flags, locked seconds)."""
        stop = quiet_stop()
        tail = stop + AFTER_STOP * PERIOD
        name = f"quiet_{s['ratio']}_{level}"
        release, t, w, jump, predicted = self.settle(s, fit, stop, level, tail, name)
        t_close = self.check_closed(name, t, w, stop, LOCK_CYCLES)
        lead = self.fb_lead(t, w, t_close)
        self.say(f"{name}: closing at {t_close * 1e9:.1f} ns with FB {lead * 1e9:.2f} ns ahead of REF (REF stepped "
                 f"{jump * 1e9:+.2f} ns earlier, {(lead + jump - predicted) * 1e12:+.0f} ps from the prediction)")
        if abs(lead - FB_LEAD) > LEAD_AIM:
            raise spice.BenchError(f"{name}: FB ahead by {lead * 1e9:.2f} ns at the closing, not within "
                                   f"{LEAD_AIM * 1e9:.0f} ns of {FB_LEAD * 1e9:.0f} ns")
        periods, false, last, _ = self.judge(name, level, release, t, w)
        held = held_band(t, [w[f"BAND{k}"] for k in (4, 3, 2, 1, 0)], release + 20e-9, last, self.vdd)
        if held != s["band"]:
            raise spice.BenchError(f"{name}: the band lines read {held} between the release and the stop, not the "
                                   f"fitted band {s['band']}")
        try:
            locked = loopmeasure.phase_locked(self.edges(t, w["REF_IN"]), self.edges(t, w["FB"]), t_close, last,
                                              LOCK_PHASE)
        except loopmeasure.MeasureError as e:
            raise spice.BenchError(f"{name}: the loop is not locked before REF stopped ({e})") from e
        if last - locked < QUIET_LOCKED:
            raise spice.BenchError(f"{name}: only {(last - locked) * 1e6:.2f} us locked before REF stopped (phase "
                                   f"within {LOCK_PHASE * 1e9:.0f} ns from {(locked - t_close) * 1e9:.0f} ns after "
                                   f"the closing, {LOCK_CYCLES} REF cycles planned)")
        flags = self.edges(t, w["L_LOCK"])
        flags = flags[flags > t_close]
        if flags.size == 0 or flags[0] > last:
            raise spice.BenchError(f"{name}: the logic raised no lock flag before REF stopped")
        self.say(f"{name}: phase within {LOCK_PHASE * 1e9:.0f} ns of REF from {(locked - t_close) * 1e9:.0f} ns after "
                 f"the closing, lock flag {(flags[0] - t_close) * 1e9:.0f} ns after it; {(last - locked) * 1e6:.2f} us "
                 f"locked before the stop, {(last - flags[0]) * 1e6:.2f} us of them with the lock flag up")
        return name, periods, false, last - locked

    def main(self):
        level = QUIET_LEVEL.get(self.name)
        if level is None:
            raise spice.BenchError(f"no stop level planned for corner {self.name}")
        self.say(f"at this corner: the quiet run at N {QUIET_RATIO} stopping REF {level}, a short run at N "
                 f"{SHORT_RATIO} stopping it {OTHER[level]}")
        ring, setups = self.start([QUIET_RATIO, SHORT_RATIO])
        quiet = self.quiet_run(setups[QUIET_RATIO], self.quiet_fit(ring, setups[QUIET_RATIO]), level)
        short = self.short_run(setups[SHORT_RATIO], OTHER[level])

        worst, where = measure.worst([(quiet[0], quiet[1]), (short[0], short[1])], "max")
        flags = quiet[2] + short[2]
        self.say(f"worst: {worst:.2f} periods ({where}); {flags} flags with REF present; ngspice CPU "
                 f"{self.runner.cpu:.0f} s")
        spice.note(f"figures at {self.name} from {spice.netlists()}: {quiet[0]} a settling run (bias, detector, "
                   "pump and filter in transistors, the logic co-simulated through its output inverters, the ring and "
                   f"divider behavioural and fitted to the transistor ring in this bench, a behavioural ACK); {short[0]} "
                   "with bias, detector, pump, filter, ring and divider in transistors, the logic co-simulated through "
                   "its output inverters, the mux left out (its measured input loads on CKV and REF_IN, a behavioural "
                   "ACK)")
        spice.note(f"detect_periods: worst of {quiet[0]} and {short[0]}; false_flags: IRQ rises from reset "
                   f"release until REF stopped in both runs, {quiet[3] * 1e6:.2f} us of {quiet[0]} locked (FB's "
                   f"edges within {LOCK_PHASE * 1e9:.0f} ns of REF's at every REF rising edge)")
        spice.figure("detect_periods", worst)
        spice.figure("false_flags", flags)
        spice.figure("cpu_s", self.runner.cpu)


def main():
    if sys.argv[1:2] == ["place"]:
        place(sys.argv[2:])
    else:
        Bench().main()


if __name__ == "__main__":
    spice.main(main)
