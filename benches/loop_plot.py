"""Lock transient plot of the loop bench.

    python3 benches/loop_plot.py RUN_FOLDER/lock.csv [doc/img/lock_tt.png]
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402


def main():
    src = sys.argv[1]
    dst = sys.argv[2] if len(sys.argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "img", "lock_tt.png")
    # title: the run's description and the command and date that made it, from the CSV's head
    with open(src) as f:
        head = [f.readline(), f.readline()]
    if not all(h.startswith("#") for h in head) or "run:" not in head[1]:
        sys.exit(f"{src}: no run line in its head (written by an older loop bench?)")
    title = "\n".join(h.lstrip("#").strip() for h in head)
    m = re.search(r"\bN ([0-9.]+)", head[0])
    if not m:
        sys.exit(f"{src}: no ratio N in its head")
    ftarget = float(m.group(1)) * 100.0
    a = np.loadtxt(src, delimiter=",", skiprows=3)
    t, v, f = a[:, 0], a[:, 1], a[:, 2]
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6))
    ax1.plot(t, v, lw=0.9)
    ax1.set_ylabel("VCTRL (V, 10 ns mean)")
    ax1.grid(alpha=0.3)
    ax2.plot(t, f, lw=0.9)
    ax2.axhline(ftarget, color="k", lw=0.6, ls="--")
    ax2.set_ylabel("CKV (MHz, 10 ns mean)")
    ax2.set_xlabel("time (us)")
    ax2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    fig.savefig(dst, dpi=110)
    print(f"# wrote {dst}")


if __name__ == "__main__":
    main()
