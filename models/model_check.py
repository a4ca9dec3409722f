#!/usr/bin/env python3
# ==============================================================================
# model_check.py  Fit the clamp model and compare it at 1 A
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model_fit import (  # noqa: E402
    FitError, charge_capacitance, fit_clamp, fit_coupling, rail_error_pct,
    read_columns, read_figures)

OSDI = ROOT / "build" / "model" / "abeclamp.osdi"

# Pulse currents of the fit, in A
# The holding line is fitted below 1 A and the fully driven BigFET above it,
# so the compared 1 A point is a prediction and not one of the fitted ones.
LINE_CURRENTS = (0.1, 0.25, 0.5, 0.75)
STEP_VOLTS = 0.2
STEP_BELOW_HOLD = 0.5
FULL_CURRENTS = (1.5, 2.0)
TRIGGER_VOLTS = 0.7
LATCH_SECONDS = 1e-9


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Variants
# The levels above the listed cells are written into the run folder without
# their .include lines, because $SIGNOFF_NETLIST already holds the children.
VARIANTS = {
    "abeclamp": {
        "levels": ("abeclamp",),
        "load":   "sky130_fd_pr__nfet_01v8",
        "vrail":  3.5,
    },
    "abeclamp33": {
        "levels": ("abeclamp33",),
        "load":   "sky130_fd_pr__nfet_g5v0d10v5",
        "vrail":  5.5,
    },
}

MACRO = """\
.include {header}
.include {netlist}
{levels}

xdut   vdd 0 pad gate  {top}
xload  gate 0 0 0  {load}  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""

STANDBY_DECK = """\
* abeclamp model_check standby: supply current after a slow ramp
{macro}
rpad   pad 0  1e9
vsup   vdd 0  pwl(0 0 10u {vdd} 20u {vdd})

.save i(vsup)

.control
tran 10n 20u
let isup = -i(vsup)
meas tran supply_mean avg isup from=19u to=20u
let leak_na = 1e9 * supply_mean
print leak_na
.endc

.end
"""

STEP_DECK = """\
* abeclamp model_check step: node A after a small rail step from standby
{macro}
rpad   pad 0  1e9

* {step} V in 0.5 ns, starting from the standby operating point
vsup   vdd 0  pwl(0 {vdd} 50n {vdd} 50.5n {top} 600n {top})

.save v(vdd) v(xdut.a) i(vsup)

.control
tran 0.1n 600n 0 0.2n
let isup = -i(vsup)
let drive = v(vdd) - v(xdut.a)
wrdata step.txt v(vdd) drive isup
.endc

.end
"""

TLP_DECK = """\
* abeclamp model_check tlp: pulse I-V and the 1 A pulse on the transistors
{macro}
cdom   vdd 0  1p
rpad   pad 0  1e9

.param vtlp = 10
vtlp   src 0  pulse(0 {{vtlp}} 1n 2n 2n 100n 1)
rtlp   src vdd  50

.save v(vdd) i(vtlp)

.control
{points}
* 1 A, two passes as the tlp_1a testbench
alterparam vtlp = {first}
reset
tran 20p 140n
meas tran rail_first avg v(vdd) from=30n to=90n
let vnext = 50 * 1.0 + rail_first
set vsecond = $&vnext
alterparam vtlp = $vsecond
reset
tran 20p 140n
meas tran rail_v avg v(vdd) from=30n to=90n
meas tran itlp avg i(vtlp) from=30n to=90n
let current_a = -itlp
let vtlp_v = $vsecond
print rail_v current_a vtlp_v
.endc

.end
"""

POINT = """\
alterparam vtlp = {vtlp}
reset
tran 50p 120n
meas tran rail_{n} avg v(vdd) from=30n to=90n
meas tran iavg_{n} avg i(vtlp) from=30n to=90n
let current_{n} = -iavg_{n}
print rail_{n} current_{n}
"""

MODEL_DECK = """\
* abeclamp model_check model: the fitted model on the same 1 A pulse
.model fitted abeclamp_va {card}
nclamp vdd 0  fitted
cdom   vdd 0  1p
vtlp   src 0  pulse(0 {vtlp} 1n 2n 2n 100n 1)
rtlp   src vdd  50

.control
pre_osdi {osdi}
tran 20p 140n
meas tran model_rail_v avg v(vdd) from=30n to=90n
meas tran model_itlp avg i(vtlp) from=30n to=90n
let model_current_a = -model_itlp
print model_rail_v model_current_a
.endc

.end
"""


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {deck.name}, exit {result.returncode}")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise FitError(f"ngspice reported on {deck.name}: {line.strip()}")
    return text


# ------------------------------------------------------------------------------
# Fit and compare
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError("not run by signoff: " + ", ".join(missing) + " unset")
    if not OSDI.is_file():
        raise FitError(f"{OSDI} is missing (make model)")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def level_files(variant, folder, root=ROOT):
    """Write the levels above the cells into folder, without includes."""
    if variant not in VARIANTS:
        raise FitError(f"unknown variant {variant!r}, not one of "
                       + ", ".join(sorted(VARIANTS)))
    lines = []
    for level in VARIANTS[variant]["levels"]:
        source = root / "circuits" / f"{level}.sp"
        if not source.is_file():
            raise FitError(f"{source} is missing")
        kept = [line for line in source.read_text().splitlines()
                if not line.lower().startswith(".include")]
        target = folder / f"{level}.sp"
        target.write_text("\n".join(kept) + "\n")
        lines.append(f".include {target}")
    return "\n".join(lines)


def model_card(parameters):
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def main(variant):
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    levels = level_files(variant, folder)
    settings = VARIANTS[variant]
    macro = MACRO.format(header=header, netlist=netlist, levels=levels,
                         top=variant, load=settings["load"])
    vrail = settings["vrail"]

    # Standby leakage
    text = run_deck(folder, "standby", STANDBY_DECK.format(macro=macro, vdd=vdd))
    leak = read_figures(text, ["leak_na"])["leak_na"] * 1e-9

    # Pulse I-V and the 1 A pulse
    currents = LINE_CURRENTS + FULL_CURRENTS
    points = "".join(POINT.format(n=n, vtlp=50 * amps + vrail - 0.5 + 0.6 * max(amps - 1, 0))
                     for n, amps in enumerate(currents))
    names = [f"{kind}_{n}" for n in range(len(currents)) for kind in ("rail", "current")]
    text = run_deck(folder, "tlp", TLP_DECK.format(macro=macro, points=points,
                                                   first=50 + vrail))
    figures = read_figures(text, names + ["rail_v", "current_a", "vtlp_v"])
    pairs = [(figures[f"current_{n}"], figures[f"rail_{n}"]) for n in range(len(currents))]
    clamp = fit_clamp(pairs[:len(LINE_CURRENTS)], pairs[len(LINE_CURRENTS):])

    # Coupling gain, node-A time and capacitance from the step
    # It starts at the corner supply, or below the fitted holding voltage
    # where that is lower, because a clamp that conducts at its own supply
    # has no standby state to step from.
    start = min(vdd, clamp["vh"] - STEP_BELOW_HOLD)
    run_deck(folder, "step", STEP_DECK.format(
        macro=macro, vdd=start, step=STEP_VOLTS, top=start + STEP_VOLTS))
    time, (rail, drive, current) = read_columns(folder / "step.txt", 3)
    window = time >= 40e-9
    gain, tau = fit_coupling(time[window], rail[window], drive[window])
    resting = np.mean(current[(time >= 40e-9) & (time < 49e-9)])
    cin = charge_capacitance(time, rail, current - resting, 49.5e-9, 52.5e-9)

    # Fitted model on the same pulse
    parameters = {"gain": gain, "tau": tau, "cin": cin, "vtrig": TRIGGER_VOLTS,
                  "vh": clamp["vh"], "ron": clamp["ron"], "tlatch": LATCH_SECONDS,
                  "vfet": clamp["vfet"], "rfet": clamp["rfet"],
                  "gleak": max(leak, 0.0) / vdd}
    card = model_card(parameters)
    (folder / "abeclamp_fit.model").write_text(f".model abeclamp_fit abeclamp_va {card}\n")
    text = run_deck(folder, "model", MODEL_DECK.format(
        card=card, vtlp=f"{figures['vtlp_v']:.6g}", osdi=OSDI))
    model = read_figures(text, ["model_rail_v", "model_current_a"])
    error = rail_error_pct(model["model_rail_v"], figures["rail_v"])

    print("# gain, tau_ns and cin_pf from a small rail step from step_from_v, leak_na from the standby")
    print("# testbench; vh_v and ron_ohm from pulses at 0.1 to 0.75 A, vfet_v and rfet_ohm")
    print("# from pulses at 1.5 and 2 A; vtrig_v and tlatch_ns are fixed")
    for name, value in (("step_from_v", start), ("gain", gain), ("tau_ns", tau * 1e9), ("cin_pf", cin * 1e12),
                        ("leak_na", leak * 1e9), ("vh_v", clamp["vh"]),
                        ("ron_ohm", clamp["ron"]), ("vfet_v", clamp["vfet"]),
                        ("rfet_ohm", clamp["rfet"]), ("vtrig_v", TRIGGER_VOLTS),
                        ("tlatch_ns", LATCH_SECONDS * 1e9),
                        ("rail_v", figures["rail_v"]), ("current_a", figures["current_a"]),
                        ("model_rail_v", model["model_rail_v"]),
                        ("model_current_a", model["model_current_a"]),
                        ("rail_error_pct", error)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "abeclamp")
    except FitError as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
