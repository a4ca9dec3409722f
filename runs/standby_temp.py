#!/usr/bin/env python3
# ==============================================================================
# standby_temp.py  Standby current of the macro against temperature
# ==============================================================================

import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.record import table_lines  # noqa: E402
from measure.simlines import by_point, parse_runs  # noqa: E402
from measure.variants import (corner_entry, limits_data, row_corner,  # noqa: E402
                              row_limit, variant as variant_named)
from runs.curves import (EXTRACTED, ROOT, SCHEMATIC, SCRATCH,  # noqa: E402
                         UNDRAWN, bench_block, make_record, scratch_config,
                         sim_command)

LIMITS = variant_named().limits
BENCH = "standby"
CORNERS = ("tt", "ff_hot")
TEMPERATURES = (-40.0, -20.0, 0.0, 20.0, 27.0, 40.0, 60.0, 85.0)
NAMES = ("supply_na",)

# BigFET devices as each view simulates them
# ngspice's gmin of 1e-12 S sits across every junction of every device, and
# the extraction merges the 1000 fingers into one device with M = 1000.
GMIN = 1e-12
BIGFET_DEVICES = {"extracted": 1000, "schematic": 10}
NOTE_WIDTH = 71


def views_of(variant):
    """Return the views that the variant is simulated on, in command order."""
    return tuple(BIGFET_DEVICES) if variant.drawn else ("schematic",)


def corner_text(entry):
    """Return a corner as the notes name it, e.g. "tt (1.80 V)"."""
    parts = []
    if entry["process"] != entry["name"]:
        parts.append(entry["process"])
    parts.append(f"{float(entry['vdd']):.2f} V")
    if "res" in entry and entry.get("res") == entry.get("cap"):
        parts.append(f"resistors and capacitors {entry['res']}")
    return f"{entry['name']} ({', '.join(parts)})"


def current_text(nanoamperes):
    if nanoamperes >= 1000:
        return f"{nanoamperes / 1000:g} uA"
    return f"{nanoamperes:g} nA"


def limit_text(limits, row):
    """Return a leakage row's limit with the corner that it holds at."""
    entry = row_corner(limits, row)
    return (f"{current_text(row_limit(limits, row))} at {entry['process']}, "
            f"{float(entry['vdd']):g} V, {float(entry['temp']):g} C")


def gmin_paragraph(variant, supplies):
    """Return the note on the BigFET's gmin for the views simulated."""
    tt, hot = (supplies[name] for name in CORNERS)
    if variant.drawn:
        return ("The extracted BigFET is one device with M = 1000, the 1000 "
                "fingers merged by the extraction. ngspice's minimum "
                "conductance (gmin, 1e-12 S) lies across each junction of "
                "each of those copies, so the reverse-biased drain junction "
                "adds 1000 x 1e-12 S x VDD, about "
                f"{gmin_na('extracted', tt):g} nA at {tt:g} V and "
                f"{gmin_na('extracted', hot):g} nA at {hot:g} V, which is not "
                "a device leak. gmin_na is that current and less_gmin_na the "
                "supply current without it. The schematic simulates the "
                "BigFET as ten row devices, which carry ten times gmin "
                f"({gmin_na('schematic', tt) * 1000:g} pA at {tt:g} V).")
    return ("The variant is not drawn yet, so it is simulated on its "
            "schematic alone, where the BigFET is ten row devices of 100 "
            "fingers each. ngspice's minimum conductance (gmin, 1e-12 S) "
            "lies across each junction of each device, so the reverse-biased "
            "drain junctions add 10 x 1e-12 S x VDD, "
            f"{gmin_na('schematic', tt) * 1000:.0f} pA at {tt:g} V and "
            f"{gmin_na('schematic', hot) * 1000:.0f} pA at {hot:g} V, which "
            "is not a device leak. gmin_na is that current and less_gmin_na "
            "the supply current without it. An extracted BigFET merged into "
            "one device with M = 1000, as the 1.8 V macro's is, would carry "
            "a hundred times as much.")


def notes(variant, root=ROOT):
    """Return the record's notes, from the variant's deck and limits."""
    limits = limits_data(root / variant.limits)
    supplies = corner_supplies(root / variant.limits)
    tt, hot = (corner_text(corner_entry(limits, name)) for name in CORNERS)
    paragraphs = [
        ("The figure is the locked leakage bench "
         f"({variant.deck('leakage')}), run under the bench name standby. "
         "VDD ramps from 0 to the corner supply in 10 us and is held for 10 "
         "us with PAD at VSS, and supply_na is the mean supply current of "
         f"the last 1 us of that transient. The corners are {tt} and {hot}, "
         "each at the temperatures set by --at."),
        gmin_paragraph(variant, supplies),
        ("The specification's limits are "
         f"{limit_text(limits, 'leakage_typical')} and "
         f"{limit_text(limits, 'leakage_hot')}."),
    ]
    return [textwrap.wrap(paragraph, NOTE_WIDTH, break_on_hyphens=False)
            for paragraph in paragraphs]


def corner_supplies(path=ROOT / LIMITS, corners=CORNERS):
    """Return {corner: vdd} from the locked limits file."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    supplies = {entry["name"]: float(entry["vdd"])
                for entry in data.get("corner", [])}
    missing = [corner for corner in corners if corner not in supplies]
    if missing:
        raise ValueError(f"{path} lacks corner " + ", ".join(missing))
    return supplies


def gmin_na(view, vdd):
    """Return the current of the BigFET's gmin at the supply, in nA."""
    if view not in BIGFET_DEVICES:
        raise ValueError(f"unknown view {view!r}")
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")
    return BIGFET_DEVICES[view] * GMIN * vdd * 1e9


def tables(outputs, supplies, corners=CORNERS, temperatures=TEMPERATURES,
           views=tuple(BIGFET_DEVICES)):
    """Return one table for each corner and view, outputs in view order."""
    if len(outputs) != len(views):
        raise ValueError(f"{len(outputs)} outputs for {len(views)} views")
    blocks = []
    for view, output in zip(views, outputs):
        points = by_point(parse_runs(output, BENCH, NAMES), corners, "temp",
                          temperatures)
        for corner in corners:
            floor = gmin_na(view, supplies[corner])
            rows = []
            for temp in sorted(temperatures):
                supply = points[(corner, temp)].figures["supply_na"]
                rows.append([temp, supply, floor, supply - floor])
            blocks.append(table_lines(
                f"{corner}_{view}",
                ("temp_c", "supply_na", "gmin_na", "less_gmin_na"),
                rows, (0, 4, 4, 4)))
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Standby current "
                                     "against temperature")
    parser.add_argument("--variant", default="abeclamp")
    args = parser.parse_args(argv)
    try:
        variant = variant_named(args.variant)
        lines = notes(variant)
    except (OSError, ValueError, KeyError) as error:
        print(f"standby_temp: {error}", file=sys.stderr)
        return 1

    views = views_of(variant)
    config = scratch_config(f"{variant.name}_standby_temp.toml",
                            [bench_block(BENCH, variant.deck("leakage"))],
                            variant=variant)
    commands = [sim_command(config, [BENCH], CORNERS, ("temp", TEMPERATURES),
                            f"{SCRATCH}/standby_temp{variant.suffix}/{view}",
                            schematic=(view == "schematic"))
                for view in views]
    if variant.drawn:
        view_line = (f"both, {EXTRACTED} (first command) and {SCHEMATIC} "
                     "(second)")
    else:
        view_line = UNDRAWN
    return make_record(
        variant.output("runs", "standby_temp", "txt"),
        f"Standby current of the {variant.name} macro against temperature",
        variant.made_by("standby-temp", "runs/standby_temp.py"), view_line,
        commands,
        lambda outputs: tables(outputs,
                               corner_supplies(ROOT / variant.limits),
                               views=views),
        lines)


if __name__ == "__main__":
    sys.exit(main())
