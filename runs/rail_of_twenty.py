#!/usr/bin/env python3
# ==============================================================================
# rail_of_twenty.py  Twenty clamp models on a resistive bus
# ==============================================================================

import datetime
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.record import commit_label  # noqa: E402
from measure.rail import (  # noqa: E402
    RailError, format_table, magic_variant, read_model_card, read_waveforms,
    segment_resistance, sheet_resistance, temperature_coefficients, wave_names,
    worst, zap_figures)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"
RESISTORS = PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_resistors.spice"

BUILD = ROOT / "build" / "rail"
RECORD = ROOT / "runs" / "rail_of_twenty.txt"
OSDI = ROOT / "build" / "model" / "abeclamp.osdi"
CONFIG = "signoff/abeclamp.toml"
LIMITS = "signoff/abeclamp.limits.toml"

CORNERS = ("tt", "ss_hot")
CHECK_CORNER = "tt"

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------

# A representative domain ring: VDD on metal 5 stacked over VSS on metal 4 in
# one 20 um channel, with a clamp every 200 um. Each segment is then 10
# squares, 0.29 and 0.47 Ohm at typical, several times the 0.1 Ohm slope of a
# latched clamp, so the bus and not the clamps sets how far the current
# spreads.
COUNT = 20
CHECK_COUNT = 3
PITCH_UM = 200.0
WIDTH_UM = 20.0
RAILS = (
    ("vdd", "metal 5", "allm5", "sky130_fd_pr__res_generic_m5"),
    ("vss", "metal 4", "allm4", "sky130_fd_pr__res_generic_m4"),
)
CDOMAIN = 1e-12

# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

TLP_AMPS = 1.0
TLP_OHMS = 50
HBM_VOLTS = 2000
HBM_FARADS = 100e-12
HBM_OHMS = 1500
HBM_HENRIES = 7.5e-6


ZAPS = (("end", 1), ("middle", COUNT // 2))

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

TLP_SOURCE = """\
* TLP, 50 Ohm, 2 ns edges, 100 ns flat
.param vtlp = 53.5
vtlp   src 0  pulse(0 {{vtlp}} 1n 2n 2n 100n 1)
rtlp   src vdd{pad}  {ohms}
"""

TLP_CONTROL = """\
* Pass one, then set the open-circuit voltage for {amps} A
tran 20p 140n
meas tran rail_first avg v(vdd{pad}) from=30n to=90n
let vnext = {ohms} * {amps} + rail_first
alterparam vtlp = $&vnext
reset

* Pass two
tran 20p 140n
meas tran rail_v avg v(vdd{pad}) from=30n to=90n
meas tran itlp avg i(vtlp) from=30n to=90n
let current_a = -itlp
print rail_v current_a
let isource = -i(vtlp)
"""

HBM_SOURCE = """\
* HBM, {volts} V on {farads} through {ohms} Ohm and {henries} H
chbm   hbm 0  {farads}  ic={volts}
rhbm   hbm hbmr  {ohms}
lhbm   hbmr vdd{pad}  {henries}  ic=0
"""

HBM_CONTROL = """\
tran 0.1n 1u 0 0.5n uic
meas tran rail_peak_v max v(vdd{pad})
meas tran current_peak_a max i(lhbm)
print rail_peak_v current_peak_a
let isource = i(lhbm)
"""

MACRO_INCLUDES = """\
.include {root}/circuits/abeclamp_detector.sp
.include {root}/circuits/abeclamp_bigfet.sp
.include {root}/circuits/abeclamp_pad.sp
.include {root}/circuits/abeclamp.sp
"""


def vss(n, pad):
    return "0" if n == pad else f"vss{n}"


def bus_deck(title, count, pad, rvdd, rvss, pulse, card=None):
    """Deck of count clamps on the bus, zapped at clamp pad.

    With a model card the clamps are abeclamp_va instances, and without one
    they are abeclamp macros for signoff to fill with the drawn blocks.
    """
    lines = [f"* {title}", ""]
    if card is None:
        lines.append(MACRO_INCLUDES.format(root=ROOT))
    else:
        lines += [f".model abeclamp_fit abeclamp_va {card}", ""]

    # Clamps, each behind a 0 V ammeter
    lines.append("* Clamps, domain capacitance and ammeters")
    for n in range(1, count + 1):
        ground = vss(n, pad)
        lines.append(f"vclamp{n}  vdd{n} tap{n}  0")
        if card is None:
            lines += [
                f"xclamp{n}  tap{n} {ground} pad{n} gate{n}  abeclamp",
                f"xload{n}   gate{n} {ground} {ground} {ground}  sky130_fd_pr__nfet_01v8"
                "  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
                f"rpad{n}    pad{n} {ground}  1e9",
            ]
        else:
            lines.append(f"nclamp{n}  tap{n} {ground}  abeclamp_fit")
        lines.append(f"cdom{n}    vdd{n} {ground}  {CDOMAIN:g}")
    lines.append("")

    lines.append("* Bus segments")
    for n in range(1, count):
        lines.append(f"rvdd{n}  vdd{n} vdd{n + 1}  {rvdd:.6g}")
        lines.append(f"rvss{n}  {vss(n, pad)} {vss(n + 1, pad)}  {rvss:.6g}")
    lines.append("")

    if pulse == "tlp":
        lines.append(TLP_SOURCE.format(pad=pad, ohms=TLP_OHMS))
        control = TLP_CONTROL.format(pad=pad, ohms=TLP_OHMS, amps=TLP_AMPS)
    else:
        lines.append(HBM_SOURCE.format(pad=pad, volts=HBM_VOLTS, farads=f"{HBM_FARADS:g}",
                                       ohms=HBM_OHMS, henries=f"{HBM_HENRIES:g}"))
        control = HBM_CONTROL.format(pad=pad)

    lines.append(".control")
    if card is not None:
        lines.append(f"pre_osdi {OSDI}")
    lines.append(control)
    for n in range(1, count + 1):
        rail = f"v(vdd{n})" if n == pad else f"v(vdd{n}) - v(vss{n})"
        lines.append(f"let rail{n} = {rail}")
        lines.append(f"let iclamp{n} = i(vclamp{n})")
    lines.append("wrdata rail.txt " + " ".join(wave_names(count)))
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, cwd=ROOT):
    """Run a command with its output in log; a non-zero exit is a failure."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        where = Path(log).resolve().relative_to(ROOT)
        raise RailError(f"{' '.join(command[:3])} exited with {result.returncode}, see {where}")
    return text


def run_model(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    stale = folder / "rail.txt"
    if stale.exists():
        stale.unlink()
    text = run(["ngspice", "-b", "deck.sp"], folder / "deck.log", cwd=folder)
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or lowered.endswith("failed!"):
            raise RailError(f"ngspice on {folder.relative_to(ROOT)}/deck.sp: {line.strip()}")
    return folder / "rail.txt"


def corner_settings():
    """Temperature and passives of each corner of the sign-off configuration."""
    corners = {}
    for path in (LIMITS, CONFIG):
        with open(ROOT / path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                corners[corner["name"]] = corner
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RailError("corners not in the configuration: " + ", ".join(missing))
    return corners


def fit_models(record):
    """Fresh fits of the model at each corner, as model cards."""
    out = BUILD / "fit"
    log = BUILD / "fit.log"
    command = ["signoff", "sim", CONFIG, "model_check", "--corner", ",".join(CORNERS),
               "--out", str(out.relative_to(ROOT)), "-j", "2"]
    record.section("Fit")
    record.line("$ " + " ".join(command))
    shutil.rmtree(out, ignore_errors=True)
    try:
        run(command, log)
    finally:
        if log.exists():
            record.lines += [line for line in log.read_text().splitlines()
                             if line.startswith("model_check ")]

    cards = {}
    rows = []
    names = []
    for corner in CORNERS:
        path = out / "spec" / "model_check" / corner / "abeclamp_fit.model"
        if not path.is_file():
            raise RailError(f"the fit wrote no {path.relative_to(ROOT)}")
        parameters = read_model_card(path.read_text())
        if rows and list(parameters) != names:
            raise RailError(f"the fit at {corner} gives other parameters than at {CORNERS[0]}")
        names = list(parameters)
        cards[corner] = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
        rows.append([corner] + [f"{value:.6g}" for value in parameters.values()])
    record.blank()
    record.line("Parameters of abeclamp_va as fitted (SI units), read from each corner's")
    record.line("abeclamp_fit.model:")
    record.blank()
    record.lines += format_table(["corner"] + names, rows)
    return cards


def bus_resistance(record, corners):
    tech = TECH.read_text()
    models = RESISTORS.read_text()
    record.section("Bus")
    record.lines += [
        f"{COUNT} clamps at a {PITCH_UM:g} um pitch, VDD on metal 5 stacked over VSS on metal 4,",
        f"both {WIDTH_UM:g} um wide, so each segment is {PITCH_UM / WIDTH_UM:g} squares. The pair stands for a",
        "domain ring in one 20 um channel. Its segment resistance is several times",
        "the slope of a latched clamp, so the bus sets how far the current spreads.",
        "Sheet resistance is that of the kit's Magic extraction (sky130A.tech) for",
        "the corner's passives, and the temperature coefficients are those of the",
        "kit's metal resistor models. Each clamp taps the bus where it sits, with",
        f"{CDOMAIN * 1e12:g} pF of domain capacitance.",
        "",
    ]
    rows = []
    resistance = {}
    for corner in CORNERS:
        settings = corners[corner]
        variant = magic_variant(settings.get("res"), settings.get("cap"))
        temp = float(settings["temp"])
        for rail, layer, magic_layer, device in RAILS:
            sheet = sheet_resistance(tech, magic_layer, variant)
            tc1, tc2, tref = temperature_coefficients(models, device)
            ohms = segment_resistance(sheet, PITCH_UM, WIDTH_UM, temp, tc1, tc2, tref)
            resistance[corner, rail] = ohms
            rows.append([corner, rail.upper(), layer.replace(" ", ""), variant,
                         1e3 * sheet, temp, ohms / (sheet * PITCH_UM / WIDTH_UM),
                         ohms])
    record.lines += format_table(
        ["corner", "rail", "layer", "variant", "sheet_mohm", "temp_c", "temp_factor",
         "segment_ohm"], rows)
    return resistance


def zap_case(name, title, pulse, count, pad, rvdd, rvss, card=None,
             folder=None):
    """One zap on the model bus, or on a signoff run folder's waveforms."""
    if folder is None:
        deck = bus_deck(f"abeclamp {name}: {title}", count, pad, rvdd, rvss, pulse, card)
        waves = run_model(BUILD / "model" / name, deck)
    else:
        waves = folder / "rail.txt"
    seconds, vectors = read_waveforms(waves, wave_names(count))
    figures = zap_figures(seconds, vectors, count, pad, pulse)

    # The amplitude pass and the source must have delivered the pulse
    if pulse == "tlp":
        expected, unit, tolerance = 1e3 * TLP_AMPS, "mA", 0.01
    else:
        expected, unit, tolerance = 1e9 * HBM_FARADS * HBM_VOLTS, "nC", 0.02
    if abs(figures["source"] - expected) > tolerance * expected:
        raise RailError(f"the zap delivered {figures['source']:.4g} {unit}, "
                        f"not {expected:.4g} {unit}")
    return figures


def case_table(figures, pulse):
    count = len(figures["share"])
    if pulse == "tlp":
        header = ["clamp", "position_mm", "current_ma", "share_pct", "rail_peak_v",
                  "rail_mean_v"]
    else:
        header = ["clamp", "position_mm", "charge_nc", "share_pct", "rail_peak_v"]
    rows = []
    for n in range(count):
        row = [n + 1, f"{n * PITCH_UM / 1000:.1f}", figures["amount"][n],
               figures["share"][n], figures["rail_peak"][n]]
        if pulse == "tlp":
            row.append(figures["rail_mean"][n])
        rows.append(row)
    lines = format_table(header, rows)

    pad, far = figures["pad"], figures["far"]
    summary = []
    for label, n in (("pad", pad), ("far", far)):
        row = [label, n, figures["rail_peak"][n - 1]]
        if pulse == "tlp":
            row.append(figures["rail_mean"][n - 1])
        summary.append(row)
    rail_header = ["rail", "clamp", "peak_v"] + (["mean_v"] if pulse == "tlp" else [])
    return lines + [""] + format_table(rail_header, summary)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class Record:
    def __init__(self):
        self.lines = []
        self.failures = []
        self.times = []

    def section(self, title):
        self.lines += ["", f"== {title}"]

    def line(self, text):
        self.lines.append(text)

    def blank(self):
        self.lines.append("")

    def fail(self, what, error):
        self.failures.append(f"{what}: {error}")
        self.lines.append(f"FAILED: {what}: {error}")

    def timed(self, what, started):
        self.times.append([what, f"{time.monotonic() - started:.1f}"])


def model_cases(record, cards, resistance):
    results = {}
    record.section("Pulses")
    record.lines += [
        f"TLP: {TLP_OHMS} Ohm, 2 ns edges, 100 ns flat, its amplitude set in a first pass",
        f"for a {TLP_AMPS:g} A mean from 30 to 90 ns. A clamp's figure is its mean current over",
        "30 to 90 ns, and the rail's mean is taken over the same window.",
        f"HBM: {HBM_FARADS * 1e12:g} pF charged to {HBM_VOLTS} V, discharged through "
        f"{HBM_OHMS / 1e3:g} kOhm and a {HBM_HENRIES * 1e6:g} uH",
        "series inductance (L/R of 5 ns), over 1 us. A clamp's figure is its charge",
        "over the run. rise_ns is the 10 to 90 % rise of the zap's current.",
        "Each pulse is applied from VDD to VSS at clamp 1 (end) and at clamp",
        f"{ZAPS[1][1]} (middle). The far end is clamp {COUNT}, the farther of the two ends",
        "in both cases. The rail is VDD minus VSS at a clamp, and its peak is taken",
        "over the whole run.",
    ]
    for corner in CORNERS:
        for pulse in ("tlp", "hbm"):
            for where, pad in ZAPS:
                name = f"{pulse}_{where}_{corner}"
                title = (f"{pulse.upper()} at clamp {pad} ({where}) of {COUNT}, "
                         f"model fitted at {corner}")
                record.section(f"Case {name}")
                record.line(title)
                if corner not in cards:
                    record.fail(name, f"no fitted model at {corner}")
                    continue
                started = time.monotonic()
                try:
                    figures = zap_case(name, title, pulse, COUNT, pad,
                                       resistance[corner, "vdd"], resistance[corner, "vss"],
                                       card=cards[corner])
                except RailError as error:
                    record.fail(name, error)
                    continue
                finally:
                    record.timed(f"model_{name}", started)
                if pulse == "tlp":
                    record.line(f"zap current {figures['source']:.4g} mA, mean of 30 to 90 ns")
                else:
                    record.line(f"zap charge {figures['source']:.4g} nC, "
                                f"peak {figures['source_peak']:.3g} A, "
                                f"rise {figures['rise_ns']:.3g} ns")
                record.blank()
                record.lines += case_table(figures, pulse)
                results[name] = figures
    return results


def summary(record, results):
    record.section("Worst over the cases")
    if not results:
        record.line("no case ran")
        return
    rows = []
    for label, pick in (
            ("pad_rail_peak_v", lambda f: f["rail_peak"][f["pad"] - 1]),
            ("far_rail_peak_v", lambda f: f["rail_peak"][f["far"] - 1]),
            ("tlp_pad_rail_mean_v", lambda f: f["rail_mean"][f["pad"] - 1]
             if "rail_mean" in f else None),
            ("largest_share_pct", lambda f: max(f["share"]))):
        figures = [(name, pick(f)) for name, f in results.items() if pick(f) is not None]
        name, value = worst(figures)
        rows.append([label, value, name])
    record.lines += format_table(["figure", "worst", "case"], rows)


def check(record, cards, resistance):
    """Three extracted clamps through signoff against three models, TLP at an end."""
    record.section("Check against extracted clamps")
    count, pad = CHECK_COUNT, 1
    rvdd = resistance[CHECK_CORNER, "vdd"]
    rvss = resistance[CHECK_CORNER, "vss"]
    title = (f"TLP at clamp 1 of {count}, {CHECK_CORNER}, same bus: "
             f"{rvdd:.4g} Ohm on VDD and {rvss:.4g} Ohm on VSS a segment")
    record.line(title)

    # Transistors
    # The scratch configuration adds one bench to a copy of the sign-off
    # configuration, so signoff fills each abeclamp with the extracted
    # detector and BigFET, as in every other bench.
    deck = BUILD / "rail_three.sp"
    deck.write_text(bus_deck(f"abeclamp rail_three bench: {title}", count, pad, rvdd,
                             rvss, "tlp"))
    config = BUILD / "abeclamp_rail.toml"
    config.write_text((ROOT / CONFIG).read_text() +
                      "\n[[bench]]\nname = \"rail_three\"\n"
                      f"deck = \"{deck.relative_to(ROOT)}\"\n")
    out = BUILD / "check"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "rail_three", "--corner",
               CHECK_CORNER, "--out", str(out.relative_to(ROOT)), "-j", "2"]
    record.line("$ " + " ".join(command))
    shutil.rmtree(out, ignore_errors=True)
    started = time.monotonic()
    transistors = model = None
    try:
        text = run(command, BUILD / "check.log")
        record.lines += [line for line in text.splitlines() if line.startswith("rail_three ")]
        transistors = zap_case("check_transistors", title, "tlp", count, pad,
                               rvdd, rvss, folder=out / "spec" / "rail_three" / CHECK_CORNER)
    except RailError as error:
        record.fail("check on the extracted clamps", error)
    finally:
        record.timed("check_transistors", started)

    # Models
    started = time.monotonic()
    try:
        if CHECK_CORNER not in cards:
            raise RailError(f"no fitted model at {CHECK_CORNER}")
        model = zap_case("check_model", title, "tlp", count, pad, rvdd, rvss,
                         card=cards[CHECK_CORNER])
    except RailError as error:
        record.fail("check on the models", error)
    finally:
        record.timed("check_model", started)
    if transistors is None or model is None:
        return

    record.line("Transistors: detector, BigFET and pad cell extracted.")
    record.line("Model: abeclamp_va with the parameters fitted at " + CHECK_CORNER + ".")
    record.blank()
    rows = []
    for n in range(count):
        rows.append([n + 1, transistors["amount"][n], model["amount"][n],
                     transistors["share"][n], model["share"][n],
                     model["share"][n] - transistors["share"][n]])
    record.lines += format_table(["clamp", "transistors_ma", "model_ma", "transistors_pct",
                                  "model_pct", "difference_pts"], rows)
    record.blank()
    rows = []
    far = transistors["far"]
    for label, n, kind in (("pad_peak_v", pad, "rail_peak"), ("pad_mean_v", pad, "rail_mean"),
                           ("far_peak_v", far, "rail_peak"), ("far_mean_v", far, "rail_mean")):
        measured = transistors[kind][n - 1]
        predicted = model[kind][n - 1]
        rows.append([label, n, measured, predicted, predicted - measured,
                     100 * (predicted - measured) / measured])
    record.lines += format_table(["rail", "clamp", "transistors", "model", "difference_v",
                                  "difference_pct"], rows)
    record.blank()
    record.lines += [
        "The means rest on the fitted holding line. The peaks come from the first",
        "nanoseconds of the pulse, before the clamps latch, which the model sets",
        "with its fixed vtrig and tlatch rather than with fitted figures.",
    ]


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    record = Record()
    started_all = time.monotonic()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = commit_label(ROOT, ["circuits", "layout", "models", "measure",
                                 "runs/rail_of_twenty.py", "signoff"])

    cards = {}
    resistance = {}
    started = time.monotonic()
    try:
        cards = fit_models(record)
    except (RailError, OSError) as error:
        record.fail("fit", error)
    finally:
        record.timed("fit", started)

    try:
        resistance = bus_resistance(record, corner_settings())
    except (RailError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        record.fail("bus", error)

    if resistance:
        results = model_cases(record, cards, resistance)
        summary(record, results)
        check(record, cards, resistance)

    record.timed("total", started_all)
    record.section("Times")
    record.line("Wall-clock seconds of each part on this machine:")
    record.blank()
    record.lines += format_table(["part", "seconds"], record.times)

    record.section("Failures")
    record.lines += record.failures or ["none"]

    status = "FAILED, see Failures below" if record.failures else "every fit and simulation ran"
    header = [
        "Rail of twenty abeclamp clamps on a resistive bus, behavioural model",
        "",
        "Made by:  make rail (runs/rail_of_twenty.py)",
        f"Date:     {date}",
        f"Commit:   {commit}",
        "View:     model (abeclamp_va, models/abeclamp.va), fitted at each corner to the",
        "          extracted detector and BigFET and the pad cell's schematic",
        f"Status:   {status}",
    ]
    RECORD.write_text("\n".join(header + record.lines) + "\n")
    print("\n".join(header + record.lines))
    print(f"rail_of_twenty: written to {RECORD.relative_to(ROOT)}")
    return 1 if record.failures else 0


if __name__ == "__main__":
    sys.exit(main())
