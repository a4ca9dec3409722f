#!/usr/bin/env python3
# ==============================================================================
# cdomain_sweep.py  Holding loop, 1 A rail and glitch against cdomain
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.record import table_lines  # noqa: E402
from measure.simlines import by_point, parse_runs  # noqa: E402
from runs.curves import (EXTRACTED, GLITCH_REASON, SCRATCH,  # noqa: E402
                         TLP_REASON, bench_block, make_record, row_block,
                         scratch_config, sim_command)

RECORD = "runs/cdomain_sweep.txt"
CORNERS = ("tt", "ss_cold", "ff_hot_phi")
CDOMAINS = (1e-12, 1e-11, 1e-10, 3e-10, 1e-9, 2e-9, 5e-9, 1e-8)
ROW_CDOMAINS = (1e-12, 1e-9)
LOCKED = {"tlp_1a": ("rail_v",),
          "tlp_hold": ("holding_v", "on_ratio", "ripple_pct"),
          "glitch": ("current_ua",)}

# Windows of benches/cdomain_sweep.sp, ns after the rail reaches 90 % of
# the holding voltage
ON_WINDOW = (10.0, 95.0)
MEAN_WINDOW = (30.0, 90.0)
THRESHOLD_FRACTION = 0.9
LEAST_WINDOW_NS = 60.0
SIMULATED_NS = 200.0
TOLERANCE_NS = 0.05

HOLD_NAMES = ("vhold_1pf", "threshold_v", "hold_source_v", "reach_hold_ns",
              "on_from_ns", "on_to_ns", "mean_from_ns", "mean_to_ns",
              "holding_v", "clamp_ma", "on_ratio", "ripple_pct")
RAIL_NAMES = ("source_1a_v", "reach_1a_ns", "rail_from_ns", "rail_to_ns",
              "current_a", "rail_1a_v")
GLITCH_NAMES = ("current_ua", "bigfet_ua", "domain_ua", "clamp_peak_ma",
                "b_peak_v")

NOTES = [
    ["The holding loop and the 1 A rail come from benches/cdomain_sweep.sp, a",
     "TLP from 50 Ohm into VDD with 2 ns edges and a 200 ns flat top. Behind",
     "50 Ohm a domain above about 2 nF reaches the holding voltage only after",
     "the 10 ns at which the locked on-ratio window starts, so fixed windows",
     "would show the bench's own rise and ringing. The deck's first pass",
     "repeats the locked tlp_hold stimulus (10 V open circuit on 1 pF) and",
     "takes the mean rail from 30 to 90 ns as the holding voltage of the",
     "corner (hold_1pf_v). The window threshold (threshold_v) is 90 % of it,",
     "because on 1 pF the rail settles into the holding voltage from below",
     "over about 10 ns and would reach the full value late or not at all.",
     "Each later pass finds the first time that the rail reaches the",
     "threshold (reach_ns) and measures in these windows:"],
    ["  on ratio   least BigFET current from reach + 10 ns to reach + 95 ns,",
     "             over its mean from reach + 30 ns to reach + 90 ns",
     "  ripple     rail peak to peak from reach + 30 ns to reach + 90 ns,",
     "             in percent of its mean (holding_v)",
     "  rail, 1 A  mean rail and current from reach + 30 ns to reach + 90 ns"],
    ["The holding pulse is 10 V open circuit up to 100 pF and 40 V above, as",
     "in tlp_hold (source_v). The 1 A pulse is set in two passes as in",
     "tlp_1a, and each pass has its own reach time. The tables give the",
     "windows of every point in ns from the start of the simulation, and the",
     "pulse starts at 1 ns."],
    ["The glitch release has the definition of the locked glitch bench, the",
     "largest supply current from 555 ns to 2 us, which is from 300 ns after",
     "the end of a 3.0 V, 50 ns glitch with 5 ns edges through 4.7 Ohm onto",
     "1.98 V. It comes from benches/glitch_sweep.sp, which also prints the",
     "largest BigFET current (bigfet_ua) and the largest current of the",
     "domain capacitor (domain_ua) over the same window. Where domain_ua is",
     "close to current_ua, the supply figure is the domain still discharging",
     "through 4.7 Ohm and not the clamp. Up to 2 nF domain_ua stays under a",
     "microampere, and on the smallest domains it is mostly integration noise",
     "of the capacitor current."],
    ["The specification's rows hold the on ratio (at least 0.5, ss_cold), the",
     "ripple (at most 5 %) and the glitch release (at most 10 uA) at 1 pF and",
     "1 nF only, with the locked windows. Rows of the project's own hold the",
     "10 nF point of this deck at every corner (ripple at most 5 %, on ratio",
     "at least 0.8). The other points are for the",
     "datasheet. The second command runs the locked benches (tlp_1a,",
     "tlp_hold, glitch) at those two points, and the locked tables give their",
     "figures. At 1 nF the sweep's windows start 5 to 7 ns later than the",
     "locked ones, so its ripple reads lower than the locked bench's."],
]


def check_windows(figures, reach, pairs):
    """Raise unless each window starts and ends at its offset from reach.

    pairs is a list of ((from_name, to_name), (start_ns, stop_ns)).
    """
    start = figures[reach]
    if start < 0:
        raise ValueError(f"{reach} is negative: {start:g} ns")
    for (from_name, to_name), (offset_from, offset_to) in pairs:
        window_from, window_to = figures[from_name], figures[to_name]
        if (abs(window_from - start - offset_from) > TOLERANCE_NS
                or abs(window_to - start - offset_to) > TOLERANCE_NS):
            raise ValueError(f"window {from_name} {window_from:g} to "
                             f"{to_name} {window_to:g} ns is not "
                             f"{offset_from:g} to {offset_to:g} ns after "
                             f"{reach} {start:g} ns")
        if window_to - window_from < LEAST_WINDOW_NS - TOLERANCE_NS:
            raise ValueError(f"window {from_name} {window_from:g} to "
                             f"{to_name} {window_to:g} ns is shorter than "
                             f"{LEAST_WINDOW_NS:g} ns")
        if window_to > SIMULATED_NS + TOLERANCE_NS:
            raise ValueError(f"window ends at {window_to:g} ns, after the "
                             f"{SIMULATED_NS:g} ns simulated")


def check_hold(figures):
    threshold = THRESHOLD_FRACTION * figures["vhold_1pf"]
    if abs(figures["threshold_v"] - threshold) > 1e-3:
        raise ValueError(f"threshold {figures['threshold_v']:g} V is not "
                         f"{THRESHOLD_FRACTION:g} of the holding voltage "
                         f"{figures['vhold_1pf']:g} V")
    check_windows(figures, "reach_hold_ns",
                  [(("on_from_ns", "on_to_ns"), ON_WINDOW),
                   (("mean_from_ns", "mean_to_ns"), MEAN_WINDOW)])


def check_rail(figures):
    check_windows(figures, "reach_1a_ns",
                  [(("rail_from_ns", "rail_to_ns"), MEAN_WINDOW)])


def locked_table(outputs, corner):
    """Return the rows of the locked benches at the row points."""
    points = {bench: by_point(parse_runs(outputs, bench, names), (corner,),
                              "cdomain", ROW_CDOMAINS)
              for bench, names in LOCKED.items()}
    rows = []
    for cdomain in ROW_CDOMAINS:
        row = [cdomain * 1e12]
        for bench, names in LOCKED.items():
            figures = points[bench][(corner, cdomain)].figures
            row += [figures[name] for name in names]
        rows.append(row)
    return table_lines(f"locked_{corner}",
                       ("cdomain_pf", "rail_v", "holding_v", "on_ratio",
                        "ripple_pct", "glitch_ua"),
                       rows, (0, 4, 4, 4, 3, 4))


def tables(hold_runs, glitch_runs, locked_output):
    hold = by_point(hold_runs, CORNERS, "cdomain", CDOMAINS)
    glitch = by_point(glitch_runs, CORNERS, "cdomain", CDOMAINS)
    blocks = []

    for corner in CORNERS:
        rows = []
        for cdomain in CDOMAINS:
            figures = hold[(corner, cdomain)].figures
            check_hold(figures)
            rows.append([cdomain * 1e12] + [figures[name] for name in
                                            HOLD_NAMES])
        blocks.append(table_lines(
            f"holding_{corner}",
            ("cdomain_pf", "hold_1pf_v", "threshold_v", "source_v",
             "reach_ns", "on_from_ns", "on_to_ns", "mean_from_ns",
             "mean_to_ns", "holding_v", "clamp_ma", "on_ratio",
             "ripple_pct"),
            rows, (0, 4, 4, 1, 2, 2, 2, 2, 2, 4, 1, 4, 3)))

    for corner in CORNERS:
        rows = []
        for cdomain in CDOMAINS:
            figures = hold[(corner, cdomain)].figures
            check_rail(figures)
            rows.append([cdomain * 1e12] + [figures[name] for name in
                                            RAIL_NAMES])
        blocks.append(table_lines(
            f"rail_1a_{corner}",
            ("cdomain_pf", "source_v", "reach_ns", "from_ns", "to_ns",
             "current_a", "rail_v"),
            rows, (0, 2, 2, 2, 2, 4, 4)))

    for corner in CORNERS:
        rows = []
        for cdomain in CDOMAINS:
            figures = glitch[(corner, cdomain)].figures
            rows.append([cdomain * 1e12] + [figures[name] for name in
                                            GLITCH_NAMES])
        blocks.append(table_lines(
            f"glitch_{corner}",
            ("cdomain_pf", "current_ua", "bigfet_ua", "domain_ua",
             "clamp_peak_ma", "b_peak_v"),
            rows, (0, 4, 4, 4, 2, 4)))

    for corner in CORNERS:
        blocks.append(locked_table(locked_output, corner))
    return blocks


def main():
    # The sweep's own deck is a bench of the sign-off configuration already,
    # for the rows at 10 nF.
    config = scratch_config("abeclamp_cdomain_sweep.toml", [
        bench_block("glitch_sweep", "benches/glitch_sweep.sp"),
        row_block("cdomain_sweep_holding", "cdomain_sweep.holding_v", "V",
                  "Holding voltage against the domain capacitance",
                  TLP_REASON),
        row_block("cdomain_sweep_glitch", "glitch_sweep.current_ua", "uA",
                  "Glitch release against the domain capacitance",
                  GLITCH_REASON),
    ])
    sweep = sim_command(config, ["cdomain_sweep", "glitch_sweep"], CORNERS,
                        ("cdomain", CDOMAINS), f"{SCRATCH}/cdomain_sweep")
    locked = sim_command(config, list(LOCKED), CORNERS,
                         ("cdomain", ROW_CDOMAINS), f"{SCRATCH}/locked")

    def body(outputs):
        return tables(parse_runs(outputs[0], "cdomain_sweep",
                                 HOLD_NAMES + RAIL_NAMES),
                      parse_runs(outputs[0], "glitch_sweep", GLITCH_NAMES),
                      outputs[1])

    return make_record(
        RECORD, "Domain capacitance sweep of the abeclamp macro",
        "make cdomain-sweep (runs/cdomain_sweep.py)", EXTRACTED,
        [sweep, locked],
        body, NOTES)


if __name__ == "__main__":
    sys.exit(main())
