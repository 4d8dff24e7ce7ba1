"""plumsa tests of the osc bench's band-step measurement"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

ERRORS = (spice.BenchError, measure.MeasureError)
VDD = 1.8


def stepped(f1, f2, change, stop, steps=50, f_late=None, late=None):
    """A ring node at f1 until change, then f2 (and f_late from late on), phase continuous."""
    fmax = max(f1, f2, f_late or 0)
    t = np.arange(0, stop, 1 / (fmax * steps))
    freq = np.where(t < change, f1, f2)
    if late is not None:
        freq = np.where(t >= late, f_late, freq)
    phase = np.concatenate([[0], np.cumsum(freq[:-1] * np.diff(t))])
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


def main():
    c = Checks("osc step")
    change = 20e-9

    # known answer: the old band's rate until the change, the new one 40 ns on
    t, v = stepped(400e6, 700e6, change, 80e-9)
    f = osc.step_frequency(t, v, VDD, change)
    c.check("400 to 700 MHz reads 700 MHz", abs(f / 700e6 - 1) < 1e-3, f"{f / 1e6:.3f} MHz")
    t, v = stepped(700e6, 400e6, change, 80e-9, f_late=500e6, late=change + 38e-9)
    f = osc.step_frequency(t, v, VDD, change)
    c.check("only cycles from 40 ns after the change count", abs(f / 500e6 - 1) < 1e-3, f"{f / 1e6:.3f} MHz")
    t, v = stepped(700e6, 400e6, change, 100e-9, f_late=500e6, late=change + 52e-9)
    f = osc.step_frequency(t, v, VDD, change)
    c.check("three cycles from 40 ns after the change, not later ones", abs(f / 400e6 - 1) < 1e-2, f"{f / 1e6:.3f} MHz")

    # errors against the settled frequency
    t, v = stepped(300e6, 330e6, change, 100e-9)
    e = osc.step_error(osc.step_frequency(t, v, VDD, change), 300e6)
    c.check("10% fast reads +10%", abs(e - 0.10) < 2e-3, f"{100 * e:+.3f}%")
    t, v = stepped(600e6, 300e6, change, 100e-9)
    e = osc.step_error(osc.step_frequency(t, v, VDD, change), 600e6)
    c.check("half the settled rate reads -50%", abs(e + 0.5) < 2e-3, f"{100 * e:+.3f}%")
    c.raises("no settled frequency fails", lambda: osc.step_error(6e8, 0.0), ERRORS)

    # worst step by magnitude, sign kept, either order
    a = {(16, 8): -0.066, (0, 13): 0.04}
    b = {(0, 13): 0.04, (16, 8): -0.066}
    c.check("worst of -6.6% and +4% is -6.6%, first order", osc.worst_step(a) == (-0.066, (16, 8)))
    c.check("worst of -6.6% and +4% is -6.6%, second order", osc.worst_step(b) == (-0.066, (16, 8)))
    c.check("worst of +12% and -3% is +12%, either order",
            osc.worst_step({(0, 13): 0.12, (15, 16): -0.03})[0] == 0.12
            and osc.worst_step({(15, 16): -0.03, (0, 13): 0.12})[0] == 0.12)
    c.raises("no steps fails", lambda: osc.worst_step({}), ERRORS)

    # records that can't give the figure
    t, v = stepped(400e6, 700e6, change, change + 42e-9)
    c.raises("record too short for the 40 ns window fails", lambda: osc.step_frequency(t, v, VDD, change),
             ERRORS)
    t, v = stepped(400e6, 700e6, change, 80e-9)
    c.raises("change after the record's end fails", lambda: osc.step_frequency(t, v, VDD, 90e-9), ERRORS)
    c.raises("empty record fails", lambda: osc.step_frequency([], [], VDD, change), ERRORS)
    c.raises("flat record fails", lambda: osc.step_frequency(t, np.zeros_like(t), VDD, change), ERRORS)
    c.raises("times out of order fail", lambda: osc.step_frequency(t[::-1], v, VDD, change), ERRORS)
    c.finish()


if __name__ == "__main__":
    main()
