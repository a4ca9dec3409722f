#!/usr/bin/env python3
# ==============================================================================
# plot_standby_temp.py  Standby current plot from runs/standby_temp.txt
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure.record import column  # noqa: E402
from measure.variants import (corner_entry, limits_data, row_corner,  # noqa: E402
                              row_limit, variant as variant_named)
from runs.plotting import CORNER_COLORS, LIMIT_COLOR, finish, load, plt  # noqa: E402
from runs.standby_temp import CORNERS, gmin_na, views_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STYLES = {"extracted": "-", "schematic": "--"}
LIMIT_ROWS = ("leakage_typical", "leakage_hot")
LOWEST_AXIS_NA = 0.03


def settings(variant, root=ROOT):
    """Return the supplies, corner labels and (corner, temp, limit) points."""
    data = limits_data(root / variant.limits)
    entries = {name: corner_entry(data, name) for name in CORNERS}
    supplies = {name: float(entry["vdd"]) for name, entry in entries.items()}
    labels = {name: f"{entry['process']}, {supplies[name]:.2f} V"
              for name, entry in entries.items()}
    points = []
    for row in LIMIT_ROWS:
        entry = row_corner(data, row)
        points.append((entry["name"], float(entry["temp"]),
                       row_limit(data, row)))
    return supplies, labels, points


def floor_view(variant):
    """Return the view whose BigFET gmin is drawn as the floor."""
    return "extracted" if variant.drawn else "schematic"


def notes(variant, supply):
    if variant.drawn:
        return ("The extracted BigFET merges its 1000 fingers into one device "
                "(M = 1000). ngspice's gmin of 1e-12 S across each copy's "
                "drain junction adds 1000 x 1e-12 S x VDD (dotted, about "
                f"{gmin_na('extracted', supply):g} nA at {supply:g} V), which "
                "is not a device leak. The schematic's ten BigFET rows carry "
                "ten times gmin.",)
    return ("The variant is not drawn yet, so every point is from its "
            "schematic. ngspice's gmin of 1e-12 S across the drain junction "
            "of each of the ten BigFET rows adds 10 x 1e-12 S x VDD (dotted, "
            f"{gmin_na('schematic', supply) * 1000:.0f} pA at {supply:g} V), "
            "which is not a device leak.",)


def series(tables, corner, view):
    """Return (temp_c, supply_na) of one table, in order of temperature."""
    key = f"{corner}_{view}"
    temp = column(tables, key, "temp_c")
    current = column(tables, key, "supply_na")
    if np.any(current <= 0):
        raise ValueError(f"table {key}: a standby current is not positive, "
                         f"so it has no place on a log axis")
    order = np.argsort(temp)
    return temp[order], current[order]


def gmin_floor(tables, corner, view="extracted"):
    """Return the gmin current of the view's BigFET at the corner, in nA."""
    floors = np.unique(column(tables, f"{corner}_{view}", "gmin_na"))
    if len(floors) != 1:
        raise ValueError(f"{corner}: gmin current differs between rows")
    return float(floors[0])


def plot(record, png, variant=None):
    variant = variant or variant_named()
    supplies, labels, limits = settings(variant)
    views = views_of(variant)
    header, tables = load(record, [f"{corner}_{view}" for corner in CORNERS
                                   for view in views])
    figure, axes = plt.subplots(figsize=(7.5, 5.8))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.24)

    lowest = []
    for corner, name in labels.items():
        color = CORNER_COLORS[corner]
        for view in views:
            temp, current = series(tables, corner, view)
            lowest.append(current.min())
            axes.plot(temp, current, linestyle=STYLES[view], marker="o",
                      markersize=3, color=color, label=f"{name}, {view}")
        floor = gmin_floor(tables, corner, floor_view(variant))
        lowest.append(floor)
        what = ("the merged BigFET" if variant.drawn
                else "the ten BigFET rows")
        axes.axhline(floor, color=color, linestyle=":", linewidth=2,
                     alpha=0.5, label=f"{name}, gmin of {what}")

    # Limits
    for corner, temp, limit in limits:
        axes.plot(temp, limit, marker="v", markersize=9, color=LIMIT_COLOR,
                  linestyle="none")
        axes.annotate(f"specification's limit, {limit:g} nA, "
                      f"{labels[corner]}, {temp:g} C",
                      (temp, limit), textcoords="offset points",
                      xytext=(-8, 8), ha="right", fontsize=7,
                      color=LIMIT_COLOR)

    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Standby supply current (nA)")
    axes.set_title(f"{variant.name} standby current, mean of the last 1 us "
                   "of a 10 us ramp and 10 us hold", fontsize=10)
    axes.set_xlim(-45, 90)
    axes.set_ylim(min(LOWEST_AXIS_NA, min(lowest) / 1.5), 3e4)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="center left", handlelength=4)
    finish(figure, header, record, png, "runs/plot_standby_temp.py",
           notes(variant, supplies["tt"]))


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_standby_temp.py")
    parser.add_argument("--variant", default="abeclamp")
    parser.add_argument("record")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])
    try:
        plot(args.record, args.png, variant_named(args.variant))
    except (OSError, ValueError) as error:
        print(f"plot_standby_temp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
