"""plumsa closed-loop measurements"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import measure  # noqa: E402
import pll_model  # noqa: E402

MeasureError = measure.MeasureError


def _times(name, x, least):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < least:
        raise MeasureError(f"{name}: needs at least {least} edges, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if np.any(np.diff(a) <= 0):
        raise MeasureError(f"{name}: edge times do not rise strictly")
    return a


def first_after(times, t, name):
    """The first of times after t."""
    a = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    later = a[a > t]
    if later.size == 0:
        raise MeasureError(f"{name}: no edge after {t:.6g} s")
    return float(later.min())


def missing_edge(rises, falls):
    """Where a clock stopped: (time of its first missing edge, period, 'high' or 'low').

    The period is the mean of the last four rising-edge spacings. The clock stopped high when its
    last edge rose; the first missing edge is then the falling edge half a period after it."""
    rises = _times("reference rising edges", rises, 5)
    falls = _times("reference falling edges", falls, 4)
    merged = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
    for (ta, a), (tb, b) in zip(merged[:-1], merged[1:]):
        if a == b:
            raise MeasureError(f"reference has two {a} edges in a row at {ta:.6g} s")
    period = float(np.mean(np.diff(rises[-5:])))
    last_time, last_kind = merged[-1]
    level = "high" if last_kind == "rise" else "low"
    return last_time + period / 2, period, level


def detect_periods(rises, falls, flag_rises, freeze_rises):
    """Reference periods from the first missing reference edge to the later of the flag's and the
    freeze's first rise after the last reference edge. Returns (periods, details)."""
    missing, period, level = missing_edge(rises, falls)
    last = missing - period / 2
    t_flag = first_after(flag_rises, last, "flag")
    t_freeze = first_after(freeze_rises, last, "freeze")
    later = max(t_flag, t_freeze)
    return (later - missing) / period, dict(level=level, missing=missing, period=period,
                                            flag=t_flag, freeze=t_freeze)


def rises_between(times, start, stop):
    """How many of times fall in [start, stop)."""
    a = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(a)):
        raise MeasureError("edge times hold NaN or infinity")
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    return int(np.count_nonzero((a >= start) & (a < stop)))


def mean_frequency(edges, start, stop, least=10):
    """Mean frequency of a clock over a window: whole cycles between its first and last rising
    edge inside [start, stop], over the time between them."""
    e = _times("clock edges", edges, 2)
    inside = e[(e >= start) & (e <= stop)]
    if inside.size < least:
        raise MeasureError(f"{inside.size} edges in the window {start:.6g} to {stop:.6g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def period_frequency(fb, n, t0=0.0):
    """The response to a step: CKV's frequency over each FB period (N / period), timed at the
    period's end from t0, for the FB rising edges after t0."""
    e = _times("FB edges", fb, 3)
    if not (n > 0 and math.isfinite(n)):
        raise MeasureError(f"ratio {n}")
    e = e[e > t0]
    if e.size < 3:
        raise MeasureError("fewer than 3 FB edges after the step")
    return e[1:] - t0, n / np.diff(e)


def phase_track(ref, fb, t0, period):
    """FB's rising edges less REF's, REF from its first rising edge after t0, each paired with
    the FB edge nearest that first one and the ones after it in order. The first pair must be
    within 0.4 periods, or the pairing is ambiguous."""
    ref = _times("REF edges", ref, 3)
    fb = _times("FB edges", fb, 3)
    ref = ref[ref > t0]
    if ref.size < 3:
        raise MeasureError("fewer than 3 REF edges after the start")
    j = int(np.argmin(np.abs(fb - ref[0])))
    if abs(fb[j] - ref[0]) > 0.4 * period:
        raise MeasureError(f"first FB edge {fb[j] - ref[0]:.3g} s from REF: pairing is ambiguous")
    count = min(ref.size, fb.size - j)
    return ref[:count], fb[j:j + count] - ref[:count]


def cycle_slip(ref, fb, t0, period):
    """True when the phase error, tracked edge pair by edge pair from t0, reaches a whole period."""
    _, error = phase_track(ref, fb, t0, period)
    return bool(np.max(np.abs(error)) >= period)


def phase_settled(ref, fb, t0, period, tolerance, tail):
    """Time after which the phase error stays within tolerance of its mean over the last tail
    seconds of the record, for good. A record still outside it within that tail has not settled."""
    times, error = phase_track(ref, fb, t0, period)
    end = times[-1]
    final = float(np.mean(error[times >= end - tail]))
    outside = np.nonzero(np.abs(error - final) > tolerance)[0]
    if outside.size == 0:
        return float(times[0]), final
    if times[outside[-1]] >= end - tail:
        raise MeasureError(f"phase error not within {tolerance:.3g} s by {end - tail:.6g} s")
    return float(times[outside[-1] + 1]), final


def phase_locked(ref, fb, t0, stop, tolerance):
    """Time of the first REF rising edge after t0 from which FB's nearest rising edge lies within
    tolerance of every REF rising edge up to stop. A slip or a missing FB edge shows as an edge
    outside it; a record outside it at its last REF edge is not locked."""
    ref = _times("REF edges", ref, 3)
    fb = _times("FB edges", fb, 3)
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"phase tolerance {tolerance}")
    ref = ref[(ref > t0) & (ref <= stop)]
    if ref.size < 3:
        raise MeasureError(f"fewer than 3 REF edges from {t0:.6g} to {stop:.6g} s")
    nearest = np.abs(fb[np.argmin(np.abs(fb[None, :] - ref[:, None]), axis=1)] - ref)
    outside = np.nonzero(nearest > tolerance)[0]
    if outside.size == 0:
        return float(ref[0])
    if outside[-1] == ref.size - 1:
        raise MeasureError(f"phase error {nearest[-1]:.3g} s at the last REF edge {ref[-1]:.6g} s, "
                           f"not within {tolerance:.3g} s")
    return float(ref[outside[-1] + 1])


def phase_response(ref, fb, t0, period, tail):
    """The phase error's response to a closing: FB less REF at each REF rising edge after t0,
    timed from t0, with its first value (the step's start) and its mean over the last tail
    seconds (its final value)."""
    times, error = phase_track(ref, fb, t0, period)
    if times[-1] - times[0] <= tail:
        raise MeasureError(f"phase record {times[-1] - times[0]:.3g} s long, not beyond its tail {tail:.3g} s")
    final = float(np.mean(error[times >= times[-1] - tail]))
    return times - t0, error, float(error[0]), final


def step_figures(t, x, start, final):
    """Settling time (to 5% of the step, for good) and overshoot (fraction of the step), by the
    model's own definitions, so the loop and the model are measured alike."""
    t = _times("response times", t, 3)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape or not np.all(np.isfinite(x)):
        raise MeasureError("response values: wrong length, NaN or infinity")
    if not (math.isfinite(start) and math.isfinite(final)) or start == final:
        raise MeasureError(f"step from {start} to {final}")
    try:
        return pll_model.settling_time(t, x, start, final), pll_model.overshoot(x, start, final)
    except pll_model.ModelError as e:
        raise MeasureError(str(e)) from e


def relative_error_pct(model, loop):
    """|model - loop| / |loop| in percent."""
    if not (math.isfinite(model) and math.isfinite(loop)) or loop == 0:
        raise MeasureError(f"relative error of {model} against {loop}")
    return abs(model - loop) / abs(loop) * 100
