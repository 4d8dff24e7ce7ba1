"""Short tests of the pump bench's measurements, on signals with known answers.

    python3 tests/test_pump_measure.py      # prints one line a test, exits 1 on any failure
"""
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pump   # noqa: E402
import spice  # noqa: E402

PS = 1e-12


def ramp_wave(t, edges, vdd=1.8, edge=20 * PS):
    """0/vdd wave with linear edges starting at the given times (alternating rise, fall)."""
    v = np.zeros_like(t)
    level = 0.0
    for k, e in enumerate(edges):
        target = vdd if k % 2 == 0 else 0.0
        frac = np.clip((t - e) / edge, 0, 1)
        v = np.where(t >= e, level + (target - level) * frac, v)
        level = target
    return v


def raises(fn):
    try:
        fn()
    except spice.BenchError:
        return True
    return False


def test_high_time():
    t = np.linspace(0, 10e-9, 2001)
    v = ramp_wave(t, [2e-9 - 0.5 * PS, 5e-9 - 0.5 * PS], edge=1 * PS)
    assert abs(pump.high_time(t, v, 0.9, 0, 10e-9) - 3e-9) < 1e-11
    assert abs(pump.high_time(t, v, 0.9, 3e-9, 4e-9) - 1e-9) < 1e-11
    assert raises(lambda: pump.high_time(t, v, 0.9, -1e-9, 5e-9))


def test_window_charge():
    t = np.linspace(0, 20e-9, 401)
    i = np.where((t > 5e-9) & (t <= 15e-9), 1e-6, 0.0)
    q = pump.window_charge(t, i, 0, 20e-9)
    assert abs(q - 10e-15) < 0.1e-15, q
    assert pump.window_charge(t, -i, 0, 20e-9) < 0
    assert raises(lambda: pump.window_charge(t, i, 5e-9, 4e-9))


def test_line_fit():
    x = np.array([-1.5, -1, 0, 1, 1.5]) * 1e-9
    slope, offset, nonlin = pump.line_fit(x, 100e-6 * x + 2e-15, 1.5e-9)
    assert abs(slope - 100e-6) < 1e-9 and abs(offset - 2e-15) < 1e-18 and nonlin < 1e-6
    y = 100e-6 * x
    y[2] += 3e-15
    _, _, nonlin = pump.line_fit(x, y, 1.5e-9)
    assert 1.0 < nonlin < 3.0, nonlin            # 3 fC against 150 fC, less the fit's share
    slope, _, _ = pump.line_fit(x, -100e-6 * x, 1.5e-9)
    assert slope < 0
    assert raises(lambda: pump.line_fit(x[:2], y[:2], 1.5e-9))
    assert raises(lambda: pump.line_fit(x, np.where(x > 0, np.nan, y), 1.5e-9))


def test_settle_time():
    t = np.linspace(0, 400e-9, 4001)
    v = 0.9 * (1 - np.exp(-t / 20e-9))
    s = pump.settle_time(t, v, 0, 400e-9, 0.010)
    assert abs(s - 20e-9 * np.log(90)) < 0.2e-9, s
    assert raises(lambda: pump.settle_time(t, v, 0, 50e-9, 0.010))


def test_pulse_and_skew():
    t = np.arange(0, 40e-9, 1 * PS)
    rises = [10e-9, 20e-9, 30e-9]
    for up_first in (True, False):
        a, b = (0, 30 * PS) if up_first else (30 * PS, 0)
        up = ramp_wave(t, [x for r in rises for x in (r + a, r + 250 * PS)])
        dn = ramp_wave(t, [x for r in rises for x in (r + b, r + 260 * PS)])
        upb = 1.8 - ramp_wave(t, [x for r in rises for x in (r + a + 4 * PS, r + 250 * PS - 2 * PS)])
        dnb = 1.8 - ramp_wave(t, [x for r in rises for x in (r + b - 7 * PS, r + 260 * PS)])
        pulses, skews = pump.pulse_and_skew(t, up, upb, dn, dnb, 0.9, 5e-9)
        assert len(pulses) == 3
        assert all(abs(p - 220 * PS) < 1 * PS for p in pulses), pulses
        assert abs(max(skews) - 7 * PS) < 0.5 * PS, max(skews)
    flat = np.zeros_like(t)
    assert raises(lambda: pump.pulse_and_skew(t, flat, upb, dn, dnb, 0.9, 5e-9))


def test_worst_mismatch():
    v = np.linspace(0.4, 1.4, 21)
    idn = np.full_like(v, 100e-6)
    for end in (0, -1):
        iup = idn + 1e-6
        iup[end] = 104e-6                                   # the worst at one end, then the other
        mis, at, diff, mean, _ = pump.worst_mismatch(v, iup - idn, iup, idn)
        assert abs(mis - 4 / 102 * 100) < 1e-6, mis
        assert at == v[end] and diff > 0 and abs(mean - 102e-6) < 1e-12
    iup = idn * 1.02
    assert abs(pump.worst_mismatch(v, iup - idn, iup, idn)[0] - 2 / 101 * 100) < 1e-6
    assert abs(pump.worst_mismatch(v, idn - iup, idn, iup)[0] - 2 / 101 * 100) < 1e-6
    assert raises(lambda: pump.worst_mismatch(v, iup - idn, -iup, idn))
    assert raises(lambda: pump.worst_mismatch(v, idn - iup, iup, idn))
    assert raises(lambda: pump.worst_mismatch(v, np.where(v > 1, np.nan, iup - idn), iup, idn))
    assert raises(lambda: pump.worst_mismatch(v[:-1], iup - idn, iup, idn))


def test_ripple_phasor():
    f = 100e6
    t = np.linspace(0, 80e-9, 8001)
    # a tone of 1 mV on a 5 kV/s ramp, with a second harmonic and an offset
    v = 0.9 + 5e3 * t + 1e-3 * np.sin(2 * np.pi * f * t + 0.3) + 0.4e-3 * np.sin(4 * np.pi * f * t)
    tone, slope = pump.ripple_phasor(t, v, f, 10e-9, 6)
    assert abs(abs(tone) - 1e-3) < 2e-6, tone
    assert abs(np.angle(tone) - (0.3 - np.pi / 2)) < 1e-3, np.angle(tone)
    assert abs(slope - 5e3) < 5, slope
    # half the tone reads half, a falling ramp its own sign
    tone2, slope2 = pump.ripple_phasor(t, 0.9 - 5e3 * t + 0.5e-3 * np.cos(2 * np.pi * f * t), f, 10e-9, 6)
    assert abs(abs(tone2) - 0.5e-3) < 2e-6 and abs(slope2 + 5e3) < 5, (tone2, slope2)
    # a sawtooth from -A to +A: fundamental 2A/pi
    saw = 2e-3 * ((t * f) % 1.0) - 1e-3
    tone3, _ = pump.ripple_phasor(t, saw, f, 5e-9, 5)
    assert abs(abs(tone3) - 2e-3 / np.pi) < 1e-5, tone3
    # garbled or short records fail
    assert raises(lambda: pump.ripple_phasor(t, v, f, 10e-9, 8))
    assert raises(lambda: pump.ripple_phasor(t[::-1], v, f, 10e-9, 6))
    assert raises(lambda: pump.ripple_phasor(t, np.where(t > 40e-9, np.nan, v), f, 10e-9, 6))
    assert raises(lambda: pump.ripple_phasor(t, v[:-1], f, 10e-9, 6))


def test_lock_phasor():
    # charge -200 aC at phasor 1+1j, +300 aC at 2+0j: zero charge two fifths of the way
    p = pump.lock_phasor([(-200e-18, 1 + 1j), (300e-18, 2 + 0j)])
    assert abs(p - (1.4 + 0.6j)) < 1e-12, p
    p2 = pump.lock_phasor([(300e-18, 2 + 0j), (-200e-18, 1 + 1j)])
    assert abs(p2 - p) < 1e-12, p2
    # the zero outside both runs: extrapolated on the same line
    p3 = pump.lock_phasor([(100e-18, 1 + 0j), (200e-18, 2 + 0j)])
    assert abs(p3 - 0j) < 1e-12, p3
    assert raises(lambda: pump.lock_phasor([(1e-16, 1j), (1e-16, 2j)]))


def test_next_offset():
    # first step from the charge run's slope: -985 aC at 0 with 104.6 uA gives +9.42 ps
    o = pump.next_offset([0.0], [-985e-18], 104.6e-6)
    assert abs(o - 9.417e-12) < 1e-15, o
    # then the secant: -985 aC at 0, -511 aC at 9.42 ps gives zero near 19.6 ps
    o2 = pump.next_offset([0.0, 9.42e-12], [-985e-18, -511e-18], 104.6e-6)
    assert abs(o2 - 19.575e-12) < 0.01e-12, o2
    # the same two runs in the other order give the same zero
    o3 = pump.next_offset([9.42e-12, 0.0], [-511e-18, -985e-18], 104.6e-6)
    assert abs(o3 - o2) < 1e-16, o3
    # a charge that falls with FB's delay, or unequal lists, fail
    assert raises(lambda: pump.next_offset([0.0, 1e-11], [-985e-18, -1200e-18], 1e-4))
    assert raises(lambda: pump.next_offset([0.0, 1e-11], [-985e-18], 1e-4))
    assert raises(lambda: pump.next_offset([], [], 1e-4))


def test_lock_pair():
    # the tt run that bounced: +913, +223, -220, +152 aC; the bracket -220/+152 is the closest
    assert pump.lock_pair([913e-18, 223e-18, -220e-18, 152e-18]) == (2, 3)
    # the closest bracket may be an earlier pair
    assert pump.lock_pair([-985e-18, -511e-18, 466e-18, -600e-18]) == (1, 2)
    # no bracket: the last two
    assert pump.lock_pair([-985e-18, -511e-18, -79e-18]) == (1, 2)
    assert pump.lock_pair([100e-18, -50e-18]) == (0, 1)
    assert raises(lambda: pump.lock_pair([1e-16]))


def flag_wave(lo, hi, step, threshold, rising=True, width=0.02):
    """A comparator's output over a sweep lo..hi: VDD/2 at threshold, rail to rail over width."""
    x = np.arange(lo, hi + step / 2, step)
    y = 1.8 / (1 + np.exp(-(x - threshold) / (width / 8)))
    return x, ((y if rising else 1.8 - y),)


def test_flag_threshold():
    # VHI rises at 1.2537 V, VLO falls at 0.5462 V: each read within 0.2 mV from the fine sweep
    for rising, at in ((True, 1.2537), (False, 0.5462)):
        coarse = flag_wave(at - 0.15, at + 0.15, 0.025, at, rising)
        fine = flag_wave(at - 0.0037, at + 0.0213, 0.005, at, rising)
        got = pump.flag_threshold(coarse, fine, 0.9, rising)
        assert abs(got - at) < 2e-4, f"{got} against {at}"
    # the fine sweep decides: a 10 mV offset between the two is read from the fine one
    coarse = flag_wave(1.1, 1.4, 0.025, 1.2537)
    fine = flag_wave(1.250, 1.275, 0.005, 1.2637)
    assert abs(pump.flag_threshold(coarse, fine, 0.9, True) - 1.2637) < 2e-4
    # wrong sense, two crossings, sweeps apart, garbled input
    assert raises(lambda: pump.flag_threshold(coarse, flag_wave(1.250, 1.275, 0.005, 1.2637, False),
                                              0.9, True))
    assert raises(lambda: pump.flag_threshold(coarse, fine, 0.9, False))
    x, (y,) = coarse
    twice = (x, (np.where(x > 1.35, 1.8 - y, y),))
    assert raises(lambda: pump.flag_threshold(twice, fine, 0.9, True))
    assert raises(lambda: pump.flag_threshold(coarse, flag_wave(1.30, 1.35, 0.005, 1.32), 0.9, True))
    assert raises(lambda: pump.flag_threshold(coarse, (fine[0], (np.full(fine[0].shape, np.nan),)), 0.9, True))
    assert raises(lambda: pump.flag_threshold(coarse, (fine[0][:2], (fine[1][0][:2],)), 0.9, True))


def test_flag_sweep():
    # coarse sweep over the range, then 5 mV steps over the coarse step that holds the crossing
    lines = pump.flag_sweep("flagh", "vhi", 1.1, 1.4, 0.9, "rise")
    assert lines[0] == "dc vvc 1.100 1.400 0.025"
    assert "meas dc flagh_x when v(vhi)=0.9 rise=1" in lines
    floor = [ln for ln in lines if ln.startswith("let flagh_a = ")]
    assert floor == ["let flagh_a = 1.100 + floor((flagh_x - 1.100) / 0.025) * 0.025"], floor
    expr = floor[0].split(" = ", 1)[1].replace("flagh_x", "1.2537")
    assert abs(eval(expr, {"floor": np.floor}) - 1.25) < 1e-12
    assert "let flagh_b = flagh_a + 0.025" in lines
    assert lines[-2] == "dc vvc $&flagh_a $&flagh_b 0.005" and lines[-1] == "wrdata flagh.txt v(vhi)"


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "pump")


def test_raw_voltages():
    nodes = pump.raw_voltages(os.path.join(CASES, "seed.raw"))
    assert nodes == {"vdd": 1.8, "xcp.dump": 0.8981052405070027, "xdup.xb.a_27_47#": 1e-9,
                     "xcp.nc1": 0.7726411}, nodes


def test_raw_voltages_garbled():
    with open(os.path.join(CASES, "seed.raw")) as f:
        text = f.read()
    garbled = {
        "short": text.replace("\t7.726411000000000e-01\n", ""),
        "bad": text.replace("8.981052405070027e-01", "8.98x"),
        "nan": text.replace("8.981052405070027e-01", "nan"),
        "cut": text.split("Values:")[0],
    }
    with tempfile.TemporaryDirectory() as d:
        for name, body in garbled.items():
            path = os.path.join(d, name + ".raw")
            with open(path, "w") as f:
                f.write(body)
            assert raises(lambda: pump.raw_voltages(path)), name
        assert raises(lambda: pump.raw_voltages(os.path.join(d, "missing.raw")))


def test_nodeset_lines():
    lines = pump.nodeset_lines({"xcp.dump": 0.8981052405070027, "vdd": 1.8}).splitlines()
    assert lines == [".nodeset v(xcp.dump)=0.898105241", ".nodeset v(vdd)=1.8"], lines


def test_pump_lines():
    lines = pump.pump_lines(1.8, 1, 0, 9)
    assert lines[:4] == ["alter vup_in dc=1.8", "alter vupb_in dc=0.0", "alter vdn_in dc=0.0",
                         "alter vdnb_in dc=1.8"], lines
    assert lines[4:] == ["alter vicp0 dc=1.8", "alter vicp1 dc=0.0", "alter vicp2 dc=0.0",
                         "alter vicp3 dc=1.8"], lines
    assert pump.pump_lines(1.8, 0, 1, 6)[4:] == ["alter vicp0 dc=0.0", "alter vicp1 dc=1.8",
                                                 "alter vicp2 dc=1.8", "alter vicp3 dc=0.0"]


def main():
    failed = 0
    for name, fn in sorted(globals().items()):
        if name.startswith("test_") and callable(fn):
            try:
                fn()
                print(f"pump measure: {name} passed")
            except AssertionError as e:
                failed += 1
                print(f"pump measure: {name} FAILED {e}")
    print(f"pump measure: {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
