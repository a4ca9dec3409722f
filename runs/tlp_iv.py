#!/usr/bin/env python3
# ==============================================================================
# tlp_iv.py  TLP I-V curve of the macro at three corners
# ==============================================================================

import argparse
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.record import table_lines  # noqa: E402
from measure.simlines import by_point, parse_runs  # noqa: E402
from measure.variants import (deck_param, limits_data, row_limit,  # noqa: E402
                              variant as variant_named)
from runs.curves import (ROOT, SCRATCH, TLP_REASON, bench_block,  # noqa: E402
                         make_record, row_block, scratch_config, sim_command,
                         view)

BENCH = "tlp_iv"
CORNERS = ("tt", "ss_hot", "ff_hot")
CURRENTS = tuple(round(0.1 * step, 1) for step in range(1, 21))
NAMES = ("current_a", "rail_v", "rail_peak_v", "source_v")
COLUMNS = ("target_a", "current_a", "rail_v", "rail_peak_v", "source_v")
DIGITS = (2, 4, 4, 4, 2)
NOTE_WIDTH = 70


def notes(variant, root=ROOT):
    """Return the record's note, with the variant's deck and limits."""
    deck = variant.deck(BENCH)
    first = deck_param(root / deck, "vrail")
    limits = limits_data(root / variant.limits)
    text = ("Each point is a 100 ns TLP with 2 ns edges from 50 Ohm into VDD, "
            f"with cdomain 1 pF and PAD left open ({deck}). The open-circuit "
            f"voltage is 50 Ohm times the target current plus {first:.1f} V "
            "in the first pass, and plus the first pass's mean rail in the "
            "second. current_a and rail_v are the means of the second pass "
            "from 30 to 90 ns, rail_peak_v is its highest rail from 0 to 10 "
            "ns, and source_v its open-circuit voltage. The specification's "
            f"limit is {row_limit(limits, 'rail_1a'):.1f} V at 1 A, and its "
            f"stretch row asks for {row_limit(limits, 'rail_2a'):.1f} V at "
            "2 A.")
    return [textwrap.wrap(text, NOTE_WIDTH, break_on_hyphens=False)]


def tables(runs, corners=CORNERS, currents=CURRENTS):
    """Return one table a corner, rows in order of target current."""
    points = by_point(runs, corners, "itarget", currents)
    blocks = []
    for corner in corners:
        rows = []
        for target in sorted(currents):
            figures = points[(corner, target)].figures
            rows.append([target] + [figures[name] for name in NAMES])
        blocks.append(table_lines(corner, COLUMNS, rows, DIGITS))
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="TLP I-V curve")
    parser.add_argument("--variant", default="abeclamp")
    args = parser.parse_args(argv)
    try:
        variant = variant_named(args.variant)
        lines = notes(variant)
    except (OSError, ValueError) as error:
        print(f"tlp_iv: {error}", file=sys.stderr)
        return 1

    config = scratch_config(f"{variant.name}_tlp_iv.toml", [
        bench_block(BENCH, variant.deck(BENCH)),
        row_block("tlp_iv_rail", f"{BENCH}.rail_v", "V",
                  "Rail voltage on the TLP I-V curve, mean of 30 to 90 ns",
                  TLP_REASON),
    ], variant=variant)
    command = sim_command(config, [BENCH], CORNERS, ("itarget", CURRENTS),
                          f"{SCRATCH}/tlp_iv{variant.suffix}")
    return make_record(
        variant.output("runs", "tlp_iv", "txt"),
        f"TLP I-V curve of the {variant.name} macro",
        variant.made_by("tlp-iv", "runs/tlp_iv.py"), view(variant), [command],
        lambda outputs: tables(parse_runs(outputs[0], BENCH, NAMES)),
        lines)


if __name__ == "__main__":
    sys.exit(main())
