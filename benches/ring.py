"""Ring oscillator bench: the top of the range on the vco alone"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

STEP = 4e-12         # 50 steps a cycle up to 5 GHz, trap
STOP = 20e-9
STOP_BAND0 = 80e-9   # band 0 runs above 0.2 GHz at every corner
MEASURED = 10        # rising CKV edges at the end of the run
CKV_LOAD = "20f"     # the divider's and mux's clock inputs with their wires


def netlist_kind(text):
    """Whether the vco in a bench netlist is Magic's extraction of the layout or the schematic, and
    whether that schematic carries its wire loads."""
    body = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends", text)
    if not body:
        raise spice.BenchError("the netlist has no .subckt vco")
    if re.search(r"(?m)^\* vco, extracted by Magic", text):
        return "extracted layout"
    if re.search(r"(?m)^\* vco, extracted by the project", text):
        return "extracted layout with parallel fingers merged"
    if not re.search(r"(?im)^XPS1\s", body.group(0)):
        raise spice.BenchError("the vco in the netlist is neither Magic's extraction nor the schematic")
    if re.search(r"(?im)^Cwl\S*\s", body.group(0)):
        return "schematic with wire loads"
    return "schematic without wire loads"


def top_frequency(t, v, vdd):
    """CKV's frequency over its last MEASURED cycles, at VDD/2; the run must hold enough edges and
    enough time steps a cycle."""
    rises = measure.edges(t, v, vdd / 2, rising=True)
    if len(rises) < MEASURED + 5:
        raise spice.BenchError(f"only {len(rises)} rising CKV edges in {t[-1] * 1e9:.0f} ns (ring not running?)")
    f = measure.frequency(rises[-(MEASURED + 1):])
    steps = np.median(np.diff(t))
    if 1 / f < 50 * steps:
        raise spice.BenchError(f"{f / 1e9:.3f} GHz has fewer than 50 time steps a cycle")
    return f


def deck(vdd, band=31, stop=STOP):
    """A band through the logic's drivers, VCTRL at VDD - 0.4 V, IREF from an ideal 10 uA source into
    one unit diode, CKV into its stand-in load; the ring is kicked from two opposite nodes."""
    bits = "\n".join(f"VB{b} bits{b} 0 {vdd if band >> b & 1 else 0}\nxdb{b} bits{b} b{b} vdd 0 ctl_drv"
                      for b in range(5))
    return (spice.deck_head(f"plumsa ring band {band}") + spice.drivers() + f"""VDD vdd 0 {vdd}
{bits}
VCT vctl 0 {vdd - 0.4:.4f}
IREF vdd iref 10u
XDI iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco vctl b4 b3 b2 b1 b0 iref ckv vdd 0 vco
CL ckv 0 {CKV_LOAD}
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}
.control
echo progress ring: band {band}, transient of {stop * 1e9:.0f} ns
tran {STEP} {stop}
wrdata ring{band}.txt v(ckv)
quit
.endc
.end
""")


def main():
    c = spice.corner()
    with open(spice.env("NETLIST")) as f:
        kind = netlist_kind(f.read())
    print(f"ring {c['name']}: the vco is the {kind}")
    spice.run(deck(c["vdd"]), "ring")
    t, (v,) = spice.wrdata(os.path.join(spice.run_dir(), "ring31.txt"))
    f = top_frequency(t, v, c["vdd"])

    # band 0 at the same VCTRL, for the extraction's slow-down at both ends of the DAC
    spice.run(deck(c["vdd"], 0, STOP_BAND0), "ring_band0")
    t, (v,) = spice.wrdata(os.path.join(spice.run_dir(), "ring0.txt"))
    f0 = top_frequency(t, v, c["vdd"])

    spice.note(f"from the {kind}, VCTRL {c['vdd'] - 0.4:.3f} V, {c['name']}: f_high_ghz band 31, f_band0_ghz band 0")
    spice.figure("f_high_ghz", f / 1e9)
    spice.figure("f_band0_ghz", f0 / 1e9)


if __name__ == "__main__":
    spice.main(main)
