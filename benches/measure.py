"""plumsa bench measurements"""
import math

import numpy as np


class MeasureError(RuntimeError):
    pass


def _series(name, x, least=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < least:
        raise MeasureError(f"{name}: needs at least {least} values, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return a


def _times(name, x, least):
    a = _series(name, x, least)
    if np.any(np.diff(a) <= 0):
        raise MeasureError(f"{name}: edge times do not rise strictly")
    return a


def edges(t, v, level, rising=True):
    """Times at which v crosses level, rising (or falling), by linear interpolation.

    t must not fall and t, v must be finite and of the same length; a waveform with no
    crossing gives an empty array (the caller decides how many edges it needs)."""
    t = _series("time", t, 2)
    v = _series("waveform", v, 2)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points, waveform {v.size}")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time does not rise")
    if not math.isfinite(level):
        raise MeasureError("threshold is not a number")
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def period(times):
    """Period of a train of like edges: least-squares slope of edge time against edge index."""
    times = _times("edges", times, 2)
    k = np.arange(times.size)
    return float(np.polyfit(k, times, 1)[0])


def frequency(times):
    """Frequency of a train of like edges, from the least-squares period."""
    return 1.0 / period(times)


def high_times(rises, falls):
    """Width of every high pulse: each rising edge to the next falling edge, where there is one."""
    rises = _times("rising edges", rises, 1)
    falls = _times("falling edges", falls, 1)
    j = np.searchsorted(falls, rises, side="right")
    keep = j < falls.size
    if not np.any(keep):
        raise MeasureError("no falling edge after any rising edge")
    return falls[j[keep]] - rises[keep]


def duty(rises, falls):
    """High time over whole cycles, first rising edge to last, as a fraction (0 to 1).

    Every cycle must hold exactly one falling edge."""
    rises = _times("rising edges", rises, 2)
    falls = _times("falling edges", falls, 1)
    high = 0.0
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise MeasureError(f"a cycle at {a:.4g} s holds {inside.size} falling edges")
        high += inside[0] - a
    return float(high / (rises[-1] - rises[0]))


def ppm(value, target):
    """Signed error of value against target in parts per million (positive when above)."""
    if not (math.isfinite(value) and math.isfinite(target)) or target == 0:
        raise MeasureError(f"ppm of {value} against {target}")
    return (value - target) / abs(target) * 1e6


def pulses(rises, falls):
    """Every whole pulse between two edges: (start, width, 'high' or 'low'), in time order.

    Rising and falling edges at one threshold alternate; a train that does not is garbled."""
    rises = _times("rising edges", rises, 0)
    falls = _times("falling edges", falls, 0)
    merged = sorted([(t, "high") for t in rises] + [(t, "low") for t in falls])
    if len(merged) < 2:
        raise MeasureError(f"{len(merged)} edges: no whole pulse")
    out = []
    for (ta, kind), (tb, nxt) in zip(merged[:-1], merged[1:]):
        if kind == nxt:
            raise MeasureError(f"two {kind}-going edges in a row at {ta:.4g} s")
        out.append((ta, tb - ta, kind))
    return out


def shortest_pulse(rises, falls):
    """The narrowest whole pulse, high or low: (width, start, 'high' or 'low')."""
    start, width, kind = min(pulses(rises, falls), key=lambda p: p[1])
    return width, start, kind


def worst(items, pick):
    """The worst of (where, value) pairs, pick 'min' or 'max': returns (value, where).

    The first of equal values wins."""
    if pick not in ("min", "max"):
        raise MeasureError(f"pick is 'min' or 'max', not {pick!r}")
    items = list(items.items()) if isinstance(items, dict) else list(items)
    if not items:
        raise MeasureError("nothing to pick the worst of")
    best = None
    for where, value in items:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"value at {where} is not a number")
        if best is None or (value < best[0] if pick == "min" else value > best[0]):
            best = (value, where)
    return best


def moving_average(t, v, width, dt):
    """Centred running mean of v over width, on a uniform grid of step dt.

    Returns (time, mean) only where the whole window lies inside the data."""
    t = _series("time", t, 2)
    v = _series("waveform", v, 2)
    if t.size != v.size or np.any(np.diff(t) < 0):
        raise MeasureError("time and waveform do not match")
    if not (dt > 0 and width >= dt):
        raise MeasureError(f"window {width} s on a {dt} s grid")
    grid = np.arange(t[0], t[-1] + 0.5 * dt, dt)
    n = int(round(width / dt))
    if n > grid.size:
        raise MeasureError(f"window {width} s is longer than the data")
    mean = np.convolve(np.interp(grid, t, v), np.ones(n) / n, mode="valid")
    return grid[:mean.size] + 0.5 * (n - 1) * dt, mean


def _bessel(n, x):
    total, term = 0.0, (x / 2) ** n / math.factorial(n)
    for k in range(40):
        total += term
        term *= -(x / 2) ** 2 / ((k + 1) * (k + 1 + n))
    return total


def spur_dbc_pm(beta):
    """First sideband against the carrier, in dBc, for sinusoidal phase modulation of peak
    beta radians (J1/J0; about 20 log10(beta/2) for small beta). beta lies in (0, 2)."""
    if not (math.isfinite(beta) and 0 < beta < 2):
        raise MeasureError(f"peak phase deviation {beta} rad is outside (0, 2)")
    return 20 * math.log10(_bessel(1, beta) / _bessel(0, beta))


def spur_dbc_fm(deviation_hz, f_mod_hz):
    """First sideband in dBc for sinusoidal frequency modulation of peak deviation_hz at f_mod_hz."""
    if not (f_mod_hz > 0):
        raise MeasureError(f"modulating frequency {f_mod_hz} Hz")
    return spur_dbc_pm(deviation_hz / f_mod_hz)


def spur_dbc_ripple(ripple_v, kvco_hz_v, f_mod_hz):
    """Spur in dBc from a control-voltage tone of peak ripple_v at f_mod_hz through the
    oscillator's gain kvco_hz_v (the reference spur from the ripple at the reference rate)."""
    if not (ripple_v > 0 and kvco_hz_v > 0):
        raise MeasureError(f"ripple {ripple_v} V, gain {kvco_hz_v} Hz/V")
    return spur_dbc_fm(ripple_v * kvco_hz_v, f_mod_hz)


def _power_law(f1, s1, f2, s2):
    a = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(a + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (a + 1) * ((f2 / f1) ** (a + 1) - 1)


def jitter_rms(f_offset, l_dbc_hz, f_carrier, f_lo, f_hi):
    """Rms jitter in seconds from a single-sideband phase-noise spectrum L(f) in dBc/Hz,
    integrated over f_lo to f_hi (both sidebands: 2 x the integral of L), straight lines
    between points on log-log axes. The band must lie inside the spectrum."""
    f = _times("offset frequencies", f_offset, 2)
    level = _series("phase noise", l_dbc_hz, 2)
    if f.size != level.size or f[0] <= 0:
        raise MeasureError("offsets and levels do not match")
    if not (f[0] <= f_lo < f_hi <= f[-1]) or not (f_carrier > 0):
        raise MeasureError(f"band {f_lo} to {f_hi} Hz outside the spectrum {f[0]} to {f[-1]} Hz")
    logf, logs = np.log(f), level / 10 * math.log(10)

    def density(x):
        return math.exp(np.interp(math.log(x), logf, logs))

    inner = f[(f > f_lo) & (f < f_hi)]
    points = [f_lo] + list(inner) + [f_hi]
    phase_var = 2 * sum(_power_law(a, density(a), b, density(b)) for a, b in zip(points[:-1], points[1:]))
    return math.sqrt(phase_var) / (2 * math.pi * f_carrier)


def next_after(times, t):
    """The first of a rising train of edge times that comes strictly after t."""
    times = _series("edges", times, 0)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("edges: edge times do not rise strictly")
    later = times[times > t]
    if not later.size:
        raise MeasureError(f"no edge after {t:.4g} s")
    return float(later[0])
