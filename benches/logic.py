"""Bench logic: the logic's own bench around the loop model, and its reset test.

The Verilator harness (benches/logic/) closes the logic's loops around a behavioural loop built from
the osc bench's band maps in tests/cases/logic/, runs every case of tests/cases/logic/cases.txt and
prints one line a case. The Icarus reset test (benches/logic/reset_test.sv) holds reset with X on
every input that may be X and every clock running, releases it, and counts the output bits of
pll_logic and pll_cosim that are ever X or Z while reset is held (from its fifth REF rising edge on)
or after release.

Figures:
  failures        failed cases not on tests/cases/logic/misses.txt
  listed_misses   failed cases on that list, each with its reason
  reset_unknown   output bits found X or Z while reset is held or after it
Everything is built in the run folder ($SIGNOFF_DIR) on every run. A build failure, a crash or a
missing case file fails the bench.
"""
import glob
import os
import resource
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.join(ROOT, "benches", "logic")
CASES = os.path.join(ROOT, "tests", "cases", "logic")


class BenchError(RuntimeError):
    pass


def say(text):
    print("logic: " + text.replace("=", ":"))
    sys.stdout.flush()


def run(cmd, cwd, log, timeout):
    start = time.process_time()
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"{cmd[0]} timed out after {timeout} s") from e
    text = (p.stdout or "") + (p.stderr or "")
    with open(os.path.join(cwd, log), "w") as f:
        f.write(" ".join(cmd) + "\n" + text)
    if p.returncode != 0:
        raise BenchError(f"{cmd[0]} failed (exit {p.returncode}); see {os.path.join(cwd, log)}:\n"
                         + text[-1500:].replace("=", ":"))
    return p.stdout or "", p.stderr or ""


def sources():
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise BenchError("no rtl/*.sv")
    return rtl


def build_bench(d):
    obj = os.path.join(d, "obj_dir")
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wno-fatal", "-O3",
           "--top-module", "bench_top", "--Mdir", obj, "-o", "logic_bench",
           "-CFLAGS", f"-O2 -std=c++17 -I{HERE}",
           os.path.join(HERE, "bench_top.sv")] + sources() + [
           os.path.join(HERE, "loop_model.cpp"), os.path.join(HERE, "logic_bench.cpp")]
    run(cmd, d, "verilator.log", 900)
    exe = os.path.join(obj, "logic_bench")
    if not os.path.exists(exe):
        raise BenchError("verilator built no logic_bench")
    return exe


def run_bench(exe, d):
    for name in ("cases.txt", "misses.txt"):
        if not os.path.exists(os.path.join(CASES, name)):
            raise BenchError(f"missing tests/cases/logic/{name}")
    out, err = run([exe, CASES], d, "logic_bench.log", 900)
    figures = {}
    for line in out.splitlines():
        m = re.match(r"^(failures|listed_misses) = (\d+)$", line)
        if m:
            figures[m.group(1)] = int(m.group(2))
        else:
            print(line.replace("=", ":") if " = " in line else line)
    sys.stdout.flush()
    if set(figures) != {"failures", "listed_misses"}:
        raise BenchError("the logic bench printed no count of failures")
    return figures


def run_reset_test(d):
    vvp = os.path.join(d, "reset_test.vvp")
    run(["iverilog", "-g2012", "-o", vvp, "-s", "reset_test",
         os.path.join(HERE, "reset_test.sv")] + sources(), d, "iverilog.log", 300)
    out, _ = run(["vvp", "-n", vvp], d, "reset_test.log", 300)
    unknown = None
    for line in out.splitlines():
        m = re.match(r"^reset test: (\d+) unknown output bits$", line)
        if m:
            unknown = int(m.group(1))
        else:
            print(line.replace("=", ":"))
    if unknown is None:
        raise BenchError("the reset test printed no count")
    return unknown


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise BenchError("SIGNOFF_DIR is not set: run this bench through signoff")
    os.makedirs(d, exist_ok=True)
    t0 = time.time()

    say("building the Verilator bench")
    exe = build_bench(d)
    say(f"built in {time.time() - t0:.0f} s; running the cases")
    figures = run_bench(exe, d)

    say("Icarus reset test")
    unknown = run_reset_test(d)

    print(f"failures = {figures['failures']}")
    print(f"listed_misses = {figures['listed_misses']}")
    print(f"reset_unknown = {unknown}")


def cpu_note():
    own, child = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# bench CPU: {own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime:.1f} s, "
          "the bench and its builds and simulations")
    sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"bench failed: {e}".replace("=", ":"), file=sys.stderr)
        cpu_note()
        sys.exit(1)
    cpu_note()
