"""Bench bias: the reference current at the operating point and after supply ramps from 0 V.

Figures (at the corner signoff gives):
  iref_ua        current in a consumer's unit nfet w=4 l=2 (gate IREF, source VSS, drain held at
                 VDD/2) at the operating point
  start_ratio    that current after each supply ramp from 0 V (1 ns, 1 us, 100 us, 1 ms), over the
                 operating-point value; the one farthest from 1 is printed
  startup_off_ua current in the start-up kick device (MS3) once running
  power_uw       the bias block's supply power at the operating point (consumer excluded)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

MS3 = "@m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]"
MS1 = "@m.xdut.xms1b.msky130_fd_pr__pfet_01v8[id]"

# supply ramps from 0 V: rise time, then how long to hold before reading the current
RAMPS = [("1ns", 1e-9, 20e-6), ("1us", 1e-6, 20e-6), ("100us", 100e-6, 50e-6), ("1ms", 1e-3, 100e-6)]


def dut(vdd_src):
    """The bias block with one consumer unit whose drain is held at VDD/2."""
    return f"""{vdd_src}
XDUT iref irvco vdd 0 bias
* consumer: unit nfet w=4 l=2, drain held at VDD/2 through an ammeter
Emid mid 0 vdd 0 0.5
Vcons mid dcons 0
XCONS dcons iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def op(c):
    deck = spice.deck_head("bias: operating point") + dut(f"Vdd vdd 0 {c['vdd']}") + f"""
.control
op
let iref_a = i(vcons)
let ist_a = {MS3}
let isense_a = {MS1}
let pw = -i(vdd) * {c['vdd']}
print iref_a ist_a isense_a pw v(iref) v(xdut.ng) v(xdut.bp) v(xdut.su)
echo "iref_a = $&iref_a"
echo "ist_a = $&ist_a"
echo "isense_a = $&isense_a"
echo "pw = $&pw"
quit
.endc
.end
"""
    log = spice.run(deck, "op")
    return spice.measures(log, ["iref_a", "ist_a", "isense_a", "pw"])


def ramp(c, name, trise, hold):
    tstop = trise + hold
    tmax = min(trise / 20, hold / 200)
    deck = spice.deck_head(f"bias: supply ramp {name} from 0 V") + dut(
        f"Vdd vdd 0 pwl(0 0 {trise:g} {c['vdd']})") + f"""
.control
tran {tmax:g} {tstop:g} 0 {tmax:g} uic
meas tran iend avg i(vcons) from={tstop - 1e-6:g} to={tstop:g}
meas tran vsu avg v(xdut.su) from={tstop - 1e-6:g} to={tstop:g}
quit
.endc
.end
"""
    log = spice.run(deck, "ramp_" + name)
    return spice.measures(log, ["iend", "vsu"])


def main():
    c = spice.corner()
    o = op(c)
    iref = o["iref_a"]
    if not iref > 1e-6:
        raise spice.BenchError(f"operating point has no current ({iref:g} A): start-up failed")
    spice.note(f"corner {c['name']}: IREF {iref * 1e6:.3f} uA, sense leg {abs(o['isense_a']) * 1e6:.3f} uA")
    worst = None
    for name, trise, hold in RAMPS:
        m = ramp(c, name, trise, hold)
        r = m["iend"] / iref
        spice.note(f"ramp {name}: current {m['iend'] * 1e6:.3f} uA, ratio {r:.4f}, SU {m['vsu']:.3f} V")
        if worst is None or abs(r - 1) > abs(worst - 1):
            worst = r
    spice.figure("iref_ua", iref * 1e6)
    spice.figure("start_ratio", worst)
    spice.figure("startup_off_ua", abs(o["ist_a"]) * 1e6)
    spice.figure("power_uw", o["pw"] * 1e6)


if __name__ == "__main__":
    spice.main(main)
