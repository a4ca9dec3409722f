#!/usr/bin/env python3
# ==============================================================================
# poweron_post.py  Coupling gain and node A time from the poweron log
# ==============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.coupling import coupling_gain  # noqa: E402

NAMES = ("bigfet_cgd_pf", "bigfet_cgs_pf", "bigfet_cgb_pf", "detector_cup_pf",
         "detector_ct_pf", "rn_kohm", "coupling_freq_mhz")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
FIRST_WORD = re.compile(r"^\s*(\w+)")


def read_values(text):
    """Return the named figures printed by the deck."""
    values = {}
    for line in text.splitlines():
        word = FIRST_WORD.match(line)
        if not word or word.group(1) not in NAMES:
            continue
        name = word.group(1)
        match = LINE.match(line)
        if not match:
            raise ValueError(f"garbled line: {line.strip()!r}")
        value = float(match.group(2))
        if name in values and values[name] != value:
            raise ValueError(f"{name} printed with two values, "
                             f"{values[name]:g} and {value:g}")
        values[name] = value

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError("missing from the log: " + ", ".join(missing))
    return values


def gain_from_log(text):
    """Return the coupling gain for the text of a run log."""
    if not text.strip():
        raise ValueError("run log is empty")
    values = read_values(text)

    # Scale to SI
    pico = 1e-12
    return coupling_gain(
        cgd=values["bigfet_cgd_pf"] * pico,
        cgs=(values["bigfet_cgs_pf"] + values["detector_cup_pf"]) * pico,
        cgb=values["bigfet_cgb_pf"] * pico,
        rn=values["rn_kohm"] * 1e3,
        freq=values["coupling_freq_mhz"] * 1e6,
        ct=values["detector_ct_pf"] * pico,
    )


def time_constant_from_log(text):
    """Return Rn times node A's whole capacitance, in seconds."""
    if not text.strip():
        raise ValueError("run log is empty")
    values = read_values(text)
    capacitance = sum(values[name] for name in NAMES if name.endswith("_pf"))
    if not capacitance > 0 or not values["rn_kohm"] > 0:
        raise ValueError("node A's capacitance and Rn must be positive")
    return values["rn_kohm"] * 1e3 * capacitance * 1e-12


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    try:
        if not run_dir:
            raise ValueError("SIGNOFF_DIR is not set")
        log = Path(run_dir) / "run.log"
        if not log.is_file():
            raise ValueError(f"no run log at {log}")
        text = log.read_text(errors="replace")
        gain = gain_from_log(text)
        tau = time_constant_from_log(text)
    except (OSError, ValueError) as error:
        print(f"poweron_post: {error}", file=sys.stderr)
        return 1

    print(f"coupling_gain = {gain:.4f}")
    print(f"tau_a_ns = {tau * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
