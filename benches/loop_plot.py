"""Lock transient plot of the loop bench's settling run.

    python3 benches/loop_plot.py RUN_FOLDER/lock.csv [doc/img/lock_tt.png]
"""
import os
import re
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402


def read_head(src):
    """The run line, the timeline and the figures from the CSV's head."""
    with open(src) as f:
        head = [f.readline() for _ in range(4)]
    if not all(h.startswith("#") for h in head) or "run:" not in head[1] or "events (us):" not in head[2]:
        sys.exit(f"{src}: no run line or timeline in its head (written by an older loop bench?)")
    if "settling run" not in head[0]:
        sys.exit(f"{src}: not the settling run's record")
    m = re.search(r"\bN ([0-9.]+)", head[0])
    if not m:
        sys.exit(f"{src}: no ratio N in its head")
    events, spans = [], {}
    for item in head[2].split(":", 1)[1].split(","):
        words = item.split()
        try:
            if len(words) == 3 and words[0] in ("window", "power"):
                spans[words[0]] = (float(words[1]), float(words[2]))
            else:
                events.append((" ".join(words[:-1]), float(words[-1])))
        except (ValueError, IndexError):
            sys.exit(f"{src}: timeline item {item.strip()!r} unreadable")
    if "window" not in spans or not events:
        sys.exit(f"{src}: no window or events in the timeline")
    return dict(title="\n".join(textwrap.fill(h.lstrip("#").strip(), 110) for h in head[:2]), n=float(m.group(1)),
                events=events, spans=spans, figures=head[3].lstrip("#").strip())


def main():
    src = sys.argv[1]
    dst = sys.argv[2] if len(sys.argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "img", "lock_tt.png")
    head = read_head(src)
    ftarget = head["n"] * 100.0
    a = np.loadtxt(src, delimiter=",", skiprows=5)
    t, v, f = a[:, 0], a[:, 1], a[:, 2]

    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.4))
    ax1.plot(t, v, lw=0.9)
    ax1.set_ylabel("VCTRL (V, 10 ns mean)")
    ax2.plot(t, f, lw=0.9)
    ax2.axhline(ftarget, color="k", lw=0.6, ls="--")
    ax2.set_ylabel("behavioural ring (MHz, 10 ns mean)")
    ax2.set_xlabel("time (us)")

    # timeline: events, the locked row's window, the power span
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        lo, hi = head["spans"]["window"]
        ax.axvspan(lo, hi, color="tab:green", alpha=0.08)
        for name, x in head["events"]:
            ax.axvline(x, color="tab:red", lw=0.6, ls=":")
    ax1.text(0.99, 0.96, "dotted: " + ", ".join(f"{name} {x:.3f}" for name, x in head["events"]) + " us",
             transform=ax1.transAxes, fontsize=6.5, ha="right", va="top", color="tab:red")
    lo, hi = head["spans"]["window"]
    ax2.annotate("fit window", (0.5 * (lo + hi), 0.02), xycoords=("data", "axes fraction"),
                 fontsize=7, ha="center", color="tab:green")

    fig.suptitle(head["title"], fontsize=8)
    fig.text(0.01, 0.005, textwrap.fill(head["figures"], 150), fontsize=6.5, va="bottom")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    fig.savefig(dst, dpi=110)
    print(f"# wrote {dst}")


if __name__ == "__main__":
    main()
