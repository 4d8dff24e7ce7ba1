"""Phase error of a clock's rising edges against an ideal grid."""
import numpy as np


class PhaseError(ValueError):
    pass


def grid_error(edges, period):
    """Edge k's time less k ideal periods, first edge at 0 (seconds).

    The edges must be consecutive: a gap or a doubled edge (spacing outside 0.5 to 1.5 ideal
    periods) raises, as do fewer than 3 edges and a value that is not finite."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or len(e) < 3:
        raise PhaseError(f"{len(np.atleast_1d(e))} edges: too few for a phase error")
    if not np.all(np.isfinite(e)) or not np.isfinite(period) or period <= 0:
        raise PhaseError("edge times or period not finite and positive")
    step = np.diff(e) / period
    if np.min(step) < 0.5 or np.max(step) > 1.5:
        raise PhaseError(f"edge spacing {np.min(step):.2f} to {np.max(step):.2f} periods: "
                         "an edge is missing or doubled")
    k = np.arange(len(e))
    return e - e[0] - k * period


def figures(edges, period):
    """Frequency error (ppm, signed: positive when the clock runs fast), the phase error's range
    and the rms residual of its linear fit (seconds)."""
    p = grid_error(edges, period)
    k = np.arange(len(p))
    slope, offset = np.polyfit(k, p, 1)
    ppm = (period / (period + slope) - 1.0) * 1e6
    resid = p - (offset + slope * k)
    return dict(ppm=ppm, range=float(np.max(p) - np.min(p)),
                resid=float(np.sqrt(np.mean(resid ** 2))))


def window_ppm(edges, period, width):
    """Signed frequency error of each whole window of the given width (seconds) from the first
    edge on, as (window start, ppm) pairs."""
    e = np.asarray(edges, dtype=float)
    grid_error(e, period)
    out = []
    start = e[0]
    while start + width <= e[-1]:
        sel = e[(e >= start) & (e < start + width)]
        if len(sel) >= 3:
            out.append((start, figures(sel, period)["ppm"]))
        start += width
    return out


def follows(out_edges, in_edges, start, stop):
    """Whether a clock repeats another's edges after a fixed delay, from start to stop (seconds).

    Input edges are counted between two mid-period points and output edges over the same span
    shifted by the median delay, so a missing, extra or wandering output edge shows in the counts
    or the spread. Returns the two counts, the delay and the largest departure from it."""
    ein = np.asarray(in_edges, dtype=float)
    eout = np.asarray(out_edges, dtype=float)
    if ein.ndim != 1 or eout.ndim != 1 or not np.all(np.isfinite(ein)) or not np.all(np.isfinite(eout)):
        raise PhaseError("edge times not finite")
    if not np.isfinite(start) or not np.isfinite(stop) or stop <= start:
        raise PhaseError(f"span {start} to {stop} s is empty")
    inside = ein[(ein >= start) & (ein <= stop)]
    if len(inside) < 4:
        raise PhaseError(f"{len(inside)} input edges in the span: too few")
    period = float(np.median(np.diff(inside)))

    # delay of each output edge after the last input edge before it
    out_in = eout[(eout >= inside[1]) & (eout <= inside[-1])]
    if len(out_in) < 2:
        raise PhaseError(f"{len(out_in)} output edges in the span: too few")
    prior = np.searchsorted(ein, out_in, side="right") - 1
    delay = float(np.median(out_in - ein[prior]))

    # counts over whole periods, boundaries between edges
    a = 0.5 * (inside[0] + inside[1])
    b = 0.5 * (inside[-2] + inside[-1])
    n_in = int(np.count_nonzero((ein >= a) & (ein < b)))
    shifted = eout[(eout >= a + delay) & (eout < b + delay)]
    n_out = len(shifted)

    # departure of each output edge from its input edge plus the delay
    back = shifted - delay
    k = np.clip(np.searchsorted(ein, back), 1, len(ein) - 1)
    nearest = np.where(np.abs(ein[k] - back) < np.abs(ein[k - 1] - back), ein[k], ein[k - 1])
    spread = float(np.max(np.abs(back - nearest))) if n_out else float("inf")
    return dict(n_in=n_in, n_out=n_out, delay=delay, spread=spread, period=period, start=a, stop=b)


def mean_between(t, y, start, stop):
    """Time average of a sampled waveform from start to stop (trapezoids, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise PhaseError("waveform garbled: time and value differ in shape or are too short")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)) or np.any(np.diff(t) < 0):
        raise PhaseError("waveform not finite or time not increasing")
    if not (t[0] <= start < stop <= t[-1]):
        raise PhaseError(f"span {start} to {stop} s is empty or outside the waveform")
    inner = (t > start) & (t < stop)
    ts = np.concatenate([[start], t[inner], [stop]])
    ys = np.concatenate([[np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]])
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (stop - start))


def settle_time(t, y, start, stop, final, tol):
    """Time from start after which y stays within tol of final up to stop (seconds)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or not np.all(np.isfinite(y)) or not np.isfinite(final) or tol <= 0:
        raise PhaseError("waveform or settling band garbled")
    span = (t >= start) & (t <= stop)
    if np.count_nonzero(span) < 2:
        raise PhaseError(f"no samples from {start} to {stop} s")
    outside = np.nonzero(span & (np.abs(y - final) >= tol))[0]
    return float(t[outside[-1]] - start) if len(outside) else 0.0


def phase_edges(t, cycles):
    """Times at which a sampled phase (in cycles, rising) passes each whole cycle, by linear
    interpolation: the rising edges of the clock that the phase describes."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(cycles, dtype=float)
    if t.ndim != 1 or t.shape != p.shape or len(t) < 2:
        raise PhaseError("phase garbled: time and phase differ in shape or are too short")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(p)):
        raise PhaseError("phase or time not finite")
    # An event in a co-simulated deck can repeat a time point: keep its last sample
    if np.any(np.diff(t) < 0):
        k = int(np.argmax(np.diff(t) < 0))
        raise PhaseError(f"time falls after sample {k} ({t[k]:.6e} s to {t[k + 1]:.6e} s)")
    keep = np.append(np.diff(t) > 0, True)
    t, p = t[keep], p[keep]
    if len(t) < 2:
        raise PhaseError("phase garbled: fewer than two distinct time points")
    if np.any(np.diff(p) <= 0):
        k = int(np.argmax(np.diff(p) <= 0))
        raise PhaseError(f"phase does not rise after sample {k} at {t[k]:.6e} s "
                         f"({p[k]:.9f} to {p[k + 1]:.9f} cycles)")
    whole = np.arange(np.ceil(p[0]), np.floor(p[-1]) + 1)
    if len(whole) < 3:
        raise PhaseError(f"{len(whole)} whole cycles in the phase: too few")
    return np.interp(whole, p, t)


def period_counts(clock_edges, frame_edges, moduli):
    """Clock edges in each frame period [frame k, frame k+1), against the modulus expected for it.

    moduli has one value a frame period. Returns the counts and the indices of the periods whose
    count differs."""
    c = np.asarray(clock_edges, dtype=float)
    f = np.asarray(frame_edges, dtype=float)
    m = np.asarray(moduli, dtype=float)
    if c.ndim != 1 or f.ndim != 1 or m.ndim != 1 or len(f) < 2:
        raise PhaseError("edges or moduli garbled, or fewer than two frame edges")
    if len(m) != len(f) - 1:
        raise PhaseError(f"{len(m)} moduli for {len(f) - 1} frame periods")
    for x in (c, f, m):
        if not np.all(np.isfinite(x)):
            raise PhaseError("edge time or modulus not finite")
    if np.any(np.diff(c) <= 0) or np.any(np.diff(f) <= 0):
        raise PhaseError("edge times do not rise")
    counts = np.searchsorted(c, f[1:]) - np.searchsorted(c, f[:-1])
    return counts, [k for k in range(len(m)) if counts[k] != m[k]]


def per_window(edges, centres, half):
    """Edges within half (seconds) either side of each centre."""
    e = np.asarray(edges, dtype=float)
    c = np.asarray(centres, dtype=float)
    if e.ndim != 1 or c.ndim != 1 or len(c) < 1 or not np.all(np.isfinite(e)) \
            or not np.all(np.isfinite(c)) or not half > 0:
        raise PhaseError("edges or window centres garbled")
    return np.searchsorted(e, c + half) - np.searchsorted(e, c - half)


def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop (seconds), crossings interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise PhaseError("waveform garbled: time and value differ in shape or are too short")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise PhaseError("waveform not finite or time not increasing")
    if not (t[0] <= start < stop <= t[-1]):
        raise PhaseError(f"span {start} to {stop} s is empty or outside the waveform")
    inner = (t > start) & (t < stop)
    ts = np.concatenate([[start], t[inner], [stop]])
    s = np.concatenate([[np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]]) - level
    total = 0.0
    for a, b, sa, sb in zip(ts[:-1], ts[1:], s[:-1], s[1:]):
        if sa >= 0 and sb >= 0:
            total += b - a
        elif sa >= 0 or sb >= 0:
            cross = a + (b - a) * sa / (sa - sb)
            total += (cross - a) if sa >= 0 else (b - cross)
    return total


def correction_right(lead, balance, step):
    """Whether a detector's net pump time (UP less DN, seconds) and the control voltage's step
    both follow the reference: positive when it leads (lead True), negative when it lags."""
    if not np.isfinite(balance) or not np.isfinite(step):
        raise PhaseError("pump time or control step not finite")
    sign = 1.0 if lead else -1.0
    return bool(balance * sign > 0 and step * sign > 0)
