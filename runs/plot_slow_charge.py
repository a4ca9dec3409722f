#!/usr/bin/env python3
# ==============================================================================
# plot_slow_charge.py  Slow-charge plot from runs/slow_charge.txt
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.firing import FIRING_A, level, read_waveform  # noqa: E402
from runs.plotting import CORNER_COLORS, LIMIT_COLOR, finish, load, plt  # noqa: E402
from runs.slow_charge import (CASES, CORNERS, ROOT, case_row, matching,  # noqa: E402
                              check_peak, peak_limit, wave_file)

# The record gives the level to 0.1 mV
LEVEL_TOLERANCE_V = 1e-3


def period_text(tables, corner, case):
    """Return the relaxation period of a run as the legend gives it."""
    table = tables.get(f"{corner}_cycle",
                       {"cdomain_nf": [], "rate_mv_ns": []})
    found = matching(table, case)
    if found:
        return f"period {table['period_ns'][found[0]]:.0f} ns"
    firings = case_row(tables, corner, case)["firings"]
    if firings == 1:
        return "one firing"
    if firings == 0:
        return "no firing"
    return "no period"


def run_waves(waves, tables, corner, case):
    """Return the run's waveforms, which must match the record."""
    figures = case_row(tables, corner, case)
    path = wave_file(Path(waves) / case.out, corner)
    time, rail, current = read_waveform(path)
    check_peak(rail, figures["rail_peak_v"], path)
    if "level_v" not in figures:
        return time, rail, current, None, None
    first, rail_at_first = level(time, rail, current)
    if abs(rail_at_first - figures["level_v"]) > LEVEL_TOLERANCE_V:
        raise ValueError(f"{path}: level {rail_at_first:.4f} V, the record "
                         f"gives {figures['level_v']:.4f} V")
    return time, rail, current, first, rail_at_first


def plot(record, png, waves=ROOT):
    limit, _ = peak_limit()
    header, tables = load(record, CORNERS)
    figure, axes = plt.subplots(2, len(CASES), figsize=(7.5, 6.0),
                                sharex="col")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=0.2,
                           hspace=0.08, wspace=0.22)
    for column in range(1, len(CASES)):
        axes[0, column].sharey(axes[0, 0])

    for column, case in enumerate(CASES):
        rail_axes, current_axes = axes[0, column], axes[1, column]
        for corner in CORNERS:
            time, rail, current, first, rail_at_first = run_waves(
                waves, tables, corner, case)
            color = CORNER_COLORS[corner]
            if first is None:
                held = case_row(tables, corner, case)["last_max_v"]
                label = f"{corner}, held at {held:.2f} V, no firing"
            else:
                label = (f"{corner}, level {rail_at_first:.2f} V, "
                         f"{period_text(tables, corner, case)}")
            rail_axes.plot(time * 1e6, rail, color=color, linewidth=0.8,
                           label=label)
            if first is not None:
                rail_axes.plot(first * 1e6, rail_at_first, marker="o",
                               markersize=4, color=color)
            current_axes.plot(time * 1e6, current, color=color,
                              linewidth=0.8, label=corner)

        # Limit
        rail_axes.axhline(limit, color=LIMIT_COLOR, linestyle=":",
                          linewidth=1.2,
                          label=f"limit of the peak, {limit:g} V")

        rail_axes.set_title(case.label, fontsize=9)
        rail_axes.set_ylim(0, limit + 0.5)
        rail_axes.legend(fontsize=7, loc="lower right")
        current_axes.set_xlabel("Time (us)")
        current_axes.set_xlim(0, time[-1] * 1e6)
        for each in (rail_axes, current_axes):
            each.grid(True, alpha=0.3)
            each.tick_params(labelsize=8)
    axes[0, 0].set_ylabel("Rail V(VDD) (V)")
    axes[1, 0].set_ylabel("Clamp current (A)")
    figure.suptitle("abeclamp rail under a slow charge, 50 V through a "
                    "resistor into the unpowered domain", fontsize=10)
    finish(figure, header, record, png, "runs/plot_slow_charge.py",
           (f"Clamp current is that of the BigFET's drain strap "
            f"(@r.xdut.rstrap_vss[i]). Dots mark the level, where it first "
            f"exceeds {FIRING_A * 1e3:g} mA.",))


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_slow_charge.py")
    parser.add_argument("--waves", default=str(ROOT),
                        help="folder that holds build/curves/slow_charge")
    parser.add_argument("record")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])
    try:
        plot(args.record, args.png, args.waves)
    except (OSError, ValueError) as error:
        print(f"plot_slow_charge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
