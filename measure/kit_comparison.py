# ==============================================================================
# kit_comparison.py  abeclamp against the kit's rail clamp
# ==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.record import commit_label  # noqa: E402
from measure.simlines import parse_line  # noqa: E402
from measure.variants import library_cells, variant as variant_named  # noqa: E402

KIT_CELL = "sky130_fd_io__top_lvclamp"
KIT_GDS = "sky130A/libs.ref/sky130_fd_io/gds/sky130_fd_io.gds"
PROJECT_CELLS = ("abeclamp_detector", "abeclamp_bigfet", "abeclamp_pad")
KIT_TABLES = "runs/kit_comparison.toml"

# TLP amplitude tolerance of the two-pass benches
TLP_CURRENT_A = 1.0
TLP_TOLERANCE = 0.01


# ------------------------------------------------------------------------------
# Figures compared
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    key: str
    label: str
    unit: str
    bench: str
    kit_bench: str
    name: str
    at: tuple = ()
    rows: tuple = ()


FIGURES = (
    Figure("standby", "Standby supply current", "nA",
           "leakage", "kit_leakage", "supply_na",
           rows=("leakage_typical", "leakage_hot")),
    Figure("poweron", "Power-on, supply current from 100 ns after the edge", "uA",
           "poweron", "kit_poweron", "current_ua", rows=("poweron_current",)),
    Figure("poweron_peak", "Power-on, clamp current peak during the edge", "mA",
           "poweron", "kit_poweron", "clamp_peak_ma"),
    Figure("glitch_1p", "Glitch, supply current from 300 ns after, 1 pF", "uA",
           "glitch", "kit_glitch", "current_ua",
           at=(("cdomain", 1e-12),), rows=("glitch_release",)),
    Figure("glitch_1n", "Glitch, supply current from 300 ns after, 1 nF", "uA",
           "glitch", "kit_glitch", "current_ua",
           at=(("cdomain", 1e-9),), rows=("glitch_release",)),
    Figure("glitch_peak_1p", "Glitch, clamp current peak, 1 pF", "mA",
           "glitch", "kit_glitch", "clamp_peak_ma", at=(("cdomain", 1e-12),)),
    Figure("glitch_peak_1n", "Glitch, clamp current peak, 1 nF", "mA",
           "glitch", "kit_glitch", "clamp_peak_ma", at=(("cdomain", 1e-9),)),
    Figure("rail", "1 A TLP, rail mean of 30 to 90 ns", "V",
           "tlp_1a", "kit_tlp_1a", "rail_v", rows=("rail_1a",)),
    Figure("rail_peak", "1 A TLP, rail peak of 0 to 10 ns", "V",
           "tlp_1a", "kit_tlp_1a", "rail_peak_v"),
)

# Values are kept under "abeclamp" for the variant's macro, whichever it is
CLAMPS = ("abeclamp", "kit")
KIT_BENCHES = tuple(sorted({figure.kit_bench for figure in FIGURES}))


# ------------------------------------------------------------------------------
# Variant and kit clamp
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pairing:
    name: str = "abeclamp"
    kit_cell: str = KIT_CELL
    kit_label: str = "kit lvclamp"
    cells: tuple = PROJECT_CELLS
    drawn: bool = True
    limits: str = "signoff/abeclamp.limits.toml"


def kit_table(path, name):
    """Return the variant's table of the kit comparison file."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if name not in data:
        raise ValueError(f"{path} has no table {name}")
    table = data[name]
    for key in ("kit_cell", "kit_label", "bench", "spec"):
        if key not in table:
            raise ValueError(f"table {name} of {path} has no {key}")
    decks = {bench.get("name") for bench in table["bench"]}
    missing = [bench for bench in KIT_BENCHES if bench not in decks]
    if missing:
        raise ValueError(f"table {name} of {path} lacks bench "
                         + ", ".join(missing))
    return table


def pairing_of(variant, table, root=ROOT):
    return Pairing(variant.name, table["kit_cell"], table["kit_label"],
                   library_cells(root / variant.config), variant.drawn,
                   variant.limits)


def toml_value(value):
    """Return a value as TOML text, for the types that a bench or row holds."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ValueError(f"{value!r} has no TOML form here")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}"
                               for key, item in value.items()) + "}"
    raise ValueError(f"{value!r} has no TOML form here")


def config_blocks(table):
    """Return the [[bench]] and [[spec]] blocks of a variant's table."""
    lines = []
    for kind in ("bench", "spec"):
        for entry in table[kind]:
            lines += ["", f"[[{kind}]]"]
            lines += [f"{key} = {toml_value(value)}"
                      for key, value in entry.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Printed runs
# ------------------------------------------------------------------------------

OTHER_LINES = ("row ", "Not a sign-off", "note:")


def parse_runs(text, benches):
    """Return {(bench, corner, at): {name: value}} from signoff sim output."""
    runs = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith(OTHER_LINES):
            continue
        if line.split()[0] not in benches:
            raise ValueError(f"unexpected line: {line.strip()!r}")
        run = parse_line(line, ())
        key = (run.bench, run.corner, tuple(sorted(run.at)))
        if key in runs:
            raise ValueError(f"run printed twice: {line.strip()!r}")
        runs[key] = run.figures
    if not runs:
        raise ValueError("no runs printed")
    return runs


def figure_value(runs, bench, corner, at, name):
    key = (bench, corner, tuple(sorted(at)))
    if key not in runs:
        raise ValueError(f"no run of {bench} at {corner} {dict(at)}")
    if name not in runs[key]:
        raise ValueError(f"{bench} at {corner} printed no {name}")
    value = runs[key][name]
    if not math.isfinite(value):
        raise ValueError(f"{bench} {name} at {corner} is {value}")
    return value


def check_tlp_current(runs, corners):
    """Fail when a TLP bench missed its 1 A amplitude."""
    for bench in ("tlp_1a", "kit_tlp_1a"):
        for corner in corners:
            current = figure_value(runs, bench, corner, (), "current_a")
            if abs(current - TLP_CURRENT_A) > TLP_TOLERANCE * TLP_CURRENT_A:
                raise ValueError(f"{bench} at {corner} drove {current:g} A, "
                                 f"not {TLP_CURRENT_A:g} A within 1 %")


# ------------------------------------------------------------------------------
# Limits and verdicts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    maximum: float | None
    minimum: float | None
    corners: tuple | None


def read_rows(path):
    """Return the locked rows of a limits file by name."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    for spec in data.get("spec", []):
        corners = spec.get("corners")
        rows[spec["name"]] = Row(spec["name"], spec.get("max"), spec.get("min"),
                                 tuple(corners) if corners else None)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def row_at(figure, corner, rows):
    """Return the row that holds the figure at this corner, or None."""
    found = None
    for name in figure.rows:
        if name not in rows:
            raise ValueError(f"row {name} is not in the limits file")
        row = rows[name]
        if row.corners is None or corner in row.corners:
            if found is not None:
                raise ValueError(f"rows {found.name} and {name} both hold "
                                 f"{figure.key} at {corner}")
            found = row
    return found


def verdict(value, row):
    if row is None:
        return ""
    if row.maximum is not None and value > row.maximum:
        return "missed"
    if row.minimum is not None and value < row.minimum:
        return "missed"
    return "met"


def limit_text(row):
    if row is None:
        return ""
    parts = []
    if row.minimum is not None:
        parts.append(f">= {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"<= {row.maximum:g}")
    return ", ".join(parts)


# ------------------------------------------------------------------------------
# Comparison table
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    figure: Figure
    corner: str
    values: dict
    row: Row | None
    verdicts: dict = field(default_factory=dict)


def build_table(runs, corners, rows):
    """Return one entry a figure and corner, with both clamps' values."""
    entries = []
    for figure in FIGURES:
        for corner in corners:
            values = {
                "abeclamp": figure_value(runs, figure.bench, corner,
                                         figure.at, figure.name),
                "kit": figure_value(runs, figure.kit_bench, corner,
                                    figure.at, figure.name),
            }
            row = row_at(figure, corner, rows)
            entries.append(Entry(figure, corner, values, row,
                                 {clamp: verdict(values[clamp], row)
                                  for clamp in CLAMPS}))
    return entries


def worst(values):
    """Return the index and value of the largest of the values."""
    if not values:
        raise ValueError("no values to pick from")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


def misses(entries, clamp):
    """Return {row name: (worst value, corner, unit)} of the missed rows."""
    missed = {}
    for entry in entries:
        if entry.verdicts[clamp] != "missed":
            continue
        value = entry.values[clamp]
        name = entry.row.name
        if name not in missed or value > missed[name][0]:
            missed[name] = (value, entry.corner, entry.figure.unit)
    return missed


def ratio(entry):
    """Return the kit clamp's figure over abeclamp's."""
    if entry.values["abeclamp"] == 0:
        raise ValueError(f"abeclamp's {entry.figure.key} at {entry.corner} is zero")
    return entry.values["kit"] / entry.values["abeclamp"]


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e5 or magnitude < 1e-3:
        return f"{value:.3e}"
    return f"{value:.4g}"


def aligned(lines):
    """Columns of text under a header line and a rule of dashes."""
    widths = [max(len(line[column]) for line in lines)
              for column in range(len(lines[0]))]
    text = []
    for position, line in enumerate(lines):
        text.append("  ".join(cell.ljust(width) for cell, width
                              in zip(line, widths)).rstrip())
        if position == 0:
            text.append("  ".join("-" * width for width in widths))
    return "\n".join(text)


def format_table(entries, pairing=Pairing()):
    name = pairing.name
    header = ("Figure", "Unit", "Corner", name, "kit clamp",
              f"kit/{name}", "Limit", name, "kit clamp")
    lines = [header]
    for entry in entries:
        lines.append((entry.figure.label, entry.figure.unit, entry.corner,
                      number(entry.values["abeclamp"]),
                      number(entry.values["kit"]), number(ratio(entry)),
                      limit_text(entry.row),
                      entry.verdicts["abeclamp"] or "-",
                      entry.verdicts["kit"] or "-"))
    return aligned(lines)


# ------------------------------------------------------------------------------
# Area and views
# ------------------------------------------------------------------------------

def block_areas(layout_dir, kit_gds, pairing=Pairing()):
    """Return (name, width, height, area, source) of every block compared.

    A variant that is not drawn has no blocks of its own here.
    """
    from layout.render import area_of

    blocks = []
    for cell in pairing.cells if pairing.drawn else ():
        gds = Path(layout_dir) / f"{cell}.gds"
        width, height = area_of(str(ROOT / gds), cell)
        blocks.append((cell, width, height, width * height, f"drawn, {gds}"))
    width, height = area_of(str(kit_gds), pairing.kit_cell)
    blocks.append((pairing.kit_cell, width, height, width * height,
                   f"kit GDS, {KIT_GDS}"))
    return blocks


def format_areas(blocks, pairing=Pairing()):
    lines = [("Block", "Size (um)", "Area (um2)", "Source")]
    ours = [block for block in blocks if block[0] != pairing.kit_cell]
    others = [block for block in blocks if block[0] == pairing.kit_cell]
    for name, width, height, area, source in ours:
        size = f"{width:.2f} x {height:.2f}" if width is not None else "-"
        lines.append((name, size, f"{area:.0f}", source))
    if ours:
        total = sum(block[3] for block in ours)
        lines.append((f"{pairing.name}, all blocks", "-", f"{total:.0f}",
                      "sum of the drawn blocks"))
    for name, width, height, area, source in others:
        lines.append((name, f"{width:.2f} x {height:.2f}", f"{area:.0f}", source))
    return aligned(lines)


def view_of(cells_text, cell):
    """Return "extracted" or "schematic" from a run's cells.spice."""
    comments = []
    for line in cells_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            heading = " ".join(comments)
            return "extracted" if "extracted" in heading else "schematic"
        if line.startswith("*"):
            comments.append(line)
        elif line.strip():
            comments = []
    raise ValueError(f"the run's cells hold no .subckt {cell}")


def kit_kept(deck_text, kit_cell=KIT_CELL):
    """Fail unless the run deck still holds the kit's clamp."""
    pattern = re.compile(rf"^\.subckt\s+{kit_cell}\s", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(deck_text):
        raise ValueError(f"the run deck holds no .subckt {kit_cell}")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

COLOURS = {"abeclamp": "#1f5fa8", "kit": "#c8742a"}


def panel_values(entries, keys, corners):
    """Return {clamp: [value a corner]}, the worst of the keys at each corner."""
    found = {(entry.figure.key, entry.corner): entry for entry in entries}
    result = {clamp: [] for clamp in CLAMPS}
    limits = []
    for corner in corners:
        chosen = [found[(key, corner)] for key in keys]
        for clamp in CLAMPS:
            _, value = worst([entry.values[clamp] for entry in chosen])
            result[clamp].append(value)
        rows = [entry.row for entry in chosen if entry.row is not None]
        limits.append(rows[0].maximum if rows else None)
    return result, limits


def plot(entries, corners, blocks, caption, path, pairing=Pairing()):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    panels = (
        ("Standby current", "nA", ("standby",), True),
        ("Power-on, from 100 ns", "uA", ("poweron",), True),
        ("Glitch, from 300 ns after", "uA", ("glitch_1p", "glitch_1n"), True),
        ("Rail at 1 A TLP", "V", ("rail",), False),
        ("Power-on, clamp peak", "mA", ("poweron_peak",), False),
    )
    figure, axes = plt.subplots(2, 3, figsize=(9.0, 5.2))
    positions = np.arange(len(corners))
    width = 0.38
    names = {"abeclamp": pairing.name, "kit": pairing.kit_label}

    # Figures against corners
    for axis, (title, unit, keys, logarithmic) in zip(axes.flat, panels):
        values, limits = panel_values(entries, keys, corners)
        for offset, clamp in zip((-width / 2, width / 2), CLAMPS):
            axis.bar(positions + offset, values[clamp], width,
                     color=COLOURS[clamp], label=names[clamp])
        for position, limit in zip(positions, limits):
            if limit is not None:
                axis.hlines(limit, position - 0.48, position + 0.48,
                            colors="#c00000", linestyles="dashed", linewidth=1.2)
        if logarithmic:
            axis.set_yscale("log")
        else:
            axis.set_ylim(0, max(max(values["abeclamp"]), max(values["kit"]),
                                 *(limit for limit in limits if limit)) * 1.15)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel(unit, fontsize=8)
        axis.set_xticks(positions)
        axis.set_xticklabels(corners, fontsize=7, rotation=30)
        axis.tick_params(axis="y", labelsize=7)

    # Area
    axis = axes.flat[5]
    areas = {name: area for name, _, _, area, _ in blocks}
    bottom = 0.0
    if pairing.drawn:
        for block, label, shade in (("detector", "detector", "#1f5fa8"),
                                    ("bigfet", "BigFET", "#5b8fd0"),
                                    ("pad", "pad cell", "#a9c4e8")):
            name = f"{pairing.name}_{block}"
            axis.bar(0, areas[name], 0.6, bottom=bottom, color=shade,
                     label=label, edgecolor="white")
            bottom += areas[name]
        axis.legend(fontsize=6.5, loc="upper right")
    else:
        axis.text(0, areas[pairing.kit_cell] * 0.1, "not drawn\nyet",
                  ha="center", va="bottom", fontsize=7)
        axis.set_xlim(-0.6, 1.6)
    axis.bar(1, areas[pairing.kit_cell], 0.6, color=COLOURS["kit"])
    axis.set_xticks([0, 1])
    axis.set_xticklabels([pairing.name, pairing.kit_label], fontsize=7)
    axis.set_ylim(0, max(bottom, areas[pairing.kit_cell]) * 1.5)
    axis.set_title("Area", fontsize=9)
    axis.set_ylabel("um2", fontsize=8)
    axis.tick_params(axis="y", labelsize=7)

    axes.flat[0].legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, caption, fontsize=6.5, va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def lower_counts(entries):
    """Return {figure key: (corners where the kit is lower, corners)}."""
    counts = {}
    for entry in entries:
        lower, total = counts.get(entry.figure.key, (0, 0))
        kit_lower = entry.values["kit"] < entry.values["abeclamp"]
        counts[entry.figure.key] = (lower + kit_lower, total + 1)
    return counts


def summary(entries, pairing=Pairing()):
    lines = []
    for clamp, title in (("abeclamp", pairing.name), ("kit", "The kit clamp")):
        missed = misses(entries, clamp)
        if not missed:
            lines.append(f"{title} meets every row compared at every corner run.")
            continue
        for name, (value, corner, unit) in sorted(missed.items()):
            lines.append(f"{title} misses {name}, worst {number(value)} {unit} "
                         f"at {corner}.")

    labels = {figure.key: figure.label for figure in FIGURES}
    lines += ["", "Corners where the kit clamp's figure is the lower of the two:", ""]
    for key, (lower, total) in lower_counts(entries).items():
        lines.append(f"  {labels[key]}: {lower} of {total}")
    return lines


def paragraph(text):
    return textwrap.fill(text, width=96)


def format_record(header, views, entries, blocks, failures,
                  pairing=Pairing()):
    name = pairing.name
    text = list(header)
    text += ["", "Views"]
    text += [f"  {clamp:<11}{view}" for clamp, view in views]
    if failures:
        text += ["", "FAILED"] + [f"  {failure}" for failure in failures]
        return "\n".join(text) + "\n"

    figures = (
        "Every figure is printed by the benches named in the commands above. "
        f"Each kit bench is the twin of an {name} bench with the same "
        f"stimulus. {name}'s benches hold the whole macro with its pad cell "
        "and the sensor gate load, while the kit's hold its clamp alone. "
        f"{name}'s rail at 1 A includes its BigFET's strap resistance, which "
        "the kit's netlist leaves out. Limits are the specification's, read "
        f"from {pairing.limits}, and a blank limit means that no row holds "
        "the figure at that corner.")
    if not pairing.drawn:
        figures += (f" {name} is not drawn yet, so every one of its blocks is "
                    "simulated on its schematic, and its strap and contact "
                    f"resistances are the estimates in circuits/{name}.sp.")
    text += ["", "1 Figures", "", paragraph(figures), "",
             format_table(entries, pairing)]

    if pairing.drawn:
        area = "Areas are the bounding boxes of the drawn cells."
    else:
        area = (f"{name} is not drawn yet, so it has no area to set beside "
                "the kit clamp's. The kit clamp's area is the bounding box of "
                "its cell in the kit's GDS.")
    text += ["", "2 Area", "", paragraph(area), "",
             format_areas(blocks, pairing)]

    text += ["", "3 Rows", ""] + summary(entries, pairing)
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def corner_names(*paths):
    names = []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        names += [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise ValueError("no corners found")
    return names


def simulate(command, log):
    """Run one signoff sim command and return its printed output."""
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        tail = result.stdout.strip().splitlines()[-1:] or ["no output"]
        raise RuntimeError(f"exit status {result.returncode}: {tail[0]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="a variant against the kit clamp")
    parser.add_argument("--variant", default="abeclamp")
    parser.add_argument("--scratch")
    parser.add_argument("--record")
    parser.add_argument("--plot")
    parser.add_argument("--jobs", default="2")
    args = parser.parse_args(argv)

    try:
        variant = variant_named(args.variant)
        table = kit_table(ROOT / KIT_TABLES, variant.name)
        pairing = pairing_of(variant, table)
        blocks_text = config_blocks(table)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"kit_comparison: {error}", file=sys.stderr)
        return 1
    scratch_name = args.scratch or f"build/kitclamp{variant.suffix}"
    record_name = args.record or variant.output("runs", "kit_clamp_comparison", "txt")
    plot_name = args.plot or variant.output("doc", "kit_clamp_comparison", "png")

    scratch = ROOT / scratch_name
    scratch.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    limits = ROOT / variant.limits
    base = ROOT / variant.config

    # Scratch configuration
    # The kit benches and their stretch rows join a copy of the sign-off
    # configuration, so both clamps run on the same models and corners.
    config = scratch / "kit_comparison.toml"
    config.write_text(base.read_text() + "\n" + blocks_text)
    config_name = str(config.relative_to(ROOT))
    corners = corner_names(limits, base)
    corner_list = ",".join(corners)
    common = ["--corner", corner_list, "--samples", "0", "-j", args.jobs]
    steady = ["leakage", "poweron", "tlp_1a", "kit_leakage", "kit_poweron",
              "kit_tlp_1a"]
    glitches = ["glitch", "kit_glitch"]
    commands = [
        (["signoff", "sim", config_name, *steady, *common,
          "--out", f"{scratch_name}/steady"], steady, "steady"),
        (["signoff", "sim", config_name, *glitches, *common,
          "--at", "cdomain=1e-12,1e-9", "--out", f"{scratch_name}/glitch"],
         glitches, "glitch"),
    ]

    commit = commit_label(ROOT, ["Makefile", "benches", "circuits", "layout", "measure",
                                 KIT_TABLES, "signoff"])
    now = datetime.now(timezone.utc)
    made_by = variant.made_by("kit-comparison", "measure/kit_comparison.py")
    header = [
        f"Comparison of {variant.name} with the kit's {pairing.kit_cell}",
        "",
        f"Made by:  {made_by}",
        f"Date:     {now:%Y-%m-%d %H:%M} UTC",
        f"Commit:   {commit}",
        f"Corners:  {', '.join(corners)}",
    ]
    header += [("Command:  " if position == 0 else "          ") + " ".join(command)
               for position, (command, _, _) in enumerate(commands)]

    views = [(variant.name, "not read"), ("kit", "not read")]
    failures = []
    entries, blocks = [], []
    try:
        runs = {}
        for command, benches, name in commands:
            text = simulate(command, scratch / f"{name}.log")
            runs.update(parse_runs(text, benches))
        check_tlp_current(runs, corners)

        # Views from the run decks
        cells = (scratch / "steady/spec/leakage" / corners[0] / "cells.spice").read_text()
        views[0] = (variant.name, ", ".join(f"{cell} {view_of(cells, cell)}"
                                            for cell in pairing.cells))
        kit_deck = (scratch / "steady/spec/kit_leakage" / corners[0] / "run.sp").read_text()
        kit_kept(kit_deck, pairing.kit_cell)
        views[1] = ("kit clamp", f"{pairing.kit_cell} schematic, from the kit's "
                    "netlist under libs.ref/sky130_fd_io/spice, kept by signoff "
                    "sim and run on the same models. The netlist carries no "
                    "wiring resistance and no junction areas.")

        entries = build_table(runs, corners, read_rows(limits))
        blocks = block_areas("build/layout", pdk / KIT_GDS, pairing)

        kit_label = pairing.kit_label[0].upper() + pairing.kit_label[1:]
        caption = (f"Made by {variant.command('kit-comparison')} at commit {commit}, "
                   f"{now:%Y-%m-%d}, from fresh simulations. {variant.name}: "
                   f"{views[0][1]}. {kit_label}: the kit's schematic netlist. "
                   "Dashed lines are the specification's limits. The glitch "
                   "panel shows the worse of 1 pF and 1 nF.")
        plot(entries, corners, blocks, caption, ROOT / plot_name, pairing)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        failures.append(str(error))

    record = ROOT / record_name
    record.write_text(format_record(header, views, entries, blocks, failures,
                                    pairing))
    if failures:
        # Remove a stale plot, so that a failed run cannot pass for a fresh one
        (ROOT / plot_name).unlink(missing_ok=True)
        print(f"kit_comparison: failed, see {record_name}: {failures[0]}",
              file=sys.stderr)
        return 1

    print(f"kit_comparison: written to {record_name} and {plot_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
