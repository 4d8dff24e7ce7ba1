"""plumsa bench decks: runner, measure parser, figures"""
import os
import re
import resource
import subprocess
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(RuntimeError):
    pass


def env(name):
    """A SIGNOFF_* variable; a bench run outside signoff cannot run."""
    v = os.environ.get("SIGNOFF_" + name)
    if v is None or v == "":
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return v


def corner():
    """The corner as signoff gives it: name, process, supply (V), temperature (C)."""
    return dict(name=env("CORNER"), process=env("PROCESS"),
                vdd=float(env("VDD")), temp=float(env("TEMP")))


def netlists():
    """How this run's netlist holds the blocks: the vco as Magic's extraction, the project's merged
    extraction or the schematic (with or without wire loads), every other block as its schematic."""
    import ring
    with open(env("NETLIST")) as f:
        kind = ring.netlist_kind(f.read())
    return f"the vco from its {kind}, the other blocks from their schematics (transistors with wire loads)"


# ---------------------------------------------------------------- netlist

def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise BenchError("netlist: continuation before any line")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """Ports and element lines of subcircuit name in a netlist's text."""
    lines = logical_lines(text)
    for i, line in enumerate(lines):
        t = line.split()
        if t[0].lower() == ".subckt" and t[1].lower() == name.lower():
            ports = [p for p in t[2:] if "=" not in p]
            body = []
            for b in lines[i + 1:]:
                if b.split()[0].lower() == ".ends":
                    return ports, body
                body.append(b)
            raise BenchError(f"netlist: subcircuit {name} has no .ends")
    raise BenchError(f"netlist: no subcircuit {name}")


def run_dir():
    d = env("DIR")
    os.makedirs(d, exist_ok=True)
    return d


def deck_head(title, temp=None):
    """Title line, the corner header, the listed cells and one-thread options.

    temp overrides the corner's temperature (for the osc bench's -40/27/125 C)."""
    lines = [f"* {title}",
             f".include {env('HEADER')}",
             f".include {env('NETLIST')}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(".option method=trap")
    return "\n".join(lines) + "\n"


KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_4"]


def drivers():
    """Deck lines for the bench drivers of benches/drive.spice and the kit's
    standard cells under them, copied from the PDK's netlist at run time."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the kit's standard cells can't be found")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BenchError(f"kit cell netlist missing: {path}") from e
    out = []
    for cell in KIT_CELLS:
        m = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M | re.I)
        if not m:
            raise BenchError(f"{cell} not in {path}")
        out.append(m.group(0))
    out.append(f".include {os.path.join(ROOT, 'benches', 'drive.spice')}")
    return "\n".join(out) + "\n"


def run(deck, name, timeout=3600):
    """Write deck to <run folder>/<name>.sp, run ngspice in batch, return the log.

    The deck's .control block must end in quit. A line the deck echoes as `progress TEXT` is
    printed as TEXT while the run goes on. Raises on a non-zero exit, on an ngspice error line,
    or on a time-out (a check that can't run fails)."""
    d = run_dir()
    sp = os.path.join(d, name + ".sp")
    log = os.path.join(d, name + ".log")
    with open(sp, "w") as f:
        f.write(deck)
    init = os.path.join(d, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as f:
            f.write("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    try:
        p = subprocess.Popen(["ngspice", "-b", sp], cwd=d, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        raise BenchError(f"ngspice {name} could not start: {e}") from e

    # stream the log, echo progress, stop the run at the time-out
    timer = threading.Timer(timeout, p.kill)
    timer.start()
    lines = []
    try:
        for line in p.stdout:
            lines.append(line)
            if line.startswith("progress "):
                print(line[len("progress "):].rstrip().replace("=", ":"))
                sys.stdout.flush()
        code = p.wait()
    finally:
        expired = not timer.is_alive()
        timer.cancel()
        p.stdout.close()
    text = "".join(lines)
    with open(log, "w") as f:
        f.write(text)
    if expired:
        raise BenchError(f"ngspice {name} timed out after {timeout} s; see {log}")
    check_log(text, code, name, log)
    return text


_FAILED = re.compile(r"^\s*(Error|error:|ERROR)|simulation\(s\) aborted|Timestep too small"
                     r"|doAnalyses: TRAN:|d_cosim failed to load")


def check_log(text, returncode, name, log="the log"):
    """Raise on a non-zero exit or on any ngspice failure line in a run's log."""
    bad = [line for line in text.splitlines() if _FAILED.search(line)]
    if returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or text[-800:]
        raise BenchError(f"ngspice {name} failed (exit {returncode}); see {log}:\n{tail}")


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


def measures(log, names):
    """Values of the named .meas/meas results in a log; a missing one raises."""
    found = {}
    for line in log.splitlines():
        m = _MEAS.match(line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    out = {}
    for n in names:
        if n.lower() not in found:
            raise BenchError(f"measure {n} failed or is missing")
        out[n] = found[n.lower()]
    return out


def wrdata(path):
    """Columns of an ngspice wrdata file (x, y pairs per vector) as arrays:
    returns t and a list of the y columns."""
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 2:
        raise BenchError(f"{path}: no data")
    t = a[:, 0]
    ys = [a[:, i] for i in range(1, a.shape[1], 2)]
    return t, ys


# Older benches read edges here; measure.edges is the one definition.
crossings = measure.edges


def figure(name, value):
    """Print one figure for signoff. Prints nothing else in that form."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def note(text):
    """A line for the log that signoff does not read as a figure."""
    print("# " + text.replace("=", ":"))
    sys.stdout.flush()


def cpu_note():
    """Note the CPU seconds of the bench and its simulations so far (the README's CPU table)."""
    own, child = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime
    print(f"# bench CPU: {total:.1f} s, the bench and its simulations")
    sys.stdout.flush()


def main(fn):
    """Run a bench's main, turning any failure into a message and exit 1."""
    try:
        fn()
    except (BenchError, measure.MeasureError) as e:
        print(f"bench failed: {e}".replace("=", ":"), file=sys.stderr)
        cpu_note()
        sys.exit(1)
    cpu_note()
