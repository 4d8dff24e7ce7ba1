"""Ring tuning curves plot"""
import argparse
import csv
import datetime
import os
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build/signoff/pll.sim.osc/spec/osc/tt_temp_27")


def command_of(run):
    """The signoff command that made a run folder, from the folder's name."""
    single = re.search(r"pll\.sim\.osc/spec/osc/(\w+?)(_temp_|_sample_|$)", run)
    if single:
        return f"signoff sim signoff/pll.toml osc --corner {single.group(1)}"
    if re.search(r"/pll/spec/osc/", run):
        return "signoff run signoff/pll.toml"
    return None


def main():
    parser = argparse.ArgumentParser(description="tuning curves from the osc bench's band map")
    parser.add_argument("run", nargs="?", default=DEFAULT, help="osc run folder holding band_map.csv")
    parser.add_argument("--command", help="the command that made the run, when the folder can't tell")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/img/tuning_tt.png"))
    args = parser.parse_args()

    # read the map
    run = os.path.abspath(args.run)
    path = os.path.join(run, "band_map.csv")
    print(f"osc plot: reading {path}")
    with open(path) as fh:
        rows = list(csv.reader(fh))
    head = rows[0]
    data = {}
    for r in rows[2:]:
        b, v, f = int(r[0]), float(r[1]), float(r[2])
        data.setdefault(b, []).append((v, f))
    if len(data) != 32:
        raise SystemExit(f"{path}: {len(data)} bands, not 32")

    # name the run by command and date
    command = args.command or command_of(run)
    if not command:
        raise SystemExit(f"can't tell which command made {run}: give --command")
    made = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)

    # draw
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
    source = head[0].partition("(")[2].rstrip(")") or "source not recorded"
    ax.set_title(f"vco tuning curves ({source}), {head[1]} {head[2]} {head[3]}\n"
                 f"{command}, {made:%Y-%m-%d %H:%M} UTC", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    fig.savefig(args.out)
    print(f"osc plot: wrote {args.out}")


if __name__ == "__main__":
    main()
