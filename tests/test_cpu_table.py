"""plumsa tests of the CPU table's reading"""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, HERE)
import cpu_table  # noqa: E402
from checks import Checks  # noqa: E402

T = Checks("cpu table")
check = T.check


def write(root, rel, text):
    path = os.path.join(root, rel, "command.log")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def main():
    with tempfile.TemporaryDirectory() as root:
        write(root, "spec/osc/tt_temp_27", "osc tt: band 1 of 32\n# bench CPU: 90.0 s, the bench\nf_low_ghz = 0.3\n")
        write(root, "spec/osc/ss_temp_27", "# bench CPU: 30.0 s, the bench\n")
        write(root, "spec/loop/tt", "# bench CPU: 12.0 s, the bench\n# bench CPU: 600.0 s, the bench\n")
        write(root, "faults/lf_c2_large/run/spec/model/tt", "# bench CPU: 240.0 s, the bench\n")
        runs = cpu_table.collect(root)
        check("osc runs and seconds", sorted(s for _, s in runs[("spec", "osc")]) == [30.0, 90.0],
              f"({runs[('spec', 'osc')]})")
        check("the last note of a run counts", runs[("spec", "loop")] == [("tt", 600.0)])
        check("a fault's run is its own row", runs[("faults", "lf_c2_large")] == [("model tt", 240.0)])
        text, total = cpu_table.table(runs)
        check("the sum is in seconds of every run", abs(total - 960.0) < 1e-9, f"({total})")
        check("the sum shows in minutes", "| 16.0 |" in text)
        write(root, "spec/mux/ff", "mux ff: deck rstckv\nbench failed: time-out\n")
        T.raises("a run without its note fails", lambda: cpu_table.collect(root), cpu_table.TableError)
    with tempfile.TemporaryDirectory() as root:
        T.raises("no logs fail", lambda: cpu_table.collect(root), cpu_table.TableError)
    T.finish()


if __name__ == "__main__":
    main()
