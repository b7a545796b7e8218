#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LABELS = {"vco": "oscillator", "refbuf": "reference buffer", "pfd_pump": "PFD and pump",
          "dividers": "dividers", "r1": "filter R1", "open_loop": "oscillator, loop open", "total": "total"}
F_LOW, F_HIGH = 10e3, 40e6


class PlotError(Exception):
    pass


def read(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# ") or not lines[1].startswith("# "):
        raise PlotError(f"{path} lacks its two header lines")
    columns = lines[1][2:].split()
    if columns[0] != "offset_hz" or not set(LABELS) <= set(columns):
        raise PlotError(f"{path} holds the columns {columns}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(columns) or len(table) < 10:
        raise PlotError(f"{path} holds {table.shape} values for {len(columns)} columns")
    return lines[0][2:], dict(zip(columns, table.T))


def dbc(ssb):
    return 10 * np.log10(np.maximum(ssb, 1e-300))


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/plots/phase_noise.png from the noise bench's phase_noise.txt")
    parser.add_argument("folder", help="run folder of the noise bench")
    parser.add_argument("--title", default="noise bench, tt, extracted layout")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/phase_noise.png"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    about, data = read(Path(args.folder) / "phase_noise.txt")
    f = data["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for source in ("vco", "refbuf", "pfd_pump", "dividers", "r1"):
        axes.semilogx(f, dbc(data[source]), label=LABELS[source])
    axes.semilogx(f, dbc(data["open_loop"]), color="grey", linestyle="--", label=LABELS["open_loop"])
    axes.semilogx(f, dbc(data["total"]), "k", linewidth=2, label=LABELS["total"])
    axes.set_xlabel("offset from 5.000 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_xlim(F_LOW, F_HIGH)
    axes.set_ylim(-170, -50)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"{args.title}: estimate from ISF and .noise\n{about.split(', ')[-1]}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, pil_kwargs={"optimize": True})
    print(f"wrote {args.out} from {about}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError, ValueError) as error:
        print(f"noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)
