#!/usr/bin/env python3
# ==============================================================================
# pad_substrate.py  Substrate current of the up diode under a pad zap
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.record import table_lines  # noqa: E402
from measure.simlines import parse_runs  # noqa: E402
from runs.curves import (SCRATCH, TLP_REASON, bench_block,  # noqa: E402
                         make_record, row_block, scratch_config)

RECORD = "runs/pad_substrate.txt"
BENCH = "pad_substrate"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NAMES = ("rail_v", "pad_v", "current_a", "substrate_ma", "substrate_fraction")
VIEW = "detector, BigFET and pad cell extracted, kit PNPs added in the bench"

NOTES = [
    ["The figure comes from benches/pad_substrate.sp, the pad_zap bench (1 A",
     "TLP from PAD to VSS through 50 Ohm, 2 ns edges, 100 ns flat top, two",
     "passes to set the current) with twenty-six kit pnp_05v5_W3p40L3p40",
     "devices (300.6 um2 of emitter for the up diode's 300 um2 anode) from",
     "PAD to the substrate, base on VDD. substrate_ma is their mean collector",
     "current from 30 to 90 ns, which the p+ guard ring around the up diode",
     "must collect on VSS, and substrate_fraction its share of the pad",
     "current. The emitters sit on the macro's PAD, ahead of the up diode's",
     "contact resistance, so the PNPs see slightly more forward bias than",
     "the diode's own junction."],
    ["The bench is outside CI and holds no limit."],
]


def tables(output, corners=CORNERS):
    """Return one table for each corner from the signoff sim output."""
    runs = parse_runs(output, BENCH, NAMES)
    blocks = []
    for corner in corners:
        matches = [run for run in runs if run.corner == corner]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} runs at {corner}, expected one")
        figures = matches[0].figures
        blocks.append(table_lines(f"{BENCH}_{corner}", NAMES,
                                  [[figures[name] for name in NAMES]],
                                  (4, 4, 4, 2, 4)))
    return blocks


def main():
    config = scratch_config("abeclamp_pad_substrate.toml", [
        bench_block(BENCH, "benches/pad_substrate.sp"),
        row_block("pad_substrate_current", f"{BENCH}.substrate_ma", "mA",
                  "Substrate current of the up diode's vertical PNP, 1 A TLP "
                  "from PAD to VSS", TLP_REASON)])
    command = ["signoff", "sim", str(config), BENCH,
               "--corner", ",".join(CORNERS), "--samples", "0", "-j", "2",
               "--out", f"{SCRATCH}/pad_substrate"]
    return make_record(
        RECORD, "Substrate current of the abeclamp pad cell under a pad zap",
        "make pad-substrate (runs/pad_substrate.py)", VIEW, [command],
        lambda outputs: tables(outputs[0]), NOTES)


if __name__ == "__main__":
    sys.exit(main())
