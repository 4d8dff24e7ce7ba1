# plumsa loop model

import math
from dataclasses import dataclass, field

import numpy as np

FREF = 100e6
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------- loop in the s-domain

@dataclass
class Loop:
    """One operating point of the loop: pump, filter, ring gain and ratio."""
    icp: float              # A, mean of the up and down currents
    r: float                # Ohm
    c1: float               # F
    c2: float               # F
    kvco: float             # Hz/V at the locked VCTRL
    n: float                # CKV / REF
    fref: float = FREF
    reset: float = 0.0      # s, the detector's reset pulse
    mismatch: float = 0.0   # (Iup - Idn) / icp

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float, np.floating)) and np.isfinite(value) and value > 0):
                raise ModelError(f"loop parameter {name} must be a positive number, got {value!r}")
        if not (0 <= self.reset < 0.5 / self.fref):
            raise ModelError(f"reset pulse {self.reset!r} s is outside 0 to half a reference period")
        if not abs(self.mismatch) < 1:
            raise ModelError(f"pump mismatch {self.mismatch!r} is not a fraction")

    @property
    def c_series(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)


def filter_impedance(loop, f):
    """Z(s) of R in series with C1, C2 across: the pump current to VCTRL."""
    s = 2j * np.pi * np.asarray(f, float)
    zero = 1 + s * loop.r * loop.c1
    pole = 1 + s * loop.r * loop.c_series
    return zero / (s * (loop.c1 + loop.c2) * pole)


def open_loop_gain(loop, f):
    """G(s) = Icp/2pi . Z(s) . 2pi Kvco/s . 1/N . exp(-s T/2).

    The sampling detector acts on average as a delay of half a reference period. Its reset pulse
    turns both currents on together, so it moves no net charge here; it enters the time-domain
    loop below (with the pump's mismatch) and the pump noise's duty."""
    s = 2j * np.pi * np.asarray(f, float)
    detector = loop.icp / (2 * np.pi)
    ring = 2 * np.pi * loop.kvco / s
    delay = np.exp(-s / (2 * loop.fref))
    return detector * filter_impedance(loop, f) * ring / loop.n * delay


def closed_loop(loop, f):
    """Output phase over N times the reference phase: G / (1 + G)."""
    g = open_loop_gain(loop, f)
    return g / (1 + g)


def crossover(loop):
    """Frequency where |G| = 1 (|G| falls monotonically: two integrators, one zero, one pole)."""
    low, high = 1e3, loop.fref / 2
    if abs(open_loop_gain(loop, low)) < 1 or abs(open_loop_gain(loop, high)) > 1:
        raise ModelError("loop gain does not cross 1 between 1 kHz and half the reference")
    for _ in range(100):
        mid = math.sqrt(low * high)
        if abs(open_loop_gain(loop, mid)) > 1:
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def phase_margin(loop):
    """180 deg plus the phase of G at crossover, in degrees."""
    w = 2 * np.pi * crossover(loop)
    lead = math.atan(w * loop.r * loop.c1) - math.atan(w * loop.r * loop.c_series)
    delay = w / (2 * loop.fref)
    return math.degrees(lead - delay)


def bandwidth(loop):
    """Closed-loop -3 dB frequency: the highest f with |G/(1+G)| >= 1/sqrt(2)."""
    f = np.logspace(3, math.log10(loop.fref / 2), 2000)
    h = np.abs(closed_loop(loop, f))
    above = np.nonzero(h >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ModelError("closed-loop response has no -3 dB point below half the reference")
    low, high = f[above[-1]], f[above[-1] + 1]
    for _ in range(60):
        mid = math.sqrt(low * high)
        if abs(closed_loop(loop, mid)) >= 1 / math.sqrt(2):
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


# ---------------------------------------------------------------- MASH 1-1

def mash_sequence(nint, frac, count):
    """Moduli of rtl/mash.sv from reset: Nint + c1 + c2 - c2(n-1), 16-bit accumulators."""
    if not (6 <= nint <= 10 and 0 <= frac < 65536 and count > 0):
        raise ModelError(f"MASH input out of range: Nint {nint}, F {frac}")
    acc1 = acc2 = carry2_last = 0
    out = np.empty(count, dtype=np.int64)
    for k in range(count):
        s1 = acc1 + frac
        s2 = acc2 + (s1 & 0xFFFF)
        carry1, carry2 = s1 >> 16, s2 >> 16
        out[k] = nint + carry1 + carry2 - carry2_last
        acc1, acc2, carry2_last = s1 & 0xFFFF, s2 & 0xFFFF, carry2
    return out


def mash_phase_psd(f, fref=FREF):
    """One-sided PSD (rad^2/Hz, CKV radians) of MASH-2 quantization, white e of variance 1/12:
    (2 pi)^2 / 12 . |1 - z^-1|^2 . 2 / fref."""
    f = np.asarray(f, float)
    return (2 * np.pi) ** 2 / 12 * (2 * np.sin(np.pi * f / fref)) ** 2 * 2 / fref


def mash_lines(nint, frac, periods=4, fref=FREF):
    """Tones of the divider's phase error from the MASH sequence (CKV radians, peak), by offset.

    The phase error is the running sum of (modulus - N); the sequence is periodic within 2^16
    cycles, so whole periods give exact lines."""
    count = 65536 * periods
    moduli = mash_sequence(nint, frac, count + 65536)[65536:]
    error = np.cumsum(moduli - (nint + frac / 65536.0))
    error -= error.mean()
    spectrum = np.fft.rfft(2 * np.pi * error) / count
    offset = np.arange(len(spectrum)) * fref / count
    peak = 2 * np.abs(spectrum)
    return offset[1:], peak[1:]


def frac_spur_dbc(loop, nint, frac):
    """Largest fractional spur at the output (dBc) and its offset: the MASH tones through G/(1+G)."""
    offset, peak = mash_lines(nint, frac, fref=loop.fref)
    keep = (offset >= 10e3) & (offset <= loop.fref / 2)
    out = peak[keep] * np.abs(closed_loop(loop, offset[keep]))
    k = int(np.argmax(out))
    return 20 * math.log10(out[k] / 2), float(offset[keep][k])


# ---------------------------------------------------------------- noise and jitter

def ring_to_output(loop, f):
    """Ring phase noise to the output: |1 / (1 + G)|^2."""
    return np.abs(1 / (1 + open_loop_gain(loop, f))) ** 2


def pump_to_output(loop, f):
    """Pump noise current (A^2/Hz) to output phase: (2 pi N / Icp)^2 |G/(1+G)|^2."""
    return (2 * np.pi * loop.n / loop.icp) ** 2 * np.abs(closed_loop(loop, f)) ** 2


def resistor_to_output(loop, f):
    """Noise voltage in series with R (V^2/Hz) to output phase: through C2's divider, the ring's
    2 pi Kvco / s and the loop's high-pass 1 / (1 + G)."""
    s = 2j * np.pi * np.asarray(f, float)
    to_vctrl = (1 / (s * loop.c2)) / (loop.r + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    ring = 2 * np.pi * loop.kvco / s
    return np.abs(to_vctrl * ring / (1 + open_loop_gain(loop, f))) ** 2


def output_noise(loop, f, ring_psd=None, pump_psd=None, resistor_psd=None, mash=True):
    """Output phase PSD by source (one-sided, rad^2/Hz) on the grid f.

    ring_psd: free-running ring phase noise at the output frequency, rad^2/Hz;
    pump_psd: pump noise current averaged over a reference period, A^2/Hz;
    resistor_psd: voltage noise of R, V^2/Hz. Each is an array on f, or None to leave it out."""
    f = np.asarray(f, float)
    for name, psd in (("ring", ring_psd), ("pump", pump_psd), ("resistor", resistor_psd)):
        if psd is not None and np.shape(psd) != f.shape:
            raise ModelError(f"noise source {name} is not on the frequency grid")
    out = {}
    if mash:
        out["mash"] = mash_phase_psd(f, loop.fref) * np.abs(closed_loop(loop, f)) ** 2
    if ring_psd is not None:
        out["ring"] = np.asarray(ring_psd, float) * ring_to_output(loop, f)
    if pump_psd is not None:
        out["pump"] = np.asarray(pump_psd, float) * pump_to_output(loop, f)
    if resistor_psd is not None:
        out["resistor"] = np.asarray(resistor_psd, float) * resistor_to_output(loop, f)
    for name, psd in out.items():
        if psd.shape != f.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise ModelError(f"noise source {name} is not a finite, non-negative PSD on the grid")
    return out


def integrated_jitter(f, psd, fout, low=10e3, high=50e6):
    """RMS jitter (s) of a one-sided phase PSD (rad^2/Hz) from low to high: sqrt(int S) / (2 pi f0)."""
    f = np.asarray(f, float)
    psd = np.asarray(psd, float)
    if f.shape != psd.shape or f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("jitter integral needs a rising frequency grid and a PSD of the same length")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ModelError(f"PSD grid {f[0]:.3g} to {f[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ModelError("PSD has a negative or non-finite value")
    grid = np.logspace(math.log10(low), math.log10(high), 4000)
    # interpolate in log-log where the PSD is positive
    positive = psd > 0
    values = np.zeros_like(grid)
    if positive.sum() >= 2:
        values = np.exp(np.interp(np.log(grid), np.log(f[positive]), np.log(psd[positive])))
    return math.sqrt(np.trapezoid(values, grid)) / (2 * np.pi * fout)


def resistor_psd(r, temp_c):
    """Thermal noise of R: 4 k T R."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * r


def mash_jitter(loop, fout, low=10e3, high=50e6):
    """MASH quantization alone through the loop (rms s)."""
    f = np.logspace(math.log10(low), math.log10(high), 4000)
    return integrated_jitter(f, output_noise(loop, f)["mash"], fout, low, high)


# ---------------------------------------------------------------- time-domain loop

@dataclass
class Batch:
    """Cases run side by side by run_loop; every field is an array over the cases (or a scalar)."""
    icp_up: np.ndarray
    icp_dn: np.ndarray
    r: np.ndarray
    c1: np.ndarray
    c2: np.ndarray
    reset: np.ndarray
    ring: np.ndarray            # (cases, degree + 1): CKV frequency as np.polyval of VCTRL
    window: tuple               # VCTRL span over which the ring's curve holds (low, high)
    vctrl: np.ndarray           # VCTRL at the start
    vz: np.ndarray              # the R-C1 node at the start
    divider: np.ndarray         # CKV cycles already counted into the first FB period
    nint: np.ndarray            # modulus while the MASH is held, and its integer part
    frac: np.ndarray = None     # MASH fraction (None or 0: integer N)
    ref_phase: float = 0.0      # REF phase at t = 0, in cycles (0.5: REF falls at t = 0)
    fref: float = FREF
    lead: int = 0               # REF rising edges up to the closing one, pump frozen and VCTRL held
    comparators: tuple = None   # VLO and VHI thresholds on VCTRL (V), or None for no comparators
    mash_edges: int = 3         # FB edges from closing to the MASH's first modulus


@dataclass
class Lock:
    """The lock flag's rule of the sequencer's closed state, at its REF rising edges.

    Windows of window cycles run back to back from the closing edge; the flag rises at the end of
    a window whose FB count and the previous window's are both within window +- tolerance, when the
    quiet run (edges in a row with UP or DN low at the REF falling edge before, and VHI and VLO
    low) reaches quiet_cycles there. The FB count reaches REF through a two-flop Gray synchroniser
    (count_delay edges late), UP or DN through a falling-edge flop and a rising-edge flop, VHI and
    VLO through two flops (comparator_delay). The lost-reference flag clears the lock flag, but the
    model's REF never stops, so that flag never rises here."""
    quiet_cycles: int = 64
    window: int = 32
    tolerance: int = 1
    count_delay: int = 2
    comparator_delay: int = 2


def _polyval_rows(coeffs, x):
    y = np.zeros_like(x)
    for k in range(coeffs.shape[1]):
        y = y * x + coeffs[:, k]
    return y


def run_loop(batch, duration, steps=100, lock=None, record=False, step_at=None,
             phase_step=0.0, freq_step=0.0):
    """Charge-pump loop in time steps of T/steps, every case of the batch at once.

    The detector is a tristate PFD: REF's rising edge raises UP, FB's raises DN, both high clears
    both after the reset pulse. Each step moves exactly the charge of the pump's on-times within
    it, and the filter's two nodes follow their exact response to that mean current. The ring
    runs at its curve's frequency at VCTRL, clipped to the measured window; the divider counts
    CKV cycles against its modulus (from the MASH, latched one FB period ahead). At step_at the
    reference moves by phase_step seconds (its edges come earlier) and its frequency by the
    fraction freq_step.

    With batch.lead, the run starts that many REF rising edges before closing: the pump is frozen
    and the filter held (the preset) until the closing edge, while the detector, the divider and
    the logic's synchronisers already run, so the first window and the quiet run see the cycles
    before closing as the logic does (with a lead of at least count_delay + 1; with none, the
    synchronisers start empty). The MASH gives its first modulus at the mash_edges-th FB
    edge after closing (two synchroniser flops and the clock gate).

    Returns a dict: 'lock' (time of the lock flag after the closing edge, nan if none) and, if
    record, 'ref' and 'fb' (lists of edge times per case) and 'vctrl' (VCTRL at each REF rising
    edge)."""
    cases = len(np.atleast_1d(batch.vctrl))

    def arr(x):
        a = np.broadcast_to(np.asarray(x, float), (cases,)).copy()
        if not np.all(np.isfinite(a)):
            raise ModelError("batch holds a non-finite value")
        return a

    iup, idn = arr(batch.icp_up), arr(batch.icp_dn)
    r, c1, c2, reset = arr(batch.r), arr(batch.c1), arr(batch.c2), arr(batch.reset)
    if np.any(r <= 0) or np.any(c1 <= 0) or np.any(c2 <= 0) or np.any(iup < 0) or np.any(idn < 0):
        raise ModelError("batch has a non-positive filter value or a negative pump current")
    ring = np.atleast_2d(np.asarray(batch.ring, float))
    if ring.shape[0] == 1 and cases > 1:
        ring = np.repeat(ring, cases, axis=0)
    if ring.shape[0] != cases:
        raise ModelError("ring curves and cases differ in number")
    if not (isinstance(batch.lead, (int, np.integer)) and batch.lead >= 0 and batch.mash_edges >= 1):
        raise ModelError("lead must be a whole number of REF cycles and the MASH start at least one FB edge")
    if batch.comparators is not None:
        vlo_level, vhi_level = batch.comparators
        if not (np.isfinite(vlo_level) and np.isfinite(vhi_level) and vlo_level < vhi_level):
            raise ModelError(f"comparator thresholds {batch.comparators!r} are not a rising pair")
    low_v, high_v = batch.window
    v2, v1 = arr(batch.vctrl), arr(batch.vz)
    theta = arr(batch.divider)
    nint = np.broadcast_to(np.asarray(batch.nint, np.int64), (cases,)).copy()
    frac = np.zeros(cases, np.int64) if batch.frac is None else \
        np.broadcast_to(np.asarray(batch.frac, np.int64), (cases,)).copy()
    modulus = nint.copy()
    modulus_next = nint.copy()
    acc1 = np.zeros(cases, np.int64)
    acc2 = np.zeros(cases, np.int64)
    carry_last = np.zeros(cases, np.int64)
    running = frac > 0

    fref = batch.fref
    dt = 1.0 / (fref * steps)
    ctot = c1 + c2
    tau = r * c1 * c2 / ctot
    ref_phase = np.full(cases, float(batch.ref_phase))
    up = np.zeros(cases, bool)
    dn = np.zeros(cases, bool)
    up_since = np.zeros(cases)
    dn_since = np.zeros(cases)
    clear_at = np.full(cases, np.inf)

    # the sequencer's closed state and its synchronisers
    lock = lock or Lock()
    closed = batch.lead == 0
    t_close = 0.0 if closed else np.inf
    rises = 0
    fb_total = np.zeros(cases, np.int64)
    fb_after = np.zeros(cases, np.int64)
    count_pipe = np.zeros((cases, lock.count_delay), np.int64)
    drift_pipe = np.zeros((cases, lock.comparator_delay), bool)
    updn_fall = np.zeros(cases, bool)
    updn_seen = np.zeros(cases, bool)
    base = np.zeros(cases, np.int64)
    window_cycle = 0
    quiet = np.zeros(cases, np.int64)
    good_prev = np.zeros(cases, bool)
    locked_at = np.full(cases, np.nan)
    ref_edges = [[] for _ in range(cases)] if record else None
    fb_edges = [[] for _ in range(cases)] if record else None
    vctrl_at = [[] for _ in range(cases)] if record else None

    t0 = 0.0
    stepped = step_at is None
    rate = fref
    while t0 < duration:
        # step the reference once
        if not stepped and t0 >= step_at - 1e-15:
            ref_phase += phase_step * fref
            rate = fref * (1 + freq_step)
            stepped = True

        # take a long step while the pump is off and no edge is near
        freq = np.maximum(_polyval_rows(ring, np.clip(v2, low_v, high_v)), 1e6)
        h = dt
        if not (up.any() or dn.any()):
            next_rise = (np.floor(ref_phase) + 1 - ref_phase) / rate
            next_fall = (np.floor(ref_phase - 0.5) + 1.5 - ref_phase) / rate
            next_fb = (modulus - theta) / freq
            gap = min(next_rise.min(), next_fall.min(), next_fb.min()) - 2 * dt
            if not stepped:
                gap = min(gap, step_at - t0)
            h = max(dt, min(gap, duration - t0))
        t1 = t0 + h

        new_ref = ref_phase + rate * h
        ref_rise = np.floor(new_ref) > np.floor(ref_phase)
        t_ref = t0 + (np.floor(new_ref) - ref_phase) / rate
        ref_fall = np.floor(new_ref - 0.5) > np.floor(ref_phase - 0.5)
        if not closed and ref_rise.any() and rises + 1 == batch.lead:
            t_close = float(t_ref.min())

        # divider edge at the ring's present frequency
        new_theta = theta + freq * h
        fb = new_theta >= modulus
        t_fb = t0 + (modulus - theta) / freq

        # raise UP and DN, schedule their clear
        up_before, dn_before = up.copy(), dn.copy()
        rise_up = ref_rise & ~up
        rise_dn = fb & ~dn
        up_since = np.where(rise_up, t_ref, up_since)
        dn_since = np.where(rise_dn, t_fb, dn_since)
        up |= ref_rise
        dn |= fb
        both = up & dn & np.isinf(clear_at)
        clear_at = np.where(both, np.maximum(up_since, dn_since) + reset, clear_at)

        # pump charge in this step (none before closing), then clear
        end = np.minimum(t1, clear_at)
        clear_at_step = clear_at.copy()
        on_up = np.where(up, np.clip(end - np.maximum(np.maximum(t0, t_close), up_since), 0, h), 0.0)
        on_dn = np.where(dn, np.clip(end - np.maximum(np.maximum(t0, t_close), dn_since), 0, h), 0.0)
        current = (iup * on_up - idn * on_dn) / h
        cleared = clear_at <= t1
        up &= ~cleared
        dn &= ~cleared
        clear_at = np.where(cleared, np.inf, clear_at)

        # filter, held by the preset until closing: the charge's mean rises, the C2-C1 difference
        # relaxes towards I R C1 / Ctot
        if t1 > t_close:
            mean = (c1 * v1 + c2 * v2) / ctot
            diff = v2 - v1
            diff_final = current * r * c1 / ctot
            relax = 1 - np.exp(-h / tau)
            vctrl_mean = mean + current * h / (2 * ctot) + \
                c1 / ctot * (diff_final + (diff - diff_final) * tau * relax / h)
            mean = mean + current * h / ctot
            diff = diff + (diff_final - diff) * relax
            v2 = mean + c1 / ctot * diff
            v1 = mean - c2 / ctot * diff
        else:
            vctrl_mean = v2

        # ring phase over the step from VCTRL's mean, divider wrap, latched modulus
        freq = np.maximum(_polyval_rows(ring, np.clip(vctrl_mean, low_v, high_v)), 1e6)
        new_theta = theta + freq * h
        theta = np.where(fb, new_theta - modulus, new_theta)
        fb_before_ref = fb_total + (fb & (t_fb < t_ref))
        fb_total += fb
        fb_after += fb & (t_fb > t_close)
        if fb.any():
            s1 = acc1 + frac
            s2 = acc2 + (s1 & 0xFFFF)
            carry1, carry2 = s1 >> 16, s2 >> 16
            mash = nint + carry1 + carry2 - carry_last
            go = fb & running & (fb_after >= batch.mash_edges)
            acc1 = np.where(go, s1 & 0xFFFF, acc1)
            acc2 = np.where(go, s2 & 0xFFFF, acc2)
            carry_last = np.where(go, carry2, carry_last)
            modulus = np.where(fb, modulus_next, modulus)
            modulus_next = np.where(go, mash, modulus_next)

        # UP or DN at REF's falling edge, from the edge times within the step
        if ref_fall.any():
            t_fall = t0 + (np.floor(new_ref - 0.5) + 0.5 - ref_phase) / rate
            gone = clear_at_step <= t_fall
            up_fall = (up_before | (ref_rise & (t_ref <= t_fall))) & ~gone
            dn_fall = (dn_before | (fb & (t_fb <= t_fall))) & ~gone
            updn_fall = np.where(ref_fall, up_fall | dn_fall, updn_fall)
        ref_phase = new_ref

        # the closed state at REF's rising edge, on the synchronisers' outputs, then the
        # synchronisers take this edge's values
        if ref_rise.any():
            rises += 1
            count_seen = count_pipe[:, -1] if lock.count_delay else fb_before_ref
            if batch.comparators is None:
                drift_now = np.zeros(cases, bool)
            else:
                drift_now = (v2 > vhi_level) | (v2 < vlo_level)
            drift_seen = drift_pipe[:, -1] if lock.comparator_delay else drift_now
            if closed:
                quiet_next = np.where(updn_seen | drift_seen, 0,
                                      np.where(quiet >= lock.quiet_cycles, quiet, quiet + 1))
                if window_cycle == lock.window - 1:
                    good = np.abs(count_seen - base - lock.window) <= lock.tolerance
                    flag = good & good_prev & (quiet_next >= lock.quiet_cycles) & np.isnan(locked_at)
                    locked_at = np.where(flag, t_ref - t_close, locked_at)
                    base = count_seen.copy()
                    good_prev = good
                window_cycle = (window_cycle + 1) % lock.window
                quiet = quiet_next
            elif rises == batch.lead:
                closed = True
                base = count_seen.copy()
                window_cycle = 0
                quiet[:] = 0
                good_prev[:] = False
            if lock.count_delay:
                count_pipe = np.roll(count_pipe, 1, axis=1)
                count_pipe[:, 0] = fb_before_ref
            if lock.comparator_delay:
                drift_pipe = np.roll(drift_pipe, 1, axis=1)
                drift_pipe[:, 0] = drift_now
            updn_seen = updn_fall.copy()

        if record:
            for i in np.nonzero(ref_rise)[0]:
                ref_edges[i].append(t_ref[i])
                vctrl_at[i].append(v2[i])
            for i in np.nonzero(fb)[0]:
                fb_edges[i].append(t_fb[i])
        elif not np.isnan(locked_at).any():
            break
        t0 = t1

    out = {"lock": locked_at, "vctrl_end": v2, "vz_end": v1}
    if record:
        out.update(ref=[np.array(x) for x in ref_edges], fb=[np.array(x) for x in fb_edges],
                   vctrl=[np.array(x) for x in vctrl_at])
    return out


# ---------------------------------------------------------------- step response

SETTLE_BAND = 0.05      # settled: within 5% of the step from its final value


def settling_time(t, x, start, final, band=SETTLE_BAND):
    """Time after t[0]... the last sample outside final +- band |final - start|, measured from
    the step at t = 0 (the first sample at or after which x stays inside)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.shape != x.shape or len(t) < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(x)):
        raise ModelError("settling needs rising times and finite values of the same length")
    step = final - start
    if step == 0:
        raise ModelError("settling of a zero step")
    outside = np.nonzero(np.abs(x - final) > band * abs(step))[0]
    if len(outside) == 0:
        return float(t[0])
    if outside[-1] == len(x) - 1:
        raise ModelError("the response has not settled by the end of the record")
    return float(t[outside[-1] + 1])


def overshoot(x, start, final):
    """Largest excursion past the final value, in the step's direction, over the step size."""
    x = np.asarray(x, float)
    step = final - start
    if step == 0 or len(x) == 0 or not np.all(np.isfinite(x)):
        raise ModelError("overshoot of a zero step or of an empty or non-finite record")
    return max(0.0, float(np.max((x - final) / step)))


def step_response(loop, kind, size, settle_in=None, steps=100, duration=None, band=SETTLE_BAND):
    """Step response of the loop at an integer ratio, started in lock.

    kind 'phase': REF's edges come size seconds earlier at t = 0; the response is the FB edges'
    advance over the edge grid before the step (final value: size).
    kind 'frequency': REF's frequency rises by the fraction size at t = 0; the response is CKV's
    frequency averaged over each FB period, N / (FB period) (final value: N fref (1 + size)).
    Both from the sampled loop of run_loop with the loop's pump, filter, linear Kvco and reset.
    Returns settle (s from the step to within band of the step, for good), overshoot (fraction
    of the step), and the record t, x, start, final."""
    n = int(round(loop.n))
    if abs(loop.n - n) > 1e-9:
        raise ModelError("step response runs at an integer ratio")
    if kind not in ("phase", "frequency"):
        raise ModelError(f"step kind must be 'phase' or 'frequency', not {kind!r}")
    if not (np.isfinite(size) and size != 0):
        raise ModelError("step size must be a non-zero number")
    period = 1 / loop.fref
    if duration is None:
        duration = max(20 / (2 * np.pi * crossover(loop) * 0.3), 100 * period)
    lead = 20 * period
    vlock = 1.0
    f0 = n * loop.fref
    batch = Batch(icp_up=loop.icp * (1 + loop.mismatch / 2), icp_dn=loop.icp * (1 - loop.mismatch / 2),
                  r=loop.r, c1=loop.c1, c2=loop.c2, reset=loop.reset,
                  ring=np.array([[loop.kvco, f0 - loop.kvco * vlock]]), window=(-1e3, 1e3),
                  vctrl=vlock, vz=vlock, divider=n / 2.0, nint=n, ref_phase=0.5, fref=loop.fref)
    run = run_loop(batch, lead + duration, steps=steps, record=True, step_at=lead,
                   phase_step=size if kind == "phase" else 0.0,
                   freq_step=size if kind == "frequency" else 0.0)
    fb = run["fb"][0]
    if len(fb) < 10:
        raise ModelError("the loop ran too few FB cycles")
    if kind == "phase":
        before = fb[fb < lead]
        grid = before[-1] + period * np.arange(1, len(fb) + 1)
        after = fb[fb >= lead]
        t = after - lead
        x = grid[:len(after)] - after
        start, final = 0.0, size
    else:
        t = fb[1:] - lead
        x = n / np.diff(fb)
        keep = t > 0
        t, x = t[keep], x[keep]
        start, final = f0, f0 * (1 + size)
    return dict(settle=settling_time(t, x, start, final, band), overshoot=overshoot(x, start, final),
                t=t, x=x, start=start, final=final)


# ---------------------------------------------------------------- the logic's sequence

@dataclass
class Sequence:
    """The logic's start-up as the sequencer runs it, in REF cycles.

    Every count the sequencer takes reaches it through the FB count's two-flop Gray synchroniser,
    so a count based on the third edge after a band change holds the FB edges from the first edge
    on (count_delay), and a gate judged at edge 3 + g ends at edge 1 + g."""
    start: int = 3                  # reset synchroniser and start state (2 to 3 by REF's phase)
    bias_wait: int = 64             # BIAS_WAIT
    bias_least: int = 20            # the target's 19 division steps and the cycle that leaves
    guard: int = 3                  # after a band change, before the count's base
    count_delay: int = 2            # FB count through the Gray synchroniser
    gates: tuple = (4, 8, 16, 32, 64)
    decide: int = 2                 # counts from the target that decide a test
    pair: int = 1                   # the cycle after the search that picks the member to count
    skip: int = 2                   # the pair cycle and the choice, neighbour test skipped
    neighbour: int = 64
    mid_cycles: int = 128
    preset_wait: int = 16           # at mid + 0.4 V before the gain count, and back at mid after it
    gain_cycles: int = 128
    gain_k: int = 102               # m = round(K N / (Nint D))
    lock_timeout: int = 400         # cycles after closing
    lock: Lock = field(default_factory=Lock)

    @property
    def bias_cycles(self):
        """Bias wait: the division needs 20 cycles whatever BIAS_WAIT says."""
        return max(self.bias_wait, self.bias_least)

    def distance(self, delta, gate):
        """|count - T_g| scaled to 64 cycles as stored: 4 fraction bits, saturating at 255.9375
        (in 1/16 counts)."""
        return min(abs(delta) * (64 // gate), 0xFFFF) >> 4

    def t128(self, nint, frac):
        """128 N / Nint with 8 fraction bits, from Nint and the top 8 bits of F, truncated."""
        return (128 * (256 * nint + (frac >> 8))) // nint

    def target(self, gate, nint, frac):
        """T_g with 8 fraction bits: T128 shifted right, truncated."""
        return self.t128(nint, frac) >> int(round(math.log2(128 // gate)))

    def icp_code(self, difference, nint, frac):
        """Code m - 1, m the largest in 1..16 with (2m - 1) D 64 <= K T128 / 256; m = 16 for D <= 0."""
        if difference <= 0:
            return 15
        limit = (self.gain_k * self.t128(nint, frac)) >> 8
        d = min(difference, 255)
        m = 1
        while m < 16 and (2 * (m + 1) - 1) * d * 64 <= limit:
            m += 1
        return m - 1


@dataclass
class Corner:
    """What the model needs of a corner, all measured in the same run.

    ring: (32, degree + 1) coefficients of each band's CKV frequency (Hz) in VCTRL (V), np.polyval;
    window: VCTRL span the curves hold over; up, dn: pump currents (A) by code 0..15; reset: the
    detector's reset pulse (s); r, c1, c2: the filter; preset: {'mid': (offset, slope), 'high': ...}
    for PRE 01 and 11, the pump's preset at the filter's nodes (VZ, VCTRL), linear about its
    level: currents into the nodes = offset + slope @ v (A and S, slope 2 x 2); comparators: the
    VLO and VHI thresholds on VCTRL."""
    ring: np.ndarray
    window: tuple
    up: np.ndarray
    dn: np.ndarray
    reset: float
    r: float
    c1: float
    c2: float
    preset: dict
    vdd: float
    temp: float
    fref: float = FREF
    comparators: tuple = None       # VLO and VHI thresholds (V); None: 0.306 and 0.694 of VDD

    def __post_init__(self):
        if self.comparators is None:
            self.comparators = (0.306 * self.vdd, 0.694 * self.vdd)
        self.ring = np.asarray(self.ring, float)
        self.up = np.asarray(self.up, float)
        self.dn = np.asarray(self.dn, float)
        if self.ring.ndim != 2 or self.ring.shape[0] != 32 or not np.all(np.isfinite(self.ring)):
            raise ModelError("ring curves must be 32 rows of finite coefficients")
        if self.up.shape != (16,) or self.dn.shape != (16,) or np.any(self.up <= 0) or np.any(self.dn <= 0):
            raise ModelError("pump currents must be 16 positive values each way")
        for name in ("r", "c1", "c2", "vdd"):
            if not (np.isfinite(getattr(self, name)) and getattr(self, name) > 0):
                raise ModelError(f"corner value {name} must be positive")
        if not (0 <= self.reset < 0.5 / self.fref):
            raise ModelError("reset pulse outside 0 to half a reference period")
        for key in ("mid", "high"):
            if not isinstance(self.preset, dict) or key not in self.preset:
                raise ModelError(f"preset {key} is missing")
            offset, slope = self.preset[key]
            if np.shape(offset) != (2,) or np.shape(slope) != (2, 2) or \
                    not np.all(np.isfinite(offset)) or not np.all(np.isfinite(slope)):
                raise ModelError(f"preset {key} needs two finite currents and a 2 x 2 slope")
        low, high = self.comparators
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high < self.vdd):
            raise ModelError(f"comparator thresholds {self.comparators!r} are not a rising pair inside the supply")

    def level(self, key):
        """VCTRL the preset key settles to."""
        return float(preset_response(self, key, np.zeros(2), [1.0])[0, 1])

    def freq(self, band, vctrl):
        return np.polyval(self.ring[band], np.clip(vctrl, *self.window))

    def icp(self, code):
        return 0.5 * (self.up[code] + self.dn[code])

    def lock_vctrl(self, band, fout):
        """VCTRL at which the band runs at fout, on the curve extended past the window (nan if none)."""
        return curve_lock_vctrl(self.ring[band], self.window, fout)

    def kvco(self, band, vctrl):
        return float(np.polyval(np.polyder(self.ring[band]), np.clip(vctrl, *self.window)))

    def loop(self, band, code, n, vctrl=None):
        """Loop parameters at the lock point of band and ratio n with pump code."""
        if vctrl is None:
            vctrl = self.lock_vctrl(band, n * self.fref)
        icp = self.icp(code)
        return Loop(icp=icp, r=self.r, c1=self.c1, c2=self.c2, kvco=self.kvco(band, vctrl), n=n,
                    fref=self.fref, reset=self.reset, mismatch=(self.up[code] - self.dn[code]) / icp)


def curve_lock_vctrl(curve, window, fout):
    """VCTRL at which a band's curve reaches fout, extended 0.4 V past the window: the rising root
    nearest the window's middle (nan if none)."""
    curve = np.asarray(curve, float)
    roots = np.roots(curve - np.r_[np.zeros(len(curve) - 1), fout])
    real = roots[np.abs(roots.imag) < 1e-9].real
    low, high = window
    slope_up = [v for v in real if np.polyval(np.polyder(curve), v) > 0 and low - 0.4 <= v <= high + 0.4]
    if not slope_up:
        return float("nan")
    mid = 0.5 * (low + high)
    return float(min(slope_up, key=lambda v: abs(v - mid)))


@dataclass
class OneBand:
    """What a step response at one ratio needs of a corner: one band's curve (np.polyval, Hz in
    V) over its window, the filter, the reset pulse, the preset and the pump's up and down
    currents at one code (set once the code is known), each as in Corner."""
    band: int
    curve: np.ndarray
    window: tuple
    reset: float
    r: float
    c1: float
    c2: float
    preset: dict
    vdd: float
    up: float = math.nan
    dn: float = math.nan

    def level(self, key):
        """VCTRL the preset key settles to."""
        return float(preset_response(self, key, np.zeros(2), [1.0])[0, 1])

    def freq(self, vctrl):
        return float(np.polyval(self.curve, np.clip(vctrl, *self.window)))

    def lock_vctrl(self, fout):
        return curve_lock_vctrl(self.curve, self.window, fout)

    def kvco(self, vctrl):
        return float(np.polyval(np.polyder(self.curve), np.clip(vctrl, *self.window)))

    def icp(self):
        if not (self.up > 0 and self.dn > 0):
            raise ModelError("the pump's currents at the code are not set")
        return 0.5 * (self.up + self.dn)


def preset_response(corner, key, state, times):
    """Filter nodes (VZ, VCTRL) at times after the preset key is applied from state.

    C dx/dt = A x + offset + slope x, A the resistor between the nodes: an exact two-pole response."""
    offset, slope = corner.preset[key]
    conductance = 1 / corner.r
    a = np.array([[-conductance, conductance], [conductance, -conductance]]) + np.asarray(slope, float)
    cap = np.array([corner.c1, corner.c2])
    m = a / cap[:, None]
    b = np.asarray(offset, float) / cap
    final = np.linalg.solve(m, -b)
    values, vectors = np.linalg.eig(m)
    if np.any(np.abs(values.imag) > 1e-6 * np.abs(values.real)) or np.any(values.real >= 0):
        raise ModelError("preset network is not a decaying RC response")
    values, vectors = values.real, vectors.real
    weights = np.linalg.solve(vectors, np.asarray(state, float) - final)
    times = np.asarray(times, float)
    return final[None, :] + (np.exp(np.outer(times, values)) * weights[None, :]) @ vectors.T


class Divider:
    """FB phase of the ring through the search and the gain count (MASH held, modulus Nint).

    ckv(band, start, stop) gives the CKV cycles of band between two REF cycle counts; the phase
    runs on across band changes, so each count sees where the previous one left the divider."""

    def __init__(self, ckv, nint, phase=0.5):
        self.ckv, self.nint = ckv, nint
        self.phase, self.at, self.band = phase, 0, None

    def advance(self, band, start):
        if start < self.at:
            raise ModelError("divider counts must run forward in time")
        if self.band is not None and start > self.at:
            self.phase += self.ckv(self.band, self.at, start) / self.nint
        self.at, self.band = start, band

    def count(self, band, start, cycles):
        """FB rising edges in REF cycles [start, start + cycles)."""
        self.advance(band, start)
        end = self.phase + self.ckv(band, start, start + cycles) / self.nint
        return int(math.floor(end) - math.floor(self.phase))


def band_search(divider, nint, frac, seq, start=0):
    """The logic's dynamic binary-branch search, neighbour test and mid count, from the edge that
    sets band 16 (start).

    Five tests MSB first from band 16: each sets its band, and its count is based three edges
    later and judged at the gates against T_g (each count holding the FB edges count_delay edges
    earlier); count - T_g >= 2 clears the bit (ring fast), T_g - count >= 2 keeps it, less goes on
    to the next gate, and less at the last gate ends the search on that band. The next band is
    set on the judging edge. The pair of adjacent bands left bracketing the target is settled one
    edge later by counting its less precise member for 64 cycles against the other's distance
    scaled to 64 cycles (4 fraction bits; a tie keeps the lower band), or, with both members judged
    at gate 64 or one missing, by the stored distances two edges after the search.
    Returns a dict: band, edge at the end of the mid count, mid count and the cycles it spans
    (mid_from, mid_to), and the trace of the tests."""
    t = start
    code, mask = 16, 16
    low = high = None           # (distance to 64 cycles, gate) of the last slow and fast tests
    exact = exact_slow = False
    trace = []

    def judge(band, at, gate):
        window = divider.count(band, at + seq.guard - seq.count_delay, gate)
        delta = window * 256 - seq.target(gate, nint, frac)
        return window, delta, seq.distance(delta, gate)

    divider.advance(code, t)
    while True:
        for gate in seq.gates:
            window, delta, distance = judge(code, t, gate)
            if abs(delta) >= seq.decide * 256:
                break
        trace.append((code, gate, delta / 256))
        t += seq.guard + gate
        if abs(delta) < seq.decide * 256:
            exact, exact_slow = True, delta < 0
            if exact_slow:
                low, high = (distance, gate), None
            else:
                low, high = None, (distance, gate)
            break
        if delta < 0:
            low = (distance, gate)
        else:
            high = (distance, gate)
        if delta > 0:
            code &= ~mask
        if mask == 1:
            break
        mask >>= 1
        code |= mask
        divider.advance(code, t)

    # the pair and the neighbour test
    down = exact and not exact_slow
    lo, hi = (code - 1, code) if down else (code, code + 1)
    counted = None
    if lo < 0 or hi > 31 or (low and high and low[1] == high[1] == seq.gates[-1]):
        if lo < 0:
            chosen = hi
        elif hi > 31:
            chosen = lo
        else:
            chosen = hi if high[0] < low[0] else lo
        t += seq.skip
    else:
        measure_lo = low is None or (high is not None and low[1] < high[1])
        measured, kept = (lo, hi) if measure_lo else (hi, lo)
        kept_distance = (high if measure_lo else low)[0]
        t += seq.pair
        divider.advance(measured, t)
        window, delta, distance = judge(measured, t, seq.neighbour)
        trace.append((measured, seq.neighbour, delta / 256))
        base = t + seq.guard - seq.count_delay
        t += seq.guard + seq.neighbour
        if distance != kept_distance:
            chosen = measured if distance < kept_distance else kept
        else:
            chosen = min(measured, kept)
        if chosen == measured:
            counted = (base, window)

    # mid count: the band just counted goes on from its own base
    if counted:
        mid_from, window = counted
        extra = seq.mid_cycles - seq.neighbour
        count_mid = window + divider.count(chosen, mid_from + seq.neighbour, extra)
        t += extra
    else:
        divider.advance(chosen, t)
        mid_from = t + seq.guard - seq.count_delay
        count_mid = divider.count(chosen, mid_from, seq.mid_cycles)
        t += seq.guard + seq.mid_cycles
    return dict(band=chosen, end=t, count_mid=count_mid, mid_from=mid_from,
                mid_to=mid_from + seq.mid_cycles, trace=trace)


# ---------------------------------------------------------------- cold start

GRID = 8        # points a REF cycle for the ring's phase under a moving preset


def _ckv_table(corner, key, state, cycles):
    """CKV cycles of every band from the preset's start to each REF cycle count: (32, cycles + 1)."""
    period = 1 / corner.fref
    times = np.arange(cycles * GRID + 1) * period / GRID
    vctrl = preset_response(corner, key, state, times)[:, 1]
    freq = np.array([corner.freq(b, vctrl) for b in range(32)])
    steps = 0.5 * (freq[:, 1:] + freq[:, :-1]) * period / GRID
    cumulative = np.concatenate([np.zeros((32, 1)), np.cumsum(steps, axis=1)], axis=1)
    return cumulative[:, ::GRID], preset_response(corner, key, state, np.arange(cycles + 1) * period)


def cold_start(corner, ratios, seq=None, phase=0.5, steps=50):
    """Reset release to lock flag at each ratio, by the logic's own sequence.

    VCTRL and VZ start at 0 V at reset release with PRE at mid; the search, neighbour test and
    counts see the ring on VCTRL's actual path under the pump's preset (PRE 01, then 11 for the gain
    count, then 01 again), and the loop closes from where that leaves VCTRL. phase is the divider's
    phase (in FB cycles) on the edge that starts the search. Returns a list of dicts: n, band,
    code, difference (C_hi - C_mid) and its exact value, close time, settling to the lock flag and
    lock time (s, nan without a flag within the timeout), trace."""
    seq = seq or Sequence()
    period = 1 / corner.fref
    begin = seq.start + seq.bias_cycles
    horizon = begin + 5 * (seq.guard + seq.gates[-1]) + seq.pair + 2 * seq.guard + seq.neighbour + \
        seq.mid_cycles + 8
    mid_table, mid_state = _ckv_table(corner, "mid", np.zeros(2), horizon)
    gain_span = seq.preset_wait + seq.gain_cycles
    shift = seq.count_delay
    lead = seq.lock.count_delay + 1
    results = []
    for n in ratios:
        nint = int(math.floor(n + 1e-9))
        frac = int(round((n - nint) * 65536))
        if not (6 <= nint <= 10 and (nint < 10 or frac == 0)):
            raise ModelError(f"ratio {n} is outside 6.0 to 10.0")
        divider = Divider(lambda b, a, z: mid_table[b, z] - mid_table[b, a], nint, phase)
        found = band_search(divider, nint, frac, seq, start=begin)
        band, t = found["band"], found["end"]

        # gain count at mid + 0.4 V, then back to mid, then close
        divider.advance(band, t)
        high_table, high_state = _ckv_table(corner, "high", mid_state[t], gain_span)
        back_table, back_state = _ckv_table(corner, "mid", high_state[gain_span], seq.preset_wait)
        first = divider.phase + high_table[band, seq.preset_wait - shift] / nint
        last = divider.phase + high_table[band, gain_span - shift] / nint
        difference = int(math.floor(last) - math.floor(first)) - found["count_mid"]
        exact = (high_table[band, gain_span - shift] - high_table[band, seq.preset_wait - shift]) / nint - \
            (mid_table[band, found["mid_to"]] - mid_table[band, found["mid_from"]]) / nint
        closing = divider.phase + (high_table[band, gain_span] + back_table[band, -1]) / nint

        # the run starts lead edges before closing at the closing VCTRL, held by the preset
        ahead = closing - lead * corner.freq(band, back_state[-1][1]) / (corner.fref * nint)
        close = t + gain_span + seq.preset_wait
        results.append(dict(n=n, nint=nint, frac=frac, band=band, difference=difference, exact=exact,
                            code=seq.icp_code(difference, nint, frac), close=close * period,
                            state=back_state[-1], divider=(ahead % 1) * nint, trace=found["trace"]))

    # closing and settling, every ratio at once
    batch = Batch(icp_up=[corner.up[x["code"]] for x in results],
                  icp_dn=[corner.dn[x["code"]] for x in results],
                  r=corner.r, c1=corner.c1, c2=corner.c2, reset=corner.reset,
                  ring=np.array([corner.ring[x["band"]] for x in results]), window=corner.window,
                  vctrl=[x["state"][1] for x in results], vz=[x["state"][0] for x in results],
                  divider=[x["divider"] for x in results], nint=[x["nint"] for x in results],
                  frac=[x["frac"] for x in results], ref_phase=0.0, fref=corner.fref, lead=lead,
                  comparators=corner.comparators)
    run = run_loop(batch, (lead + seq.lock_timeout) * period, steps=steps, lock=seq.lock)
    for x, settle in zip(results, run["lock"]):
        x["settle"] = settle
        x["lock"] = x["close"] + settle
    return results


def operating_loop(corner, n, seq=None, phase=0.5):
    """The loop at ratio n as the logic sets it up from a cold start: the searched band, the gain
    count's Icp code and the ring's gain at the locked VCTRL. Returns (Loop, cold-start record)."""
    start = cold_start(corner, [n], seq, phase=phase)[0]
    return corner.loop(start["band"], start["code"], n), start
