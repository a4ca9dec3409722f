#!/usr/bin/env python3
# ==============================================================================
# slow_charge.py  Rail and clamp current under a slow charge
# ==============================================================================

import math
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.firing import (FIRING_A, firing_times, level,  # noqa: E402
                            read_waveform, relaxation)
from measure.record import table_lines  # noqa: E402
from measure.simlines import parse_runs  # noqa: E402
from measure.variants import limits_data, variant as variant_named  # noqa: E402
from runs.curves import (ROOT, SCRATCH, bench_block, make_record,  # noqa: E402
                         row_block, scratch_config, sim_command, view)

RECORD = "runs/slow_charge.txt"
BENCH = "slow_charge_wave"
DECK = f"benches/{BENCH}.sp"
WAVES = f"{BENCH}.txt"
ROW_FIGURE = "slow_charge.rail_peak_v"
CORNERS = ("tt", "ss_cold")
NAMES = ("rail_peak_v", "rail_last_min_v", "rail_last_max_v",
         "clamp_last_min_ma", "clamp_last_max_ma")

COLUMNS = ("cdomain_nf", "rate_mv_ns", "run_us", "rail_peak_v", "last_min_v",
           "last_max_v", "clamp_min_ma", "clamp_max_ma", "firings")
DIGITS = (0, 0, 2, 4, 4, 4, 6, 4, 0)
LEVEL_COLUMNS = ("cdomain_nf", "rate_mv_ns", "first_fire_us", "level_v")
LEVEL_DIGITS = (0, 0, 4, 4)
CYCLE_COLUMNS = ("cdomain_nf", "rate_mv_ns", "cycles", "period_ns",
                 "spread_ns")
CYCLE_DIGITS = (0, 0, 0, 2, 2)

# The run line prints five significant figures, so a waveform whose peak
# is further off than this belongs to another run.
PEAK_TOLERANCE_V = 2e-3

SLOW_REASON = ("the rail is unpowered under the charge, so the corner supply "
               "does not apply")
NOTE_WIDTH = 70


@dataclass(frozen=True)
class Case:
    cdomain: float
    rate: float

    @property
    def nanofarads(self):
        return self.cdomain * 1e9

    @property
    def millivolts_per_ns(self):
        return self.rate * 1e-6

    @property
    def name(self):
        return f"{self.nanofarads:g}nf_{self.millivolts_per_ns:g}mv_ns"

    @property
    def label(self):
        return f"{self.nanofarads:g} nF at {self.millivolts_per_ns:g} mV/ns"

    @property
    def out(self):
        return f"{SCRATCH}/slow_charge/{self.name}"


CASES = (Case(1e-8, 1e7), Case(1e-9, 1e6))


# ------------------------------------------------------------------------------
# Limit of the slow-charge rows
# ------------------------------------------------------------------------------

def listed(value):
    return [float(item) for item in (value if isinstance(value, list)
                                     else [value])]


def covers(row, case, corners=CORNERS):
    """Return True when a row of the rail peak is judged at the case."""
    at = row.get("at", {})
    for name, value in (("cdomain", case.cdomain), ("rate", case.rate)):
        if name not in at or not any(math.isclose(item, value, rel_tol=1e-9)
                                     for item in listed(at[name])):
            return False
    return all(corner in row.get("corners", corners) for corner in corners)


def peak_limit(root=ROOT, variant=None, cases=CASES):
    """Return the rail peak's limit and the names of the rows that set it."""
    variant = variant or variant_named()
    rows = []
    for path in (variant.config, variant.limits):
        rows += [row for row in limits_data(root / path).get("spec", [])
                 if row.get("figure") == ROW_FIGURE]
    names = []
    limits = set()
    for case in cases:
        found = [row for row in rows if covers(row, case)]
        if not found:
            raise ValueError(f"no row of {ROW_FIGURE} is judged at "
                             f"{case.label}")
        for row in found:
            if "max" not in row:
                raise ValueError(f"row {row.get('name')} has no max")
            limits.add(float(row["max"]))
            if row["name"] not in names:
                names.append(row["name"])
    if len(limits) != 1:
        raise ValueError("the slow-charge rows give limits "
                         + ", ".join(f"{limit:g}" for limit in sorted(limits)))
    return limits.pop(), names


# ------------------------------------------------------------------------------
# Runs and waveforms
# ------------------------------------------------------------------------------

def wave_file(out, corner):
    """Return the wrdata file of the corner's one run under out."""
    folder = Path(out) / "spec" / BENCH
    if not folder.is_dir():
        raise ValueError(f"{folder} does not exist")
    found = [path for path in folder.iterdir() if path.is_dir()
             and (path.name == corner or path.name.startswith(corner + "_"))]
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} run folders of {corner}, "
                         f"expected one")
    path = found[0] / WAVES
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    return path


def case_runs(output, case, corners=CORNERS):
    """Return {corner: Run} of one case's output, one run a corner."""
    runs = {}
    for run in parse_runs(output, BENCH, NAMES):
        if (run.corner not in corners
                or not math.isclose(run.at_value("cdomain"), case.cdomain,
                                    rel_tol=1e-6)
                or not math.isclose(run.at_value("rate"), case.rate,
                                    rel_tol=1e-6)):
            raise ValueError(f"unexpected run {run.corner} {run.at} in the "
                             f"output of {case.label}")
        runs[run.corner] = run
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise ValueError(f"{case.label}: no run at " + ", ".join(missing))
    return runs


def check_peak(rail, printed, where):
    """Raise unless the waveform's peak is the one the run printed."""
    if abs(rail.max() - printed) > PEAK_TOLERANCE_V:
        raise ValueError(f"{where}: waveform peak {rail.max():.4f} V, the run "
                         f"printed {printed:.4f} V")


def measured(case, figures, path):
    """Return the table row, the level row, the relaxation and the firings.

    A run whose clamp current never passes the firing threshold has no
    level row: the source is then held by the level path without a latch.
    """
    time, rail, current = read_waveform(path)
    check_peak(rail, figures["rail_peak_v"], path)
    firings = firing_times(time, current)
    row = [case.nanofarads, case.millivolts_per_ns, time[-1] * 1e6,
           figures["rail_peak_v"], figures["rail_last_min_v"],
           figures["rail_last_max_v"], figures["clamp_last_min_ma"],
           figures["clamp_last_max_ma"], len(firings)]
    level_row = None
    if len(firings):
        first, rail_at_first = level(time, rail, current)
        level_row = [case.nanofarads, case.millivolts_per_ns, first * 1e6,
                     rail_at_first]
    return row, level_row, relaxation(firings), len(firings)


def tables(outputs, out_root=ROOT, cases=CASES, corners=CORNERS):
    """Return the corner tables, the level and cycle tables, and the lines
    on runs with no relaxation period."""
    if len(outputs) != len(cases):
        raise ValueError(f"{len(outputs)} outputs for {len(cases)} cases")
    rows = {corner: [] for corner in corners}
    levels = {corner: [] for corner in corners}
    cycles = {corner: [] for corner in corners}
    uncycled = []
    for case, output in zip(cases, outputs):
        runs = case_runs(output, case, corners)
        for corner in corners:
            path = wave_file(Path(out_root) / case.out, corner)
            figures = runs[corner].figures
            row, level_row, cycle, count = measured(case, figures, path)
            rows[corner].append(row)
            if level_row:
                levels[corner].append(level_row)
            if cycle:
                cycles[corner].append([case.nanofarads, case.millivolts_per_ns,
                                       cycle.cycles, cycle.period * 1e9,
                                       cycle.spread * 1e9])
            elif count == 0:
                uncycled.append(
                    f"{corner}, {case.label}: no firing, the clamp holds the "
                    f"rail at {figures['rail_last_max_v']:.3f} V with "
                    f"{figures['clamp_last_max_ma']:.3f} mA")
            else:
                firings = "one firing" if count == 1 else f"{count} firings"
                uncycled.append(f"{corner}, {case.label}: {firings}, no whole "
                                f"cycle after the first")

    blocks = [table_lines(corner, COLUMNS, rows[corner], DIGITS)
              for corner in corners]
    blocks += [table_lines(f"{corner}_level", LEVEL_COLUMNS, levels[corner],
                           LEVEL_DIGITS)
               for corner in corners if levels[corner]]
    blocks += [table_lines(f"{corner}_cycle", CYCLE_COLUMNS, cycles[corner],
                           CYCLE_DIGITS)
               for corner in corners if cycles[corner]]
    if uncycled:
        blocks.append(["No relaxation period:"] + uncycled)
    return blocks


def matching(table, case):
    """Return the indices of the case's rows in a table."""
    return [index for index in range(len(table["cdomain_nf"]))
            if math.isclose(table["cdomain_nf"][index], case.nanofarads)
            and math.isclose(table["rate_mv_ns"][index],
                             case.millivolts_per_ns)]


def case_row(tables, corner, case):
    """Return {column: value} of the case's row in the corner's tables.

    The level columns are there only for a run that fired.
    """
    if corner not in tables:
        raise ValueError(f"record lacks table {corner}")
    table = tables[corner]
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"table {corner} lacks " + ", ".join(missing))
    matches = matching(table, case)
    if len(matches) != 1:
        raise ValueError(f"table {corner}: {len(matches)} rows of "
                         f"{case.label}, expected one")
    row = {name: float(values[matches[0]]) for name, values in table.items()}

    levels = tables.get(f"{corner}_level", {"cdomain_nf": [], "rate_mv_ns": []})
    found = matching(levels, case)
    if len(found) != (1 if row["firings"] else 0):
        raise ValueError(f"table {corner}_level: {len(found)} rows of "
                         f"{case.label} for {row['firings']:.0f} firings")
    if found:
        row.update({name: float(levels[name][found[0]])
                    for name in LEVEL_COLUMNS[2:]})
    return row


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def notes(limit, rows):
    paragraphs = [
        (f"Each run is the slow_charge testbench's own body "
         f"(benches/common/slow_charge.sp) under the bench name {BENCH} "
         f"({DECK}), which also writes v(vdd) and the clamp current "
         "@r.xdut.rstrap_vss[i] with wrdata. The unpowered domain is charged "
         "from 50 V behind the resistor that gives rate times cdomain. "
         "rail_peak_v is the highest rail over the run, last_min_v and "
         "last_max_v the rail's extremes over its last microsecond, and "
         "clamp_min_ma and clamp_max_ma those of the clamp current, all as "
         "the run printed them."),
        ("The remaining figures are computed from the waveform "
         "(measure/firing.py). A firing is a rise of the clamp current "
         f"through {FIRING_A * 1e3:g} mA, counted again only after the "
         f"current has fallen under {FIRING_A * 0.5e3:g} mA. level_v is the "
         "rail at the first firing, as the trigger_level row defines the "
         "level. A run that never fires has no level row: its source is "
         "then held by the level path without a latch. period_ns is the mean "
         "time between successive firings from "
         "the second to the end of the run, and spread_ns the range of "
         "those times, since the first cycle starts from the charge of the "
         "domain from 0 V."),
        (f"The limit of the rail peak is {limit:g} V "
         f"({', '.join(rows)})."),
    ]
    return [textwrap.wrap(paragraph, NOTE_WIDTH, break_on_hyphens=False)
            for paragraph in paragraphs]


def main():
    variant = variant_named()
    try:
        limit, rows = peak_limit(variant=variant)
    except (OSError, ValueError) as error:
        print(f"slow_charge: {error}", file=sys.stderr)
        return 1

    config = scratch_config("slow_charge.toml", [
        bench_block(BENCH, DECK),
        row_block(f"{BENCH}_peak", f"{BENCH}.rail_peak_v", "V",
                  "Rail peak over the run of the slow-charge waveforms",
                  SLOW_REASON),
    ], variant=variant)
    commands = []
    for case in CASES:
        command = sim_command(config, [BENCH], CORNERS,
                              ("rate", (case.rate,)), case.out)
        commands.append(command + ["--at", f"cdomain={case.cdomain:g}"])
    return make_record(
        RECORD, f"Rail of the {variant.name} macro under a slow charge",
        variant.made_by("slow-charge", "runs/slow_charge.py"), view(variant),
        commands, tables, notes(limit, rows))


if __name__ == "__main__":
    sys.exit(main())
