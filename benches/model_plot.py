# plumsa phase noise plot

import csv
import math
import os
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build/signoff/pll.sim.model/spec/model/tt")
COMMAND = "signoff sim signoff/pll.toml model --corner tt"


def main():
    run = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/img/phase_noise_tt.png")
    path = os.path.join(run, "phase_noise.csv")
    print(f"model plot: reading {path}", flush=True)
    with open(path) as f:
        head = f.readline().lstrip("# ").strip()
        rows = list(csv.reader(f))
    names = rows[0][1:]
    if not names or len(rows) < 10:
        sys.exit(f"model plot: {path} holds no phase noise")
    offset = [float(r[0]) for r in rows[1:]]
    when = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(path)))

    # draw each source and the sum
    fig, ax = plt.subplots(figsize=(8, 5))
    total = [0.0] * len(offset)
    for k, name in enumerate(names):
        level = [float(r[k + 1]) for r in rows[1:]]
        total = [t + 10 ** (v / 10) for t, v in zip(total, level)]
        ax.semilogx(offset, level, label=name)
    ax.semilogx(offset, [10 * math.log10(t) for t in total], "k", lw=2, label="sum")
    ax.axvspan(1e4, 5e7, color="0.93", zorder=0)
    ax.set_xlim(offset[0], offset[-1])
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset from 999 MHz (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower left")
    point = ", ".join(head.replace("model phase noise at ", "").split(", ")[:3])
    ax.set_title(f"plumsa phase noise by source (model, estimate from device noise), {point}\n"
                 f"{COMMAND}, {when}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print(f"model plot: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
