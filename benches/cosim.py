"""Builds the co-simulated Verilog of a bench into its run folder, every run (no cache).

logic_model(...) compiles rtl/*.sv with Icarus (iverilog -g2012, top pll_cosim, the register
block's reset values as parameters) into <run folder>/cosim/pll_cosim.vvp and returns the d_cosim
.model line (model name pll_logic_sim) that runs it through ngspice's ivlng shim. The wrapper's
vectors are din = [REF FB RST_N UP DN VHI VLO ACK RLOST] and dout = [BAND4..BAND0 ICP3..ICP0 FRZ
PRE1 PRE0 SEL RSTREF RSTCKV POR P3..P0 LOCK IRQ].

ringdiv_model() builds benches/behav/ringdiv_count.sv, the cycle boundaries of the settling run's
behavioural ring and divider, the same way into <run folder>/cosim/ringdiv/ringdiv_count.so and
returns its .model line (ringdiv_sim).

div_model() builds benches/behav/div_behav.sv, the behavioural divider, with Verilator through
ngspice's vlnggen script into <run folder>/cosim/div_behav.so and returns its .model line
(div_behav_sim). Icarus holds one simulation a process ("This VVP simulation has already run
and can not be reused"), so the second co-simulation is Verilator's.

Both raise spice.BenchError when a build fails. check_log(text) raises when a run's log shows
that a d_cosim library did not load: ngspice then carries on with the logic doing nothing and
exits 0.
"""
import glob
import os
import shutil
import subprocess

import spice

VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"


def _build_dir():
    d = os.path.join(spice.run_dir(), "cosim")
    os.makedirs(d, exist_ok=True)
    return d


def _run(cmd, cwd, what, timeout=600, env=None):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)
    log = os.path.join(cwd, what + ".build.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + (p.stdout or "") + (p.stderr or ""))
    if p.returncode != 0:
        raise spice.BenchError(f"{what} build failed (exit {p.returncode}); see {log}:\n"
                               + ((p.stderr or "") + (p.stdout or ""))[-800:])
    return (p.stdout or "") + (p.stderr or "")


def logic_model(nint=10, frac=0, force_band=0, band=16, icp_auto=1, icp=7, bias_wait=64,
                delay="100p"):
    """Compile the logic wrapper with these register reset values; return the d_cosim .model line."""
    d = _build_dir()
    vvp = os.path.join(d, "pll_cosim.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    srcs = sorted(glob.glob(os.path.join(spice.ROOT, "rtl", "*.sv")))
    if not srcs:
        raise spice.BenchError("no rtl/*.sv to build")
    params = dict(NINT=nint, FRAC=frac, FORCE_BAND=force_band, BAND=band, ICP_AUTO=icp_auto,
                  ICP=icp, BIAS_WAIT=bias_wait)
    limits = dict(NINT=(6, 10), FRAC=(0, 65535), FORCE_BAND=(0, 1), BAND=(0, 31), ICP_AUTO=(0, 1),
                  ICP=(0, 15), BIAS_WAIT=(0, 255))
    for k, v in params.items():
        lo, hi = limits[k]
        if int(v) != v or not lo <= v <= hi:
            raise spice.BenchError(f"logic reset value {k} = {v} is outside {lo}..{hi}")
    if nint == 10 and frac != 0:
        raise spice.BenchError("logic reset value N = 10 + F/65536 is above 10.0")
    cmd = ["iverilog", "-g2012", "-Wall", "-s", "pll_cosim", "-o", vvp]
    cmd += [f"-Ppll_cosim.{k}={int(v)}" for k, v in params.items()]
    cmd += srcs
    _run(cmd, d, "pll_cosim")
    if not os.path.exists(vvp):
        raise spice.BenchError(f"iverilog wrote no {vvp}")
    return (f'.model pll_logic_sim d_cosim simulation="ivlng" sim_args=["{vvp}"] '
            f'delay={delay} irreversible=1')


def div_model(delay="20p"):
    """Build the behavioural divider with vlnggen (Verilator); return its .model line."""
    d = os.path.join(_build_dir(), "div")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    # vlnggen takes only *.v sources and names the library after the first one
    shutil.copy(os.path.join(spice.ROOT, "benches", "behav", "div_behav.sv"),
                os.path.join(d, "div_behav.v"))
    out = _run(["ngspice", "-b", VLNGGEN, "div_behav.v"], d, "div_behav")
    so = os.path.join(d, "div_behav.so")
    if not os.path.exists(so):       # vlnggen quits with status 0 when Verilator fails
        raise spice.BenchError(f"vlnggen built no {so}:\n{out[-800:]}")
    return (f'.model div_behav_sim d_cosim simulation="{so}" delay={delay} '
            f'irreversible=2')


def ringdiv_model(delay="20p"):
    """Build the behavioural ring and divider's counting module with vlnggen; return its .model line."""
    d = os.path.join(_build_dir(), "ringdiv")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    shutil.copy(os.path.join(spice.ROOT, "benches", "behav", "ringdiv_count.sv"),
                os.path.join(d, "ringdiv_count.v"))
    # Build without optimisation: the counter runs once an FB edge, and Verilator's own library
    # took most of a 28 s build at -Os.
    env = dict(os.environ, MAKEFLAGS="OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0")
    out = _run(["ngspice", "-b", VLNGGEN, "ringdiv_count.v"], d, "ringdiv_count", env=env)
    so = os.path.join(d, "ringdiv_count.so")
    if not os.path.exists(so):       # vlnggen quits with status 0 when Verilator fails
        raise spice.BenchError(f"vlnggen built no {so}:\n{out[-800:]}")
    return (f'.model ringdiv_sim d_cosim simulation="{so}" delay={delay} '
            f'irreversible=2')


def check_log(text):
    """Raise if a d_cosim library failed to load or the co-simulation complained."""
    for bad in ("d_cosim failed", "Cannot open shared library", "can not be reused",
                "Icarus shim failed", "time reversal", "Duplicate value"):
        if bad in text:
            raise spice.BenchError(f"co-simulation failed: '{bad}' in the ngspice log")
