"""Plot the ring VCO tuning table written by benches/vco.sp."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_TABLE = "build/signoff/panhold.sim.vco/spec/vco/tt/tuning.txt"
DEFAULT_IMAGE = "doc/plots/tuning.png"


def read_table(path):
    bands = {}
    with open(path) as table:
        next(table)
        for line in table:
            fields = line.split()
            if len(fields) != 3:
                continue
            band, vint, freq = int(float(fields[0])), float(fields[1]), float(fields[2])
            bands.setdefault(band, []).append((vint, freq))
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=DEFAULT_TABLE)
    parser.add_argument("--out", default=DEFAULT_IMAGE)
    parser.add_argument("--title", default="Ring VCO tuning, schematic, tt, vfine = 0.5 V")
    args = parser.parse_args()

    bands = read_table(args.table)
    figure, axes = plt.subplots(figsize=(6.2, 4), dpi=100)
    colours = plt.cm.viridis
    for band, points in sorted(bands.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points],
                  color=colours(band / 15), linewidth=1, label=str(band))

    # channels of N = 10 to 20 from the 50 MHz reference
    for channel in range(10, 21):
        axes.axhline(channel * 0.05, color="grey", linewidth=0.3)

    axes.set_xlabel("vint (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=1,
                loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(False)
    figure.tight_layout()

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
