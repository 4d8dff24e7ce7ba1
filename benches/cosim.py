"""Builds the co-simulated Verilog of a bench into its run folder, every run (no cache).

logic_model(params) compiles rtl/*.sv with Icarus (iverilog -g2012, top pll_cosim, the
wrapper's build parameters from the dict) into <run folder>/cosim/pll_cosim.vvp and returns the d_cosim .model line
(model name pll_logic_sim) that runs it through ngspice's ivlng shim.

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


def _run(cmd, cwd, what, timeout=600):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    log = os.path.join(cwd, what + ".build.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + (p.stdout or "") + (p.stderr or ""))
    if p.returncode != 0:
        raise spice.BenchError(f"{what} build failed (exit {p.returncode}); see {log}:\n"
                               + ((p.stderr or "") + (p.stdout or ""))[-800:])
    return (p.stdout or "") + (p.stderr or "")


def logic_model(params, delay="100p"):
    """Compile the logic wrapper with its build parameters; return the d_cosim .model line."""
    d = _build_dir()
    vvp = os.path.join(d, "pll_cosim.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    srcs = sorted(glob.glob(os.path.join(spice.ROOT, "rtl", "*.sv")))
    if not srcs:
        raise spice.BenchError("no rtl/*.sv to build")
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


def check_log(text):
    """Raise if a d_cosim library failed to load or the co-simulation complained."""
    for bad in ("d_cosim failed", "Cannot open shared library", "can not be reused",
                "Icarus shim failed", "time reversal", "Duplicate value"):
        if bad in text:
            raise spice.BenchError(f"co-simulation failed: '{bad}' in the ngspice log")
