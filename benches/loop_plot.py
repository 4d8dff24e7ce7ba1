"""Lock transient of the loop bench as a small PNG: VCTRL and the CKV frequency against time.

    python3 benches/loop_plot.py RUN_FOLDER/lock.csv [doc/img/lock_tt.png]

The CSV is the one benches/loop.py writes; its first line (a comment) names the run, and the
title carries it.
"""
import os
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402


def main():
    src = sys.argv[1]
    dst = sys.argv[2] if len(sys.argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "img", "lock_tt.png")
    with open(src) as f:
        title = f.readline().lstrip("#").strip()
    # name the run: the bench's run folder and when it wrote the data
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(src)))
    title += f"\nrun: {os.path.dirname(os.path.abspath(src))}, {stamp}"
    a = np.loadtxt(src, delimiter=",", skiprows=2)
    t, v, f = a[:, 0], a[:, 1], a[:, 2]
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6))
    ax1.plot(t, v, lw=0.9)
    ax1.set_ylabel("VCTRL (V, 10 ns mean)")
    ax1.grid(alpha=0.3)
    ax2.plot(t, f, lw=0.9)
    ax2.axhline(999.0, color="k", lw=0.6, ls="--")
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
