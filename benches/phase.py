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
