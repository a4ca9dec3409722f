#!/usr/bin/env python3
# ==============================================================================
# plot_tlp_iv.py  TLP I-V plot from runs/tlp_iv.txt
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure.record import column  # noqa: E402
from measure.variants import limits_data, row_limit, variant as variant_named  # noqa: E402
from runs.plotting import CORNER_COLORS, LIMIT_COLOR, finish, load, plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_hot")
AXIS_STEP = 0.5
AXIS_MARGIN = 0.25


def limits(variant, root=ROOT):
    """Return the (rail, current) points of the 1 A limit and 2 A stretch."""
    data = limits_data(root / variant.limits)
    return (row_limit(data, "rail_1a"), 1.0), (row_limit(data, "rail_2a"), 2.0)


def rail_axis(tables, stretch):
    """Return the rail axis, in steps of 0.5 V around the curves and limits."""
    rails = np.concatenate([column(tables, corner, "rail_v")
                            for corner in CORNERS])
    low = math.floor((rails.min() - AXIS_MARGIN) / AXIS_STEP) * AXIS_STEP
    high = max(rails.max(), stretch) + AXIS_MARGIN
    return low, math.ceil(high / AXIS_STEP) * AXIS_STEP


def curve(tables, corner):
    """Return (rail_v, current_a) of one corner, in order of current."""
    rail = column(tables, corner, "rail_v")
    current = column(tables, corner, "current_a")
    order = np.argsort(current)
    return rail[order], current[order]


def rail_at(tables, corner, target):
    """Return the mean rail of the point whose target current is target."""
    targets = column(tables, corner, "target_a")
    rows = np.flatnonzero(np.isclose(targets, target, rtol=0, atol=1e-6))
    if len(rows) != 1:
        raise ValueError(f"{corner}: {len(rows)} points at {target:g} A")
    return float(column(tables, corner, "rail_v")[rows[0]])


def plot(record, png, variant=None):
    variant = variant or variant_named()
    limit, stretch = limits(variant)
    header, tables = load(record, CORNERS)
    figure, axes = plt.subplots(figsize=(7.5, 5.6))
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.2)

    for corner in CORNERS:
        rail, current = curve(tables, corner)
        label = f"{corner}, {rail_at(tables, corner, limit[1]):.2f} V at 1 A"
        axes.plot(rail, current, marker="o", markersize=3,
                  color=CORNER_COLORS[corner], label=label)

    # Limits
    axes.axvline(limit[0], color=LIMIT_COLOR, linestyle=":", linewidth=1)
    axes.plot(*limit, marker="X", markersize=10, color=LIMIT_COLOR,
              linestyle="none",
              label=f"specification's limit, {limit[0]:.1f} V at 1 A")
    axes.plot(*stretch, marker="X", markersize=8, color="gray",
              linestyle="none", label=f"stretch row, {stretch[0]:.1f} V at 2 A")

    axes.set_xlabel("Rail voltage, mean of 30 to 90 ns (V)")
    axes.set_ylabel("TLP current, mean of 30 to 90 ns (A)")
    axes.set_title(f"{variant.name} TLP I-V, 100 ns pulse, 2 ns edges, "
                   "50 Ohm into VDD, cdomain 1 pF", fontsize=10)
    axes.set_xlim(*rail_axis(tables, stretch[0]))
    axes.set_ylim(0, 2.1)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, header, record, png, "runs/plot_tlp_iv.py")


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_tlp_iv.py")
    parser.add_argument("--variant", default="abeclamp")
    parser.add_argument("record")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])
    try:
        plot(args.record, args.png, variant_named(args.variant))
    except (OSError, ValueError) as error:
        print(f"plot_tlp_iv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
