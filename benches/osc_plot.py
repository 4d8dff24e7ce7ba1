"""Tuning curves of the ring from the osc bench's band map: doc/img/tuning_tt.png.

Usage: python3 benches/osc_plot.py [RUN_DIR]
RUN_DIR is the osc run folder holding band_map.csv (default: the tt, 27 C run of
`signoff sim signoff/pll.toml osc --corner tt`). The title names the run that made the map.
"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build/signoff/pll.sim.osc/spec/osc/tt_temp_27")


def main():
    run = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
    path = os.path.join(run, "band_map.csv")
    with open(path) as fh:
        rows = list(csv.reader(fh))
    head = rows[0]
    data = {}
    for r in rows[2:]:
        b, v, f = int(r[0]), float(r[1]), float(r[2])
        data.setdefault(b, []).append((v, f))
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=110)
    for b in sorted(data):
        pts = sorted(data[b])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "-o", ms=2.5, lw=0.9,
                color=plt.cm.viridis(b / 31))
    ax.axhspan(0.6, 1.0, color="0.85", zorder=0, label="output range 0.6 to 1.0 GHz")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (GHz)")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    sm = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, 31))
    fig.colorbar(sm, ax=ax, label="band code")
    name = os.path.relpath(run, ROOT) if run.startswith(ROOT) else run
    ax.set_title(f"vco tuning curves, {head[1]} {head[2]} {head[3]}\nrun: {name}", fontsize=9)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc/img/tuning_tt.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print("wrote " + out)


if __name__ == "__main__":
    main()
