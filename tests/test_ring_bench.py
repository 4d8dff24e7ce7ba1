"""plumsa tests of the ring bench"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

ERRORS = (spice.BenchError, measure.MeasureError)

VDD = 1.8
T = np.arange(0, 20e-9, 4e-12)

SCHEMATIC = """* The cells of bench ring
* vco
.subckt vco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS
XPS1 sp1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15
Cwl1 n1 VSS 22f
.ends vco
"""
EXTRACTED = """* The cells of bench ring
* vco, extracted by Magic
.subckt vco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS
X0 d0 irefn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
Cw0 BAND0 BAND1 1.2e-14
.ends
"""


def square(freq, duty=0.5):
    return VDD * ((T * freq) % 1.0 < duty)


def close(a, b, tol=1e-3):
    return abs(a / b - 1) < tol


def main():
    c = Checks("ring bench")
    c.check("1.5 GHz square reads 1.5 GHz", close(ring.top_frequency(T, square(1.5e9), VDD), 1.5e9))
    c.check("1.0 GHz square reads 1.0 GHz, not twice", close(ring.top_frequency(T, square(1.0e9), VDD), 1.0e9))
    c.check("duty 30% does not move the frequency", close(ring.top_frequency(T, square(1.2e9, 0.3), VDD), 1.2e9))
    late = np.where(T > 8e-9, square(2e9), square(1e9))
    c.check("only the last cycles count: 1 GHz, then 2 GHz, reads 2 GHz",
            close(ring.top_frequency(T, late, VDD), 2e9))
    c.raises("a stopped ring fails", lambda: ring.top_frequency(T, np.full_like(T, VDD), VDD), ERRORS)
    c.raises("a swing that never reaches VDD/2 fails", lambda: ring.top_frequency(T, 0.4 * square(1e9), VDD), ERRORS)
    coarse = np.arange(0, 20e-9, 20e-12)
    c.raises("fewer than 50 steps a cycle fails",
             lambda: ring.top_frequency(coarse, VDD * ((coarse * 1.5e9) % 1 < 0.5), VDD), ERRORS)
    c.check("extraction is named", ring.netlist_kind(EXTRACTED) == "extracted layout")
    merged = EXTRACTED.replace("extracted by Magic", "extracted by the project")
    c.check("merged extraction is named",
            ring.netlist_kind(merged) == "extracted layout with parallel fingers merged")
    c.check("no name holds a comma, since band maps carry it in a one-field comment row",
            all("," not in ring.netlist_kind(t) for t in (EXTRACTED, merged, SCHEMATIC)))
    c.check("schematic with wire loads is named", ring.netlist_kind(SCHEMATIC) == "schematic with wire loads")
    bare = SCHEMATIC.replace("Cwl1 n1 VSS 22f\n", "")
    c.check("schematic without wire loads is named", ring.netlist_kind(bare) == "schematic without wire loads")
    c.raises("a netlist with no vco fails", lambda: ring.netlist_kind("* nothing\n.subckt div A B\n.ends\n"), ERRORS)
    garbled = SCHEMATIC.replace("XPS1", "XQQ9")
    c.raises("a vco of unknown origin fails", lambda: ring.netlist_kind(garbled), ERRORS)
    c.finish()


if __name__ == "__main__":
    main()
