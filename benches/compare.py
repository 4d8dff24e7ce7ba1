"""plumsa compare bench: the loop against the model"""
import importlib.util
import os
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import cosim  # noqa: E402
import loopdeck  # noqa: E402
import loop as loopbench  # noqa: E402
import loopmeasure  # noqa: E402
import measure  # noqa: E402
import phase  # noqa: E402
import pll_model  # noqa: E402
import spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "model.py"))
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

FREF = loopdeck.FREF
PERIOD = 1 / FREF
N = 6
TARGET = N * FREF
SEQUENCE = pll_model.Sequence()

FIRST_RISE = 12e-9
RELEASE_AFTER = 17.5e-9
CLOSE_CYCLES = 26           # REF cycles from release to closing at most
PHASE_ERROR = 2e-9          # FB behind REF at the closing when the ring starts slow, ahead when fast
LEAST_STEP = 0.005          # a closing step below this fraction of N fref is too small to time
SETTLE_MARGIN = 1.3         # a step's record runs this many predicted settling times
SETTLE_LEAST = 0.8e-6
# The settled window opens once the phase error stays within 20 ps of its final value, so the
# filter zero's slow tail moves the mean frequency by well under 100 ppm: 5% of a 1.7% frequency
# step is 850 ppm, and a window opened there read 169 ppm at tt.
PHASE_TOLERANCE = 20e-12
PHASE_TAIL = 0.2e-6         # span at the record's end that gives the final phase error
WINDOW = 0.5e-6             # settled window for the mean frequency
REF_STEP = 0.005            # reference frequency step when the closing cannot serve (DR13)
MODEL_STEPS = 100           # model time steps a REF cycle

SAVES = ["REF_IN", "FB", "FRZ", "VCTRL", "VZ", "CLK_OUT", "ACK", "L_LOCK", "UP", "DN"]

# Development switch: PLUMSA_WHOLE=1 runs the whole transistor loop in place of the two runs
# (make compare-whole), about 30 CPU-minutes a corner; signoff's own runs never set it.
WHOLE = os.environ.get("PLUMSA_WHOLE", "") == "1"

# Two-run form. The settling run's ring is fitted to short transistor runs in the chosen band
# (ring, bias, divider at N and mux), 12 periods at each point; the ten cycles on transistors run
# at 50 steps a CKV period.
RING_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)
RING_PERIODS, RING_FMIN = 12, 0.45e9
SETTLE_LATE = 0.5e-9        # the settling run's closing may come this much later than its pre-run's
PHASE_AIM = 0.3e-9          # the settling run's phase error at the closing, within this of its aim
WINDOW_TWO = 0.3e-6         # the settling run's settled window
# The behavioural divider latches P at each FB edge, and the logic sets P only at its third or
# fourth REF edge (P reads 0 until then, a modulus of 2). The ring's phase therefore starts 30
# cycles back in both settling runs, so that FB's first edge comes after P is set and moving the
# phase moves every FB edge alike.
PHASE_START = -30.0
SETTLE_REF_RISE = 2.1e-9    # the settling run's REF: the loop bench's pulse, 200 ps edges from 2 ns
SETTLE_REF_EDGE = 200e-12

# measured cost of the whole transistor form at tt (make compare-whole), noted in every run
WHOLE_COST = ("the whole transistor loop run until settled cost 1621 and 1755 CPU-s at tt (a 0.31 us "
              "phase pre-run of 228 CPU-s, the fit, then 1.6 to 1.9 us of loop at about 750 CPU-s a "
              "microsecond), about 30 CPU-minutes a corner, over the bound of a bench")


def cpu_seconds():
    own, child = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime


class Bench:
    def __init__(self):
        self.corner_env = spice.corner()
        self.vdd = self.corner_env["vdd"]
        self.name = self.corner_env["name"]
        self.runner = loopdeck.Runner(f"compare {self.name}")

    def say(self, text):
        loopdeck.progress(f"compare {self.name}: {text}")

    def fit_model(self):
        """The model's parts for the step at N fref: the band nearest it at mid-supply, the gain at
        its lock point and the pump code that the gain count sets, from the fit."""
        self.fit = c = model_bench.one_band_fit(TARGET)
        mid, high = c.level("mid"), c.level("high")
        vlock_fit = c.lock_vctrl(TARGET)
        if not np.isfinite(vlock_fit):
            raise spice.BenchError(f"band {c.band} has no VCTRL for {TARGET / 1e6:.0f} MHz in the fit")
        self.kvco = c.kvco(vlock_fit)
        difference = int(round((c.freq(high) - c.freq(mid)) * 128 * PERIOD / N))
        self.code = SEQUENCE.icp_code(difference, N, 0)
        model_bench.pump_at(c, self.code)
        return c.band, vlock_fit, difference, mid, high

    def say_band(self, band, vlock_fit, difference):
        half = round(self.vdd / 2, 4)
        self.say(f"band {band} nearest {TARGET / 1e6:.0f} MHz at mid-supply ({self.fit.points[(band, half)] / 1e6:.1f} "
                 f"MHz); lock point {vlock_fit:.3f} V, Kvco {self.kvco / 1e6:.0f} MHz/V there; gain count "
                 f"{difference}, Icp code {self.code} ({self.fit.icp() * 1e6:.1f} uA)")

    def edges(self, t, wave, rising=True):
        return measure.edges(t, wave, self.vdd / 2, rising)

    # ------------------------------------------------------------ the transistor loop

    def run(self, shift, tail, name, ref_step_at=None):
        first = FIRST_RISE + shift
        release = first + RELEASE_AFTER
        ref = loopdeck.ref_edges(first, tail, step_at=ref_step_at,
                                 step_period=PERIOD / (1 + REF_STEP) if ref_step_at else None)
        saves = [s if s != "VZ" else self.vz_node for s in SAVES]
        text = loopdeck.deck(f"plumsa compare, N {N}, {name}", self.vdd, self.logic, ref, release,
                             tail, 1 / (TARGET * loopdeck.STEPS), self.preset, self.preset, saves)
        self.say(f"{name}: {tail * 1e6:.2f} us of loop")
        log = self.runner.run(text, name, timeout=4 * 3600)
        cosim.check_log(log)
        path = os.path.join(spice.run_dir(), "loop.txt")
        t, columns = spice.wrdata(path)
        os.remove(path)
        return t, dict(zip(SAVES, columns))

    def closing(self, t, w, idle=True):
        """Start of the closed loop for the step: half a REF period before REF's first rising edge
        after FRZ at the pump falls, where the detector must be idle (unless idle is False), so the
        model starts with its detector idle too. Returns (time, FB edges, REF edges)."""
        falls = self.edges(t, w["FRZ"], rising=False)
        if falls.size == 0:
            raise spice.BenchError("the logic never closed the loop (FRZ at the pump stayed high)")
        fb, ref = self.edges(t, w["FB"]), self.edges(t, w["REF_IN"])
        start = loopmeasure.first_after(ref, falls[0], "REF") - PERIOD / 2
        if not idle:
            return start, fb, ref
        if np.interp(start, t, w["UP"]) > self.vdd / 2 or np.interp(start, t, w["DN"]) > self.vdd / 2:
            raise spice.BenchError(f"UP or DN high at {start * 1e9:.1f} ns, half a period from REF's edge")
        return start, fb, ref

    def start_state(self, t, w, start, fb, ref):
        """The loop's state at the start: filter nodes, ring frequency under the preset, divider
        and reference phases."""
        before = fb[fb <= start]
        if before.size < 6:
            raise spice.BenchError("too few FB edges before the closing")
        periods = np.diff(before[-6:])
        f_start = N / float(np.mean(periods))
        ref_before = ref[ref <= start]
        return dict(vctrl=float(np.interp(start, t, w["VCTRL"])), vz=float(np.interp(start, t, w["VZ"])),
                    f=f_start, divider=(start - before[-1]) / periods[-1] * N,
                    ref_phase=(start - ref_before[-1]) / PERIOD)

    # ------------------------------------------------------------ the model

    def model_run(self, state, duration, vlock, step_at=None):
        """The model's loop from the transistor loop's state at its closing: fitted pump current
        at the code, fitted filter and reset pulse, the ring a line of the measured gain through
        N fref at vlock."""
        c = self.fit
        batch = pll_model.Batch(icp_up=c.up, icp_dn=c.dn, r=c.r, c1=c.c1, c2=c.c2,
                                reset=c.reset, ring=np.array([[self.kvco, TARGET - self.kvco * vlock]]),
                                window=(-1e3, 1e3), vctrl=state["vctrl"], vz=state["vz"],
                                divider=state["divider"], nint=N, ref_phase=state["ref_phase"], fref=FREF)
        run = pll_model.run_loop(batch, duration, steps=MODEL_STEPS, record=True, step_at=step_at,
                                 freq_step=REF_STEP if step_at is not None else 0.0)
        return run["ref"][0], run["fb"][0], batch

    # ------------------------------------------------------------ the bench

    def main(self):
        begin = cpu_seconds()
        self.say(f"vdd {self.vdd} V, {self.corner_env['temp']} C")

        # model fitted to this corner's block runs
        band, vlock_fit, difference, mid, high = self.fit_model()
        c = self.fit
        self.say(f"fit: R {c.r / 1e3:.3f} kOhm, C1 {c.c1 * 1e12:.2f} pF, C2 {c.c2 * 1e12:.3f} pF, reset pulse "
                 f"{c.reset * 1e12:.0f} ps, preset mid {mid:.4f} V, high {high:.4f} V")
        self.say_band(band, vlock_fit, difference)
        self.logic = cosim.logic_model(nint=N, frac=0, force_band=1, band=band, icp_auto=0, icp=self.code,
                                       bias_wait=0)
        self.vz_node = loopdeck.filter_zero_node()
        self.preset = mid

        # phase run: the loop up to its closing, under the preset
        tail = FIRST_RISE + RELEASE_AFTER + (CLOSE_CYCLES + 2) * PERIOD
        t, w = self.run(0.0, tail, "phase")
        start, fb, ref = self.closing(t, w)
        state = self.start_state(t, w, start, fb, ref)
        slow = state["f"] < TARGET
        r = loopmeasure.first_after(ref, start, "REF")
        error = PHASE_ERROR if slow else -PHASE_ERROR
        behind = fb[fb <= r + error]
        if behind.size == 0:
            raise spice.BenchError("no FB edge near the closing")
        shift = float(behind[-1]) - r - error
        if not -1.5 * PERIOD < shift <= 0 or FIRST_RISE + shift < 1e-9:
            raise spice.BenchError(f"REF shift {shift:.3g} s out of range")
        step = (TARGET - state["f"]) / TARGET
        self.say(f"phase run: closing near {start * 1e9:.1f} ns, ring at {state['f'] / 1e6:.2f} MHz under "
                 f"the preset ({step * 100:+.2f}% to go); REF moved by {shift * 1e9:.2f} ns for FB "
                 f"{PHASE_ERROR * 1e9:.0f} ns {'behind' if slow else 'ahead'}")

        # the model's forecast of the closing decides the step and the run's length
        guess = self.start_state(t, w, start + shift, fb, ref + shift)
        horizon = 4e-6
        ref_m, fb_m, _ = self.model_run(guess, horizon, vlock_fit)
        slips = loopmeasure.cycle_slip(ref_m, fb_m, 0.0, PERIOD)
        use_closing = abs(step) >= LEAST_STEP and not slips
        tm, xm = loopmeasure.period_frequency(fb_m, N)
        settle_guess, _ = loopmeasure.step_figures(tm, xm, state["f"], TARGET)
        phase_guess, _ = loopmeasure.phase_settled(ref_m, fb_m, 0.0, PERIOD, PHASE_TOLERANCE, PHASE_TAIL)
        close_at = start + shift
        window_at = close_at + max(1.2 * phase_guess, SETTLE_LEAST)
        if use_closing:
            self.say(f"model forecast: no cycle slip, settled {settle_guess * 1e6:.2f} us after the closing, "
                     f"phase within {PHASE_TOLERANCE * 1e12:.0f} ps after {phase_guess * 1e6:.2f} us; "
                     "the closing is the step")
            step_at, tail = None, window_at + WINDOW + 20e-9
        else:
            why = "a cycle slip" if slips else f"a step of {step * 100:+.2f}%, too small to time"
            step_at = window_at + WINDOW
            tail = step_at + SETTLE_MARGIN * max(settle_guess, SETTLE_LEAST / SETTLE_MARGIN) + 20e-9
            self.say(f"model forecast: the closing gives {why}; REF steps by {REF_STEP * 100:.1f}% at "
                     f"{step_at * 1e6:.2f} us instead (DR13)")

        # the run
        t, w = self.run(shift, tail, "loop", ref_step_at=step_at)
        start, fb, ref = self.closing(t, w)
        state = self.start_state(t, w, start, fb, ref)
        lead = loopmeasure.phase_track(ref, fb, start, PERIOD)[1][0]
        self.say(f"closing at {start * 1e9:.1f} ns: VCTRL {state['vctrl']:.4f} V, VZ {state['vz']:.4f} V, "
                 f"ring {state['f'] / 1e6:.2f} MHz, FB {abs(lead) * 1e9:.2f} ns "
                 f"{'behind' if lead > 0 else 'ahead of'} REF")

        # settled window and the mean output frequency
        if use_closing:
            if loopmeasure.cycle_slip(ref, fb, start, PERIOD):
                raise spice.BenchError("the closing slipped a cycle, though the model forecast none")
            tl, xl = loopmeasure.period_frequency(fb, N, start)
            settle_loop, over_loop = loopmeasure.step_figures(tl, xl, state["f"], TARGET)
            phase_at, offset = loopmeasure.phase_settled(ref, fb, start, PERIOD, PHASE_TOLERANCE, PHASE_TAIL)
            window = (max(phase_at, start + settle_loop), t[-1] - 10e-9)
        else:
            before = fb < step_at
            tl0, xl0 = loopmeasure.period_frequency(fb[before], N, start)
            settle_close, _ = loopmeasure.step_figures(tl0, xl0, state["f"], TARGET)
            phase_at, offset = loopmeasure.phase_settled(ref[ref < step_at], fb[before], start, PERIOD,
                                                         PHASE_TOLERANCE, PHASE_TAIL)
            window = (max(phase_at, start + settle_close), step_at)
        if window[1] - window[0] < WINDOW * 0.6:
            raise spice.BenchError(f"settled window only {(window[1] - window[0]) * 1e9:.0f} ns long")
        lock = self.edges(t, w["L_LOCK"])
        if lock.size == 0:
            raise spice.BenchError("the logic raised no lock flag")
        ack = self.edges(t, w["ACK"])
        out = self.edges(t, w["CLK_OUT"])
        on_ring = (t >= window[0]) & (t <= window[1])
        if ack.size == 0 or np.min(w["ACK"][on_ring]) < self.vdd / 2:
            raise spice.BenchError("CLK_OUT is not on the loop through the settled window (no hand-over)")
        f_mean = loopmeasure.mean_frequency(out, *window)
        ppm = abs(f_mean - TARGET) / TARGET * 1e6
        vlock = float(np.mean(w["VCTRL"][on_ring]))
        self.say(f"phase error within {PHASE_TOLERANCE * 1e12:.0f} ps of its final {offset * 1e12:+.1f} ps "
                 f"(FB after REF positive) from {(phase_at - start) * 1e6:.2f} us after the closing")
        self.say(f"lock flag {(lock[0] - start) * 1e9:.0f} ns after the closing; settled window "
                 f"{window[0] * 1e6:.2f} to {window[1] * 1e6:.2f} us: CLK_OUT {f_mean / 1e6:.5f} MHz, "
                 f"{ppm:.1f} ppm from N fref; VCTRL {vlock:.4f} V")

        # step responses, the loop's and the model's from the same state
        if use_closing:
            how = ("the closing: a frequency step from the preset at mid-supply to lock with the measured "
                   "phase error")
            duration = t[-1] - start
            ref_m, fb_m, batch = self.model_run(state, duration, vlock)
            f_model_start = float(np.polyval(batch.ring[0], state["vctrl"]))
            tm, xm = loopmeasure.period_frequency(fb_m, N)
            settle_model, over_model = loopmeasure.step_figures(tm, xm, f_model_start, TARGET)
        else:
            how = f"a {REF_STEP * 100:.1f}% step of the reference frequency once settled (DR13)"
            ref_after = ref[ref >= step_at]
            t_step = float(ref_after[0])
            final = TARGET * (1 + REF_STEP)
            tl, xl = loopmeasure.period_frequency(fb, N, t_step)
            settle_loop, over_loop = loopmeasure.step_figures(tl, xl, TARGET, final)
            duration = t[-1] - start
            ref_m, fb_m, batch = self.model_run(state, duration, vlock, step_at=t_step - start)
            if loopmeasure.cycle_slip(ref_m, fb_m, 0.0, PERIOD):
                raise spice.BenchError("the model slipped a cycle at the closing")
            tm, xm = loopmeasure.period_frequency(fb_m, N, t_step - start)
            settle_model, over_model = loopmeasure.step_figures(tm, xm, TARGET, final)
        settle_error = loopmeasure.relative_error_pct(settle_model, settle_loop)
        over_error = loopmeasure.relative_error_pct(over_model, over_loop) if max(over_loop, over_model) > 0 \
            else 0.0
        self.say(f"step: {how}; response: CKV frequency over each FB period, settled within 5% of the step")
        self.say(f"settling: transistors {settle_loop * 1e6:.3f} us, model {settle_model * 1e6:.3f} us; "
                 f"overshoot: transistors {over_loop * 100:.1f}%, model {over_model * 100:.1f}%")
        self.say(f"CPU {cpu_seconds() - begin:.0f} s in all, {self.runner.cpu:.0f} s of it in the loop runs")

        spice.note(f"{spice.netlists()}")
        spice.note(f"lock_error_ppm from the transistor loop (the logic co-simulated) at "
                   f"{self.name}: N {N} from a forced band and the preset with a phase error, mean CLK_OUT "
                   "frequency over the settled window")
        spice.note("settle_error_pct and overshoot_error_pct: the model (fitted in this run) against the "
                   "transistor loop on the same step from the same state")
        spice.figure("lock_error_ppm", ppm)
        spice.figure("settle_error_pct", settle_error)
        spice.figure("overshoot_error_pct", over_error)
        spice.figure("cpu_s", cpu_seconds() - begin)


class TwoRuns(Bench):
    """The specification's two runs in place of the whole transistor loop: the settling run with
    the behavioural ring and divider fitted at the corner, and ten reference cycles on transistors
    from its lock point (benches/loop.py's functions at N = 6)."""

    # ------------------------------------------------------------ the settling run

    def settle_run(self, tail, name, phase0=0.0, ref_step_at=None):
        """The settling run until tail, REF stepping in frequency by REF_STEP from its first rising
        edge at or after ref_step_at; returns time and waves under the names of the whole run."""
        path = os.path.join(spice.run_dir(), name + ".txt")
        rises, falls = loopdeck.ref_edges(SETTLE_REF_RISE, tail, step_at=ref_step_at,
                                          step_period=PERIOD / (1 + REF_STEP) if ref_step_at else None)
        source = f"PWL({loopdeck.square_pwl(rises, falls, self.vdd, edge=SETTLE_REF_EDGE, end=tail)})"
        deck = loopbench.settle_deck(self.ring, self.vdd, tail, self.models, path, n=N, ref=source,
                                     phase0=phase0)
        self.say(f"{name}: {tail * 1e6:.2f} us of the settling run, ring phase at {phase0:+.3f} cycles")
        log = self.runner.run(deck, name, timeout=1500)
        cosim.check_log(log)
        t, columns = spice.wrdata(path)
        os.remove(path)
        v = dict(zip([x[2:-1] if x.startswith("v(") else x for x in loopbench.SETTLE_WAVES], columns))
        w = dict(REF_IN=v["ref_in"], FB=v["fb"], FRZ=v["frz"], VCTRL=v["vctrl"], VZ=v["vz"], ACK=v["ack"],
                 L_LOCK=v["lock"], UP=v["up"], DN=v["dn"])
        return t, v, w

    def held_band(self, t, v, band):
        codes = loopbench.code_at(t, [v[f"band{k}"] for k in (4, 3, 2, 1, 0)], t[t > loopbench.T_REL + 20e-9],
                                  self.vdd)
        if np.any(codes != band):
            raise spice.BenchError(f"the band lines left band {band}: the ring's fit no longer holds")

    def main(self):
        begin = cpu_seconds()
        loopbench.BENCH[0] = "compare"
        self.say(f"vdd {self.vdd} V, {self.corner_env['temp']} C; two runs in place of the whole transistor "
                 "loop: the settling run (behavioural ring and divider), then ten reference cycles on "
                 "transistors alone")
        spice.note(WHOLE_COST)

        # model fitted to this corner's block runs
        band, vlock_fit, difference, mid, high = self.fit_model()
        c = self.fit
        fit_cpu = cpu_seconds() - begin
        self.say(f"fit: R {c.r / 1e3:.3f} kOhm, C1 {c.c1 * 1e12:.2f} pF, C2 {c.c2 * 1e12:.3f} pF, reset pulse "
                 f"{c.reset * 1e12:.0f} ps, preset mid {mid:.4f} V, high {high:.4f} V; {fit_cpu:.0f} CPU s")
        self.say_band(band, vlock_fit, difference)

        # the behavioural ring: the transistor ring in that band with its loads
        volts = [round(self.vdd / 2 + dv, 4) for dv in RING_OFFSETS]
        freqs = loopbench.ring_points(band, self.vdd, volts, "ring_fit", RING_PERIODS, RING_FMIN, nint=N)
        self.ring = loopbench.fit_ring(volts, freqs, self.vdd / 2)
        r = self.ring
        spice.note(f"ring fit, band {band} (transistor ring with bias, divider at {N} and mux loads): "
                   + ", ".join(f"{x:.2f} V {f / 1e6:.2f} MHz" for x, f in zip(volts, freqs))
                   + f"; f = {r['c0']:.5f} + {r['c1']:.5f} x + {r['c2']:.5f} x^2 + {r['c3']:.5f} x^3 GHz, "
                   f"x = VCTRL - {r['v0']:.2f} V; largest residual {r['resid_ppm']:.0f} ppm")
        self.models = (cosim.logic_model(nint=N, frac=0, force_band=1, band=band, icp_auto=0, icp=self.code,
                                         bias_wait=loopbench.BIAS_WAIT) + "\n" + cosim.ringdiv_model() + "\n")
        self.vz_node = "VZ"

        # pre-run up to the closing: where FB stands against REF there
        pre_tail = loopbench.T_CLOSE + PERIOD
        t, v, w = self.settle_run(pre_tail, "settle_pre", phase0=PHASE_START)
        self.held_band(t, v, band)
        start, fb, ref = self.closing(t, w, idle=False)
        periods = np.diff(fb[fb < start])
        if periods.size < 6 or np.max(periods) > 1.01 * np.min(periods):
            raise spice.BenchError("FB's periods before the closing differ by more than 1%: "
                                   + " ".join(f"{x * 1e9:.3f}" for x in periods) + " ns")
        state = self.start_state(t, w, start, fb, ref)
        r_close = loopmeasure.first_after(ref, start, "REF")
        step = (TARGET - state["f"]) / TARGET
        self.say(f"pre-run: closing near {start * 1e9:.1f} ns, ring at {state['f'] / 1e6:.2f} MHz under the "
                 f"preset ({step * 100:+.2f}% to go)")

        # Check each placement with the detector idle at the closing. The detector pairs each REF edge
        # with the next FB edge until FB's drift carries it past REF, so with a small frequency error
        # FB ahead of REF reads as REF almost a period ahead; try the other side then.
        slow = state["f"] < TARGET
        for error in (PHASE_ERROR, -PHASE_ERROR) if slow else (-PHASE_ERROR, PHASE_ERROR):
            before = fb[fb <= r_close + error]
            if before.size == 0:
                raise spice.BenchError("no FB edge before the closing")
            delay = r_close + error - float(before[-1])
            phase0 = PHASE_START - delay * state["f"]
            side = "behind" if error > 0 else "ahead of"
            t_c, _, w_c = self.settle_run(pre_tail, f"settle_check_{side.split()[0]}", phase0=phase0)
            try:
                self.closing(t_c, w_c)
            except spice.BenchError as e:
                self.say(f"FB {PHASE_ERROR * 1e9:.0f} ns {side} REF: {e}")
                continue
            self.say(f"FB moved {delay * 1e9:.2f} ns later for FB {PHASE_ERROR * 1e9:.0f} ns {side} REF, the "
                     "detector idle half a period before the closing")
            break
        else:
            raise spice.BenchError("the detector is busy at the closing with FB on either side of REF")

        # the model's forecast of the closing decides the run's length
        guess = self.start_state(t, w, start, fb + delay, ref)
        ref_m, fb_m, _ = self.model_run(guess, 4e-6, vlock_fit)
        if loopmeasure.cycle_slip(ref_m, fb_m, 0.0, PERIOD):
            raise spice.BenchError("the model forecasts a cycle slip at the closing: the band's offset from "
                                   f"{TARGET / 1e6:.0f} MHz ({step * 100:+.2f}%) is too large for this step")
        phase_guess, _ = loopmeasure.phase_settled(ref_m, fb_m, 0.0, PERIOD, PHASE_TOLERANCE, PHASE_TAIL)
        step_at = start + max(1.2 * phase_guess, SETTLE_LEAST) + WINDOW_TWO + 20e-9
        ref_m, fb_m, _ = self.model_run(guess, step_at - start + 4e-6, vlock_fit, step_at=step_at - start)
        tm, xm = loopmeasure.period_frequency(fb_m, N, step_at - start)
        step_guess, _ = loopmeasure.step_figures(tm, xm, TARGET, TARGET * (1 + REF_STEP))
        tail = step_at + SETTLE_MARGIN * max(step_guess, SETTLE_LEAST / SETTLE_MARGIN) + 20e-9
        self.say(f"model forecast: no cycle slip, phase within {PHASE_TOLERANCE * 1e12:.0f} ps of its final "
                 f"value {phase_guess * 1e6:.2f} us after the closing; REF steps by {REF_STEP * 100:.1f}% "
                 f"at {step_at * 1e6:.2f} us, settled {step_guess * 1e6:.2f} us later")

        # the settling run
        t, v, w = self.settle_run(tail, "settle", phase0=phase0, ref_step_at=step_at)
        self.held_band(t, v, band)
        close_pre = start
        start, fb, ref = self.closing(t, w)
        if abs(start - close_pre) > SETTLE_LATE:
            raise spice.BenchError(f"the settling run closed at {start * 1e9:.2f} ns, its pre-run at "
                                   f"{close_pre * 1e9:.2f} ns")
        frz = w["FRZ"][t > start + PERIOD]
        if np.max(frz) > self.vdd / 2:
            raise spice.BenchError("FRZ rose again after closing: the logic left the closed loop")
        state = self.start_state(t, w, start, fb, ref)
        lead = loopmeasure.phase_track(ref, fb, start, PERIOD)[1][0]
        if abs(lead - error) > PHASE_AIM:
            raise spice.BenchError(f"FB {lead * 1e9:+.2f} ns from REF at the closing, aimed at {error * 1e9:+.2f} ns")
        if loopmeasure.cycle_slip(ref, fb, start, PERIOD):
            raise spice.BenchError("the closing slipped a cycle, though the model forecast none")
        self.say(f"closing at {start * 1e9:.1f} ns: VCTRL {state['vctrl']:.4f} V, VZ {state['vz']:.4f} V, "
                 f"ring {state['f'] / 1e6:.2f} MHz, FB {abs(lead) * 1e9:.2f} ns "
                 f"{'behind' if lead > 0 else 'ahead of'} REF")

        # the closing: the phase error from its value there to its value before the step
        ref_close, fb_close = ref[ref < step_at], fb[fb < step_at]
        tc, xc, e0, final = loopmeasure.phase_response(ref_close, fb_close, start, PERIOD, PHASE_TAIL)
        settle_close, _ = loopmeasure.step_figures(tc, xc, e0, final)

        # settled window before the step and the ring's mean frequency there
        phase_at, offset = loopmeasure.phase_settled(ref_close, fb_close, start, PERIOD, PHASE_TOLERANCE,
                                                     PHASE_TAIL)
        window = (max(phase_at, start + settle_close), step_at)
        if window[1] - window[0] < WINDOW_TWO * 0.6:
            raise spice.BenchError(f"settled window only {(window[1] - window[0]) * 1e9:.0f} ns long")
        lock = self.edges(t, w["L_LOCK"])
        if lock.size == 0:
            raise spice.BenchError("the logic raised no lock flag")
        inside = (t >= window[0]) & (t <= window[1])
        if np.min(w["ACK"][inside]) < self.vdd / 2:
            raise spice.BenchError("ACK is not high through the settled window (no hand-over)")
        try:
            eck = phase.phase_edges(t, v["ph"] + TARGET * t)
        except phase.PhaseError as err:
            raise spice.BenchError(f"ring phase: {err}") from err
        f_mean = loopmeasure.mean_frequency(eck, *window)
        ppm = abs(f_mean - TARGET) / TARGET * 1e6
        vlock = float(np.mean(w["VCTRL"][inside]))
        self.say(f"phase error within {PHASE_TOLERANCE * 1e12:.0f} ps of its final {offset * 1e12:+.1f} ps "
                 f"(FB after REF positive) from {(phase_at - start) * 1e6:.2f} us after the closing")
        self.say(f"lock flag {(lock[0] - start) * 1e9:.0f} ns after the closing; settled window "
                 f"{window[0] * 1e6:.2f} to {window[1] * 1e6:.2f} us: ring {f_mean / 1e6:.5f} MHz, "
                 f"{ppm:.1f} ppm from N fref; VCTRL {vlock:.4f} V, where the ring's fit gives "
                 f"{loopbench.ring_at(self.ring, vlock) / 1e6:.3f} MHz")

        # The step is REF's frequency step once settled (DR13): the closing from the preset starts
        # the ring a few percent off with a 2 ns phase error, a slewing response whose overshoot
        # is near zero in both, so its relative error says nothing.
        ref_after = ref[ref >= step_at]
        if ref_after.size == 0:
            raise spice.BenchError("no REF edge after the step")
        t_step = float(ref_after[0])
        if loopmeasure.cycle_slip(ref, fb, t_step - PERIOD / 2, PERIOD):
            raise spice.BenchError("the reference step slipped a cycle")
        f_step = TARGET * (1 + REF_STEP)
        tl, xl = loopmeasure.period_frequency(fb, N, t_step)
        settle_loop, over_loop = loopmeasure.step_figures(tl, xl, TARGET, f_step)

        # the model on the same steps from the same state
        ref_m, fb_m, _ = self.model_run(state, t[-1] - start, vlock, step_at=t_step - start)
        if loopmeasure.cycle_slip(ref_m, fb_m, 0.0, PERIOD):
            raise spice.BenchError("the model slipped a cycle")
        tm, xm = loopmeasure.period_frequency(fb_m, N, t_step - start)
        settle_model, over_model = loopmeasure.step_figures(tm, xm, TARGET, f_step)
        settle_error = loopmeasure.relative_error_pct(settle_model, settle_loop)
        over_error = loopmeasure.relative_error_pct(over_model, over_loop)
        how = (f"a {REF_STEP * 100:.1f}% step of REF's frequency at {t_step * 1e6:.3f} us, once settled after "
               f"the closing (FB {abs(e0) * 1e9:.2f} ns {'behind' if e0 > 0 else 'ahead of'} REF and the ring "
               f"{step * 100:+.2f}% from N fref there); response: CKV's frequency over each FB period, "
               "settled within 5% of its step")
        self.say(f"step: {how}")
        self.say(f"closing: phase error from {e0 * 1e12:+.0f} to {final * 1e12:+.1f} ps, settled "
                 f"{settle_close * 1e6:.3f} us after it")
        self.say(f"settling: settling run {settle_loop * 1e6:.3f} us, model {settle_model * 1e6:.3f} us; "
                 f"overshoot: settling run {over_loop * 100:.1f}%, model {over_model * 100:.1f}%; model Kvco "
                 f"{self.kvco / 1e6:.0f} MHz/V, the behavioural ring's {self.ring_gain(vlock) / 1e6:.0f} MHz/V "
                 "at the lock point")

        # ten reference cycles on transistors alone from a lock point in the settled window; the
        # record past REF's step is left out, or the point's search would take the step's response
        # into the window's mean and could start the cycles in it
        moduli = loopbench.code_at(t, [v[f"p{k}"] for k in (3, 2, 1, 0)], fb_close, self.vdd)
        point = loopbench.lock_point(t, v, fb_close, ref_close, moduli, window[0], self.vdd)
        runs, _ = loopbench.transistor_cycles(band, self.vdd, point, icp=self.code, n=N,
                                              tstep=1 / (TARGET * loopdeck.STEPS))
        judged, problems = loopbench.judge_all(runs, self.vdd, icp=self.code)
        for problem in problems:
            spice.note("ten cycles on transistors: " + problem)
        cpu = cpu_seconds() - begin
        self.say(f"CPU {cpu:.0f} s in all: fit {fit_cpu:.0f} s, ring runs, settling runs and transistor "
                 f"cycles {self.runner.cpu + loopbench.CPU[0]:.0f} s")

        # figures, each naming its run
        if problems:
            spice.note("lock_error_ppm is not given: the ten cycles on transistors do not show the right count "
                       "and a correction of the right sign")
        else:
            spice.note(f"lock_error_ppm: settling run at {self.name} (behavioural ring and divider fitted to the "
                       f"transistor ring in this run; detector, pump, filter, bias and logic as built), N {N} from "
                       f"band {band} and the preset with FB {abs(lead) * 1e9:.2f} ns "
                       f"{'behind' if lead > 0 else 'ahead of'} REF at the closing: the ring's mean frequency over "
                       f"the settled window {window[0] * 1e6:.3f} to {window[1] * 1e6:.3f} us against N x 100 MHz; "
                       "ten reference cycles on transistors alone from its lock point show the right count and a "
                       "correction of the right sign")
            spice.figure("lock_error_ppm", ppm)
        spice.note(f"settle_error_pct and overshoot_error_pct: the model (fitted in this run) against the settling "
                   f"run on the same step from the same state ({how})")
        spice.figure("settle_error_pct", settle_error)
        spice.figure("overshoot_error_pct", over_error)
        spice.note("cpu_s: this bench's CPU, the fit included")
        spice.figure("cpu_s", cpu)
        if problems:
            raise spice.BenchError("ten cycles on transistors: " + "; ".join(problems))

    def ring_gain(self, v):
        return (loopbench.ring_at(self.ring, v + 1e-3) - loopbench.ring_at(self.ring, v - 1e-3)) / 2e-3


def main():
    (Bench() if WHOLE else TwoRuns()).main()


if __name__ == "__main__":
    spice.main(main)
