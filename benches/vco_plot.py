"""Plot the ring VCO tuning table written by benches/vco.sp."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 16
RANGES = 4
HEADER = ["band", "vint_v", "f_ghz"]
FINE_HEADER = ["range", "band", "kfine_over_f_per_v"]
RANGE_LABELS = ["x0.35", "x0.5", "x0.71", "x1"]


class TableError(Exception):
    pass


def read_rows(path, header, kinds):
    """Numbered rows of a whitespace table under its header line, each converted by kinds."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise TableError(f"{path}: no '{' '.join(header)}' header")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != len(kinds):
                raise ValueError
            values = [kind(field) for kind, field in zip(kinds, fields)]
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read '{line}'") from None
        yield number, values


def read_table(path):
    """Band code to a list of (vint, frequency) pairs, sorted by vint."""
    bands = {}
    for number, (band, vint, freq) in read_rows(path, HEADER, (int, float, float)):
        if not 0 <= band < BANDS:
            raise TableError(f"{path}:{number}: band {band} is not 0 to {BANDS - 1}")
        if freq <= 0:
            raise TableError(f"{path}:{number}: band {band} at {vint} V has no frequency")
        bands.setdefault(band, []).append((vint, freq))

    if sorted(bands) != list(range(BANDS)):
        raise TableError(f"{path}: bands {sorted(bands)} are not 0 to {BANDS - 1}")
    return {band: sorted(points) for band, points in bands.items()}


def read_fine(path):
    """Fine range to a list of (band, K_fine/f) pairs, sorted by band, with the same bands at every range."""
    ranges = {}
    for number, (code, band, gain) in read_rows(path, FINE_HEADER, (int, int, float)):
        if not 0 <= code < RANGES or not 0 <= band < BANDS:
            raise TableError(f"{path}:{number}: range {code} or band {band} is out of range")
        if not gain > 0:
            raise TableError(f"{path}:{number}: range {code} in band {band} has no fine gain")
        ranges.setdefault(code, []).append((band, gain))

    if sorted(ranges) != list(range(RANGES)):
        raise TableError(f"{path}: ranges {sorted(ranges)} are not 0 to {RANGES - 1}")
    measured = {code: sorted(points) for code, points in ranges.items()}
    bands = [[band for band, _ in points] for points in measured.values()]
    if any(row != bands[0] for row in bands) or len(set(bands[0])) != len(bands[0]):
        raise TableError(f"{path}: the ranges do not cover the same bands once each")
    return measured


def plot(bands, title, out, dpi, fine=None):
    if fine is None:
        figure, axes = plt.subplots(figsize=(6.2, 4), dpi=dpi)
    else:
        figure, (axes, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=dpi, gridspec_kw={"width_ratios": [3, 2]})
    for band, points in sorted(bands.items()):
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", markersize=3,
                  color=plt.cm.viridis(band / (BANDS - 1)), linewidth=1, label=str(band))

    # channels of N = 10 to 20 from the 50 MHz reference
    for channel in range(10, 21):
        axes.axhline(channel * 0.05, color="grey", linewidth=0.3)

    axes.set_xlabel("vint (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="band", fontsize=6, title_fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))

    if fine is not None:
        for code, points in sorted(fine.items()):
            right.plot([p[0] for p in points], [100 * p[1] for p in points], marker="o", markersize=3,
                       linewidth=1, label=RANGE_LABELS[code])
        right.set_xlabel("band at vint = 0.9 V")
        right.set_ylabel("K_fine / f (%/V)")
        right.set_ylim(bottom=0)
        right.legend(title="fine range", fontsize=6, title_fontsize=7)
    figure.tight_layout()

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=dpi)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tuning.txt of one vco run")
    parser.add_argument("--fine", help="fine.txt of the same run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", help="default doc/plots/tuning_CORNER.png")
    parser.add_argument("--dpi", type=int, default=80)
    args = parser.parse_args()

    title = f"Ring VCO tuning, schematic, {args.corner}, vfine = 0.41 V, range x1, grey lines at N = 10 to 20"
    fine = read_fine(args.fine) if args.fine else None
    plot(read_table(args.table), title, args.out or f"doc/plots/tuning_{args.corner}.png", args.dpi, fine)


if __name__ == "__main__":
    main()
