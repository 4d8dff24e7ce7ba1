"""plumsa CPU table of a whole sign-off run"""
import glob
import os
import re
import sys

LINE = re.compile(r"^# bench CPU: ([0-9.]+) s\b", re.M)


class TableError(ValueError):
    pass


def run_cpu(log):
    """CPU seconds a bench run noted at its end; a log without the note fails."""
    with open(log) as f:
        found = LINE.findall(f.read())
    if not found:
        raise TableError(f"{log}: no 'bench CPU' note (the run crashed, timed out or predates the note)")
    return float(found[-1])


def collect(root):
    """{(part, bench): [(run, seconds)]} over spec/BENCH/RUN and faults/FAULT/run/spec/BENCH/RUN."""
    runs = {}
    for log in sorted(glob.glob(os.path.join(root, "spec", "*", "*", "command.log"))):
        bench, run = log.split(os.sep)[-3:-1]
        runs.setdefault(("spec", bench), []).append((run, run_cpu(log)))
    for log in sorted(glob.glob(os.path.join(root, "faults", "*", "run", "spec", "*", "*", "command.log"))):
        parts = log.split(os.sep)
        fault, bench, run = parts[-6], parts[-3], parts[-2]
        runs.setdefault(("faults", fault), []).append((f"{bench} {run}", run_cpu(log)))
    if not runs:
        raise TableError(f"{root}: no bench logs")
    return runs


def table(runs):
    lines = ["| part | bench or fault | runs | CPU a run (s) | CPU in all (min) |", "|---|---|---|---|---|"]
    total = 0.0
    for (part, name), items in sorted(runs.items()):
        secs = [s for _, s in items]
        total += sum(secs)
        lines.append(f"| {part} | {name} | {len(secs)} | {min(secs):.0f} to {max(secs):.0f} | "
                     f"{sum(secs) / 60:.1f} |")
    lines.append(f"| | all | {sum(len(v) for v in runs.values())} | | {total / 60:.1f} |")
    return "\n".join(lines), total


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"
    print(f"cpu table: reading {root}", file=sys.stderr)
    try:
        text, total = table(collect(root))
    except (TableError, OSError) as e:
        print(f"cpu table failed: {e}", file=sys.stderr)
        sys.exit(1)
    print(text)
    print(f"\nCPU sum {total / 60:.1f} min; on 2 cores at least {total / 120:.1f} min of wall time")


if __name__ == "__main__":
    main()
