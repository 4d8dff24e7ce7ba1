"""plumsa whole-loop decks with the co-simulated logic"""
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FREF = 100e6

# logic wrapper rtl/pll_cosim.sv: din and dout, most significant bit first, as deck nodes
LOGIC_IN = ["REF_IN", "FB", "RSTN", "UP", "DN", "VHI", "VLO", "ACK", "RLOST"]
LOGIC_OUT = ["BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "ICP3", "ICP2", "ICP1", "ICP0", "FRZ",
             "PRE1", "PRE0", "SEL", "RSTREF", "RSTCKV", "POR", "P3", "P2", "P1", "P0", "LOCK", "IRQ"]

# top blocks/pll.spice, ports in order
TOP_PORTS = ["REF_IN", "CLK_OUT", "BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "ICP3", "ICP2",
             "ICP1", "ICP0", "FRZ", "PRE1", "PRE0", "P3", "P2", "P1", "P0", "SEL", "RSTREF",
             "RSTCKV", "POR", "FB", "UP", "DN", "VHI", "VLO", "ACK", "RLOST", "VCTRL", "CKV",
             "VDD", "VSS"]

# Logic outputs that drive a block pin through a kit buffer. POR is left out: the mux takes the
# chip's reset pin itself (high from t = 0), since the logic's copy comes after its bridge, too late
# for the flops' power-up state. LOCK and IRQ are pins of the logic alone.
DRIVEN = [p for p in LOGIC_OUT if p in TOP_PORTS and p != "POR"]

# Loop tolerances: KLU, reltol 3e-3 and trtol 10 halve the run against the defaults; device bypass
# stays off because it let the ring's bias line drift by a millivolt, which moved the ring by up
# to 0.5% in the loop investigation. With any XSPICE device in a deck ngspice lowers trtol to 1
# unless xtrtol is set, so xtrtol carries the same 10 into the co-simulated decks.
OPTIONS = ".option klu reltol=3e-3 trtol=10 xtrtol=10 bypass=0"

STEPS = 50                  # time steps a CKV cycle
REF_EDGE = 100e-12          # source edge into the reference buffer
RESET_EDGE = 200e-12


def top_path():
    return os.path.join(spice.ROOT, "blocks", "pll.spice")


def top_ports():
    """Port list of blocks/pll.spice; it must be the contract's."""
    with open(top_path()) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+pll\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not m:
        raise spice.BenchError("blocks/pll.spice has no .subckt pll")
    ports = m.group(1).replace("\n+", " ").split()
    if [p.upper() for p in ports] != TOP_PORTS:
        raise spice.BenchError("blocks/pll.spice ports differ from the contract: " + " ".join(ports))
    return text


def filter_zero_node():
    """The top's node between the filter's R and C1 (lf port VZ), as a deck node name."""
    for line in top_ports().splitlines():
        tok = line.split()
        if len(tok) == 5 and tok[0].lower().startswith("x") and tok[-1].lower() == "lf":
            return "xpll." + tok[2].lower()
    raise spice.BenchError("blocks/pll.spice has no lf instance with a VZ port")


def square_pwl(rises, falls, vdd, edge=REF_EDGE, end=None):
    """PWL points of a clock from its rising and falling edge times (edge centres), low before the
    first edge. Edges must alternate."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 0
    points = [(0.0, 0.0)]
    for t, to in events:
        if to == level:
            raise spice.BenchError(f"reference edges do not alternate at {t:.4g} s")
        if t - edge / 2 <= points[-1][0]:
            raise spice.BenchError(f"reference edges closer than {edge:.3g} s at {t:.4g} s")
        points += [(t - edge / 2, level * vdd), (t + edge / 2, to * vdd)]
        level = to
    if end is not None and end > points[-1][0]:
        points.append((end, level * vdd))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def ref_edges(first_rise, stop, period=1 / FREF, stop_high=None, step_at=None, step_period=None):
    """Rising and falling edges of a 50% reference from first_rise until stop.

    stop_high None runs to stop; True ends on a rising edge (REF stays high), False on a falling
    edge (REF stays low), the last edge being the last one before stop. From the first rising edge
    at or after step_at the period is step_period (a reference frequency step)."""
    rises, falls = [], []
    t, p = first_rise, period
    while t < stop:
        if step_at is not None and t >= step_at:
            p = step_period
        rises.append(t)
        if t + p / 2 < stop:
            falls.append(t + p / 2)
        t += p
    if stop_high is True and falls and falls[-1] > rises[-1]:
        falls.pop()
    if stop_high is False and rises[-1] > falls[-1]:
        rises.pop()
    return rises, falls


def deck(title, vdd, logic_model, ref, t_release, tstop, tstep, vctrl0, vz0, saves, control=""):
    """Whole-loop deck: every block through blocks/pll.spice, the logic through d_cosim.

    ref is (rises, falls) of REF_IN's source; the reset pin rises at t_release. VCTRL and the
    filter's zero node start at vctrl0 and vz0. saves lists the vectors written to loop.txt in the
    run folder; control is ngspice control lines run after the transient."""
    top_ports()
    vz_node = filter_zero_node()
    rises, falls = ref
    bridge_in = ["d_" + p.lower() for p in LOGIC_IN]
    bridge_out = ["q_" + p.lower() for p in LOGIC_OUT]
    logic_pins = ["L_" + p for p in LOGIC_OUT]
    drive = "".join(f"xd{p} L_{p} {p} VDD 0 ctl_drv\n" for p in DRIVEN)
    ports = " ".join("0" if p == "VSS" else p for p in TOP_PORTS)
    # Transistor latches and rings solve to their metastable mid-point in the operating point, and
    # an adc_bridge at exactly its threshold never settles: pin each block output that reaches a
    # bridge or a ring.
    pinned = ["UP", "DN", "FB", "VHI", "VLO", "ACK", "RLOST", "CKV", "CLK_OUT"]
    ics = " ".join(f"v({n})=0" for n in pinned)
    out = os.path.join(spice.run_dir(), "loop.txt")
    return f"""* {title}
.include {spice.env('HEADER')}
.include {spice.env('NETLIST')}
.option method=trap
{OPTIONS}
{spice.drivers()}.include {top_path()}
{logic_model}

Vdd VDD 0 {vdd}

* reference through the crystal oscillator's buffer
Vref REF_SRC 0 PWL({square_pwl(rises, falls, vdd, end=tstop)})
xdref REF_SRC REF_IN VDD 0 ref_drv

* reset pin: the logic's RST_N, and the mux's POR from t = 0
Vrst RSTN 0 PWL(0 0 {t_release:.6e} 0 {t_release + RESET_EDGE:.6e} {vdd})
Vpor POR_SRC 0 PWL(0 {vdd} {t_release:.6e} {vdd} {t_release + RESET_EDGE:.6e} 0)
xdPOR POR_SRC POR VDD 0 ctl_drv

* logic controls through kit buffers
{drive}
xpll {ports} pll
Cload CLK_OUT 0 1p

* logic: one input and one output vector
alg_in [{' '.join(LOGIC_IN)}] [{' '.join(bridge_in)}] lg_in
.model lg_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p
alogic [{' '.join(bridge_in)}]
+ [{' '.join(bridge_out)}]
+ pll_logic_sim
alg_out [{' '.join(bridge_out)}]
+ [{' '.join(logic_pins)}]
+ lg_out
.model lg_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise=50p t_fall=50p

.ic v(VCTRL)={vctrl0:.4f} v({vz_node})={vz0:.4f}
.ic {ics}
.save {' '.join(f'v({s})' for s in saves)}
.control
tran {tstep:.4e} {tstop:.6e} 0 {tstep:.4e}
wrdata {out} {' '.join(f'v({s})' for s in saves)}
{control}quit
.endc
.end
"""


# Controls that reach a block when the mux is left out; RSTREF, RSTCKV and POR reach only the
# mux, LOCK and IRQ only the chip's pins, so they are watched as L_<name>.
SPLIT_CONTROLS = ["BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "ICP3", "ICP2", "ICP1", "ICP0", "FRZ",
                  "PRE1", "PRE0", "SEL", "P3", "P2", "P1", "P0"]


def split_deck(title, vdd, logic_model, ref, t_release, tstop, tstep, vctrl0, vz0, saves, loads):
    """The whole loop without the mux: bias, detector, pump, filter, ring and divider in
    transistors as blocks/pll.spice wires them, the logic through d_cosim with every control
    through its own output inverter (ctl_inv), and the mux's ACK behavioural (ack_behav). loads
    gives the mux's measured input loads on CKV and REF_IN (F), which stand in for it."""
    rises, falls = ref
    watched = [p for p in LOGIC_OUT if p not in SPLIT_CONTROLS]
    bridge_in = ["d_" + p.lower() for p in LOGIC_IN]
    drive = "".join(f"xd{p} LB_{p} {p} VDL 0 ctl_inv\n" for p in SPLIT_CONTROLS)
    ics = " ".join(f"v({n})=0" for n in ["UP", "DN", "FB", "VHI", "VLO", "RLOST", "CKV"])
    out = os.path.join(spice.run_dir(), "loop.txt")
    return f"""* {title}
.include {spice.env('HEADER')}
.include {spice.env('NETLIST')}
.option method=trap
{OPTIONS}
{spice.drivers()}.include {os.path.join(spice.ROOT, 'benches', 'behav', 'ack_behav.spice')}
{logic_model}

Vdd VDD 0 {vdd}
Vdl VDL 0 {vdd}

* reference through the crystal oscillator's buffer
Vref REF_SRC 0 PWL({square_pwl(rises, falls, vdd, end=tstop)})
xdref REF_SRC REF_IN VDL 0 ref_drv

* reset pin
Vrst RSTN 0 PWL(0 0 {t_release:.6e} 0 {t_release + RESET_EDGE:.6e} {vdd})

* logic controls through the logic's output inverters (their own supply, VDL)
{drive}
* every block but the mux in transistors
xbias IREF_CP IREF_VCO VDD 0 bias
xpfd REF_IN FB UP UPB DN DNB RLOST VDD 0 pfd
xcp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF_CP VCTRL VZ VHI VLO VDD 0 cp
xlf VCTRL VZ 0 lf
xvco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF_VCO CKV VDD 0 vco
xdiv CKV P3 P2 P1 P0 FB VDD 0 div

* the mux: its measured input loads, and ACK behavioural
Cmux_ckv CKV 0 {loads['ckv']:.4g}
Cmux_ref REF_IN 0 {loads['ref']:.4g}
xack SEL REF_IN FB ACK VDD 0 ack_behav

* logic: one input and one output vector
alg_in [{' '.join(LOGIC_IN)}] [{' '.join(bridge_in)}] lg_in
.model lg_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p
alogic [{' '.join(bridge_in)}]
+ [{' '.join('q_' + p.lower() for p in LOGIC_OUT)}]
+ pll_logic_sim
* An output the logic has not set yet (unknown until REF's first edge) is a low control, as in
* the loop bench's settling run
alg_inv [{' '.join('q_' + p.lower() for p in SPLIT_CONTROLS)}]
+ [{' '.join('LB_' + p for p in SPLIT_CONTROLS)}]
+ lg_inv
.model lg_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=50p t_fall=50p
alg_obs [{' '.join('q_' + p.lower() for p in watched)}]
+ [{' '.join('L_' + p for p in watched)}]
+ lg_obs
.model lg_obs dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

.ic v(VCTRL)={vctrl0:.4f} v(VZ)={vz0:.4f}
.ic {ics}
.save {' '.join(f'v({s})' for s in saves)}
.control
tran {tstep:.4e} {tstop:.6e} 0 {tstep:.4e}
wrdata {out} {' '.join(f'v({s})' for s in saves)}
quit
.endc
.end
"""


def mux_load_deck(title, vdd, fclk, path):
    """The mux alone as before lock (its controls low), CKV from the ring's restorer stages at
    fclk and REF_IN from the reference buffer, each through a 0 V source; writes time, the two
    pin currents and the two pins to path."""
    period = 1 / fclk
    statics = "".join(f"V{n}b {n}B 0 {vdd}\nxd{n} {n}B {n} VDD 0 ctl_inv\n"
                      for n in ("SEL", "RSTREF", "RSTCKV", "POR"))
    return f"""* {title}
.include {spice.env('HEADER')}
.include {spice.env('NETLIST')}
.option method=trap
{OPTIONS}
{spice.drivers()}
Vdd VDD 0 {vdd}
Vck CK_SRC 0 PULSE(0 {vdd} 0 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})
xdck CK_SRC CKV_D VDD 0 ckv_drv
Vsck CKV_D CKV 0
Vref REF_SRC 0 PULSE(0 {vdd} 2n {REF_EDGE:.4g} {REF_EDGE:.4g} 4.9n 10n)
xdref REF_SRC REF_D VDD 0 ref_drv
Vsref REF_D REF_IN 0
{statics}xmux REF_IN CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD 0 mux
Cload CLK_OUT 0 1p
.ic v(ACK)=0 v(CLK_OUT)=0
.control
tran 5p 16n 0 5p
wrdata {path} i(Vsck) i(Vsref) v(CKV) v(REF_IN)
quit
.endc
.end
"""


def edge_charge(t, current, wave, level, half_window, skip=2):
    """Mean charge into a pin over +-half_window about each rising edge of its wave (the first
    skip edges left out); over a full swing the pin's load is this charge over the supply."""
    rising = spice.crossings(t, wave, level, rising=True)
    rising = rising[(rising - half_window > t[0]) & (rising + half_window < t[-1])][skip:]
    if rising.size == 0:
        raise spice.BenchError("no whole rising edge to take a pin's charge from")
    charge = []
    for e in rising:
        inside = (t >= e - half_window) & (t <= e + half_window)
        x, y = t[inside], current[inside]
        charge.append(float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))
    return float(np.mean(charge))


def ring_deck(title, vdd, band, vctrl, modulus, settle=8e-9, span=25e-9):
    """The ring with its bias, loaded by the divider (at modulus) and the mux as in the loop, at one
    band and a fixed VCTRL; CKV's period from its 1st to 5th rising edge after settle."""
    bits = "".join(f"Vb{k} B{k}_S 0 {vdd if (band >> k) & 1 else 0}\nxdb{k} B{k}_S B{k} VDD 0 ctl_drv\n"
                   for k in (4, 3, 2, 1, 0))
    pbits = "".join(f"Vp{k} P{k} 0 {vdd if (modulus >> k) & 1 else 0}\n" for k in (3, 2, 1, 0))
    return f"""* {title}
.include {spice.env('HEADER')}
.include {spice.env('NETLIST')}
.option method=trap
{OPTIONS}
{spice.drivers()}
Vdd VDD 0 {vdd}
Vc VC 0 {vctrl:.4f}
{bits}{pbits}Vpor POR 0 {vdd}
xbias IRCP IRV VDD 0 bias
xvco VC B4 B3 B2 B1 B0 IRV CKV VDD 0 vco
xdiv CKV P3 P2 P1 P0 FB VDD 0 div
xmux 0 CKV 0 0 0 POR ACK CLK_OUT VDD 0 mux
Cload CLK_OUT 0 1p
.ic v(CKV)=0 v(FB)=0 v(CLK_OUT)=0
.save v(ckv)
.control
tran 20p {settle + span:.4e} 0 20p
meas tran ta when v(ckv)={vdd / 2:.4g} rise=1 td={settle:.4e}
meas tran tb when v(ckv)={vdd / 2:.4g} rise=5 td={settle:.4e}
quit
.endc
.end
"""


class Runner:
    """Runs a bench's decks one at a time and keeps their ngspice CPU seconds."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.cpu = 0.0

    def run(self, text, name, timeout):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spice.run(text, name, timeout=timeout)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu += used
        progress(f"{self.prefix}: {name} took {used:.0f} CPU s")
        return log


def progress(text):
    print(text.replace("=", ":"), flush=True)


class Ring:
    """Short ring runs at one corner: frequency at a band and VCTRL, with the loop's loads."""

    def __init__(self, runner, vdd, modulus):
        self.runner, self.vdd, self.modulus = runner, vdd, modulus
        self.known = {}

    def freq(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.known:
            name = f"ring_b{band}_{int(round(vctrl * 1e4))}"
            log = self.runner.run(ring_deck(f"plumsa ring, band {band}, VCTRL {vctrl:.4f} V", self.vdd,
                                            band, vctrl, self.modulus), name, timeout=900)
            m = spice.measures(log, ["ta", "tb"])
            if not m["tb"] > m["ta"] > 0:
                raise spice.BenchError(f"ring band {band}: no edges")
            self.known[key] = 4.0 / (m["tb"] - m["ta"])
            progress(f"{self.runner.prefix}: band {band} of 32 at {vctrl:.3f} V: "
                     f"{self.known[key] / 1e6:.1f} MHz")
        return self.known[key]

    def band_nearest(self, target):
        """Band nearest target at mid-supply: bisection for the lowest band at or above it, then
        the nearer of it and its lower neighbour."""
        mid = self.vdd / 2
        low, high = 0, 31
        while low < high:
            b = (low + high) // 2
            if self.freq(b, mid) >= target:
                high = b
            else:
                low = b + 1
        pair = [b for b in (low - 1, low) if 0 <= b <= 31]
        return min(pair, key=lambda b: abs(self.freq(b, mid) - target))

    def gain(self, band, rise=0.4):
        """Frequency gained from mid-supply to mid + rise over rise (Hz/V), as the logic's gain
        count sees it with PRE at mid + 0.4 V."""
        mid = self.vdd / 2
        return (self.freq(band, mid + rise) - self.freq(band, mid)) / rise
