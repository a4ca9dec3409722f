# ==============================================================================
# test_kit_comparison.py  Checks of the kit clamp comparison
# ==============================================================================

import dataclasses
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from measure import kit_comparison as comparison
from measure.variants import variant

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEADY = (CASES / "kit_comparison_steady.log").read_text()
GLITCH = (CASES / "kit_comparison_glitch.log").read_text()
STEADY_BENCHES = ("leakage", "poweron", "tlp_1a", "kit_leakage", "kit_poweron",
                  "kit_tlp_1a")
GLITCH_BENCHES = ("glitch", "kit_glitch")
CORNERS = ["tt", "ff_hot"]


def all_runs(steady=STEADY, glitch=GLITCH):
    runs = comparison.parse_runs(steady, STEADY_BENCHES)
    runs.update(comparison.parse_runs(glitch, GLITCH_BENCHES))
    return runs


def table():
    rows = comparison.read_rows(CASES / "kit_comparison_limits.toml")
    return comparison.build_table(all_runs(), CORNERS, rows)


def entry_of(entries, key, corner):
    return next(entry for entry in entries
                if entry.figure.key == key and entry.corner == corner)


# ------------------------------------------------------------------------------
# Printed runs
# ------------------------------------------------------------------------------

def test_values_read():
    runs = all_runs()
    assert runs[("kit_poweron", "tt", ())]["current_ua"] == pytest.approx(4.2e5)
    assert runs[("tlp_1a", "ff_hot", ())]["rail_v"] == pytest.approx(2.8)
    assert runs[("kit_glitch", "tt", (("cdomain", 1e-9),))]["current_ua"] == 20


def test_sweep_written_either_way():
    runs = all_runs()
    value = comparison.figure_value(runs, "kit_glitch", "tt",
                                    (("cdomain", 1.0e-9),), "current_ua")
    assert value == 20


@pytest.mark.parametrize("text", [
    "kit_poweron tt: current_ua=4.2e+0x5, clamp_peak_ma=420",
    "kit_poweron tt current_ua=420",
    "kit_poweron tt: current_ua=nan",
    "kit_poweron tt cdomain=big: current_ua=1",
    "SIGNOFF ERROR: the deck of bench kit_poweron never uses {vdd}",
])
def test_garbled_line_fails(text):
    with pytest.raises(ValueError):
        comparison.parse_runs(STEADY + text + "\n", STEADY_BENCHES)


def test_run_printed_twice_fails():
    line = STEADY.splitlines()[0]
    with pytest.raises(ValueError):
        comparison.parse_runs(STEADY + line + "\n", STEADY_BENCHES)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        comparison.parse_runs("Not a sign-off.\n", STEADY_BENCHES)


def test_missing_run_fails():
    steady = "\n".join(line for line in STEADY.splitlines()
                       if not line.startswith("kit_poweron ff_hot"))
    rows = comparison.read_rows(CASES / "kit_comparison_limits.toml")
    with pytest.raises(ValueError):
        comparison.build_table(all_runs(steady=steady), CORNERS, rows)


def test_missing_figure_fails():
    steady = STEADY.replace("kit_leakage ff_hot: supply_mean=2.8e-07, supply_na=280",
                            "kit_leakage ff_hot: supply_mean=2.8e-07")
    rows = comparison.read_rows(CASES / "kit_comparison_limits.toml")
    with pytest.raises(ValueError):
        comparison.build_table(all_runs(steady=steady), CORNERS, rows)


@pytest.mark.parametrize("current", ["1.02", "0.5", "2"])
def test_tlp_amplitude_checked(current):
    steady = STEADY.replace("current_a=1.0006", f"current_a={current}")
    with pytest.raises(ValueError):
        comparison.check_tlp_current(all_runs(steady=steady), CORNERS)


def test_tlp_amplitude_within_one_percent():
    comparison.check_tlp_current(all_runs(), CORNERS)


# ------------------------------------------------------------------------------
# Table and verdicts
# ------------------------------------------------------------------------------

def test_clamps_not_swapped():
    entry = entry_of(table(), "poweron", "tt")
    assert entry.values == {"abeclamp": 15, "kit": 4.2e5}
    assert comparison.ratio(entry) == pytest.approx(28000)


def test_verdicts_at_their_corners():
    entries = table()
    standby_tt = entry_of(entries, "standby", "tt")
    standby_hot = entry_of(entries, "standby", "ff_hot")
    assert standby_tt.row.name == "leakage_typical"
    assert standby_tt.verdicts == {"abeclamp": "met", "kit": "missed"}
    assert standby_hot.row.name == "leakage_hot"
    assert standby_hot.verdicts == {"abeclamp": "met", "kit": "met"}
    assert entry_of(entries, "poweron", "ff_hot").verdicts["kit"] == "met"
    assert entry_of(entries, "rail", "ff_hot").verdicts["kit"] == "missed"
    assert entry_of(entries, "glitch_1n", "tt").verdicts["kit"] == "missed"
    assert entry_of(entries, "glitch_1p", "tt").verdicts["kit"] == "met"
    assert entry_of(entries, "rail_peak", "tt").row is None


def test_limit_edges():
    row = comparison.Row("r", 10.0, None, None)
    assert comparison.verdict(10.0, row) == "met"
    assert comparison.verdict(10.5, row) == "missed"
    assert comparison.verdict(-20.0, row) == "met"
    floor = comparison.Row("f", None, 2.1, None)
    assert comparison.verdict(2.0, floor) == "missed"
    assert comparison.verdict(2.2, floor) == "met"
    assert comparison.verdict(1e9, None) == ""


def test_two_rows_at_one_corner_fail():
    rows = {"a": comparison.Row("a", 1.0, None, None),
            "b": comparison.Row("b", 2.0, None, ("tt",))}
    figure = comparison.Figure("x", "x", "V", "b1", "b2", "v", rows=("a", "b"))
    assert comparison.row_at(figure, "ff_hot", rows).name == "a"
    with pytest.raises(ValueError):
        comparison.row_at(figure, "tt", rows)


def test_unknown_row_fails():
    figure = comparison.Figure("x", "x", "V", "b1", "b2", "v", rows=("nothing",))
    with pytest.raises(ValueError):
        comparison.row_at(figure, "tt", {})


def test_rows_of_the_locked_limits():
    rows = comparison.read_rows(ROOT / "signoff" / "abeclamp.limits.toml")
    for figure in comparison.FIGURES:
        for name in figure.rows:
            assert name in rows


@pytest.mark.parametrize("values, expected", [
    ([1.0, 3.0], (1, 3.0)),
    ([3.0, 1.0], (0, 3.0)),
    ([-5.0, -2.0], (1, -2.0)),
])
def test_worst_in_both_orders(values, expected):
    assert comparison.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        comparison.worst([])


def test_missed_rows_keep_the_worst():
    missed = comparison.misses(table(), "kit")
    assert missed["poweron_current"][:2] == (4.2e5, "tt")
    assert missed["glitch_release"][:2] == (20, "tt")
    assert missed["rail_1a"][:2] == (4.4, "ff_hot")
    assert comparison.misses(table(), "abeclamp") == {}


def test_panel_takes_the_worse_sweep():
    values, limits = comparison.panel_values(table(), ("glitch_1p", "glitch_1n"),
                                             CORNERS)
    assert values["kit"] == [20, 0.2]
    assert values["abeclamp"] == [0.17, 0.09]
    assert limits == [10, 10]


def test_lower_counts_not_swapped():
    counts = comparison.lower_counts(table())
    assert counts["rail"] == (1, 2)
    assert counts["standby"] == (0, 2)
    assert counts["glitch_peak_1n"] == (2, 2)


def test_summary_names_the_miss():
    lines = comparison.summary(table())
    assert any("The kit clamp misses poweron_current" in line for line in lines)
    assert any(line.startswith("abeclamp meets every row") for line in lines)


# ------------------------------------------------------------------------------
# Views, areas and record
# ------------------------------------------------------------------------------

def test_views_from_the_run_cells():
    cells = (CASES / "kit_comparison_cells.spice").read_text()
    assert comparison.view_of(cells, "abeclamp_detector") == "extracted"
    assert comparison.view_of(cells, "abeclamp_bigfet") == "extracted"
    assert comparison.view_of(cells, "abeclamp_pad") == "schematic"
    with pytest.raises(ValueError):
        comparison.view_of(cells, "abeclamp_coupling")


def test_kit_cell_kept():
    comparison.kit_kept(".SUBCKT sky130_fd_io__top_lvclamp drn_lvc ogc_lvc src_bdy_lvc\n")
    with pytest.raises(ValueError):
        comparison.kit_kept(".subckt sky130_fd_io__top_lvclamp_other a b c\n")


def test_area_total():
    blocks = [("abeclamp_detector", 10.0, 5.0, 50.0, "drawn"),
              ("abeclamp_bigfet", 4.0, 5.0, 20.0, "drawn"),
              ("abeclamp_pad", 7.0, 1.0, 7.0, "drawn"),
              (comparison.KIT_CELL, 3.0, 30.0, 90.0, "kit")]
    text = comparison.format_areas(blocks)
    total = next(line for line in text.splitlines()
                 if line.startswith("abeclamp, all blocks"))
    assert total.split()[4] == "77"


def test_failed_record_has_no_table():
    text = comparison.format_record(["title"], [("abeclamp", "not read")], [],
                                    [], ["exit status 1: SIGNOFF ERROR"])
    assert "FAILED" in text
    assert "exit status 1" in text
    assert "1 Figures" not in text


def test_plot_written(tmp_path):
    blocks = [("abeclamp_detector", 10.0, 5.0, 50.0, "drawn"),
              ("abeclamp_bigfet", 4.0, 5.0, 20.0, "drawn"),
              ("abeclamp_pad", 7.0, 1.0, 7.0, "drawn"),
              (comparison.KIT_CELL, 3.0, 30.0, 90.0, "kit")]
    path = tmp_path / "plot.png"
    comparison.plot(table(), CORNERS, blocks, "caption", path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# 3.3 V variant beside the kit's hvclamp
# ------------------------------------------------------------------------------

HV_CELL = "sky130_fd_io__top_hvclamp"
TABLES = ROOT / comparison.KIT_TABLES
PAIRING33 = comparison.pairing_of(variant("abeclamp33"),
                                  comparison.kit_table(TABLES, "abeclamp33"))
# The same pairing as it stood before the variant was drawn, for the text
# and areas of a variant on its schematic
UNDRAWN33 = dataclasses.replace(PAIRING33, drawn=False)


def write_cell(path, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def test_kit_tables_of_both_variants():
    lv = comparison.kit_table(TABLES, "abeclamp")
    hv = comparison.kit_table(TABLES, "abeclamp33")
    assert lv["kit_cell"] == comparison.KIT_CELL
    assert hv["kit_cell"] == HV_CELL
    for table in (lv, hv):
        for bench in table["bench"]:
            assert (ROOT / bench["deck"]).is_file()
    assert all(bench["deck"].startswith("benches/abeclamp33/")
               for bench in hv["bench"])


@pytest.mark.parametrize("name, message", [("abeclamp33", "kit_tlp_1a"),
                                           ("abeclamp", "kit_cell"),
                                           ("abeclamp18", "no table")])
def test_kit_table_incomplete_fails(name, message):
    with pytest.raises(ValueError, match=message):
        comparison.kit_table(CASES / "kit_tables_missing_bench.toml", name)


@pytest.mark.parametrize("value, text", [
    (True, "true"), (False, "false"), (100, "100"), (7.0, "7.0"),
    (1e-12, "1e-12"), ('say "V"', '"say \\"V\\""'),
    (["supply_na"], '["supply_na"]'),
    ({"cdomain": [1e-12, 1e-9]}, "{cdomain = [1e-12, 1e-09]}"),
])
def test_toml_values(value, text):
    assert comparison.toml_value(value) == text


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), (1, 2)])
def test_toml_value_without_form_fails(value):
    with pytest.raises(ValueError):
        comparison.toml_value(value)


@pytest.mark.parametrize("name", ["abeclamp", "abeclamp33"])
def test_config_blocks_read_back(name):
    table = comparison.kit_table(TABLES, name)
    data = tomllib.loads(comparison.config_blocks(table))
    assert data == {"bench": table["bench"], "spec": table["spec"]}


def test_pairing_of_the_variant():
    assert PAIRING33.kit_cell == HV_CELL
    assert PAIRING33.kit_label == "kit hvclamp"
    assert PAIRING33.drawn
    assert PAIRING33.limits == "signoff/abeclamp33.limits.toml"
    assert "abeclamp33_bigfet" in PAIRING33.cells
    assert all(cell.startswith("abeclamp33_") for cell in PAIRING33.cells)


def test_rows_of_the_variant_limits():
    rows = comparison.read_rows(ROOT / PAIRING33.limits)
    for figure in comparison.FIGURES:
        for name in figure.rows:
            assert name in rows
    assert rows["rail_1a"].maximum == 7.0
    assert rows["leakage_typical"].corners == ("tt",)


def test_table_names_the_variant():
    header = comparison.format_table(table(), PAIRING33).splitlines()[0]
    assert "abeclamp33" in header and "kit/abeclamp33" in header


def test_undrawn_variant_has_no_area(tmp_path):
    gds = write_cell(tmp_path / "kit.gds", HV_CELL, 7.5, 20.0)
    blocks = comparison.block_areas(tmp_path / "nothing", gds, UNDRAWN33)
    assert blocks == [(HV_CELL, pytest.approx(7.5), pytest.approx(20.0),
                       pytest.approx(150.0), f"kit GDS, {comparison.KIT_GDS}")]
    text = comparison.format_areas(blocks, UNDRAWN33)
    assert "all blocks" not in text
    assert any(line.startswith(HV_CELL) and "150" in line
               for line in text.splitlines())


def test_drawn_variant_needs_its_layout(tmp_path):
    gds = write_cell(tmp_path / "kit.gds", comparison.KIT_CELL, 4.0, 20.0)
    with pytest.raises(RuntimeError):
        comparison.block_areas(tmp_path / "nothing", gds)


def test_kit_cell_missing_from_its_gds_fails(tmp_path):
    gds = write_cell(tmp_path / "kit.gds", comparison.KIT_CELL, 4.0, 20.0)
    with pytest.raises(ValueError, match=HV_CELL):
        comparison.block_areas(tmp_path, gds, UNDRAWN33)


def test_variant_record_says_schematic_and_no_area():
    blocks = [(HV_CELL, 75.0, 200.0, 15000.0, "kit")]
    text = comparison.format_record(["title"], [("abeclamp33", "schematic")],
                                    table(), blocks, [], UNDRAWN33)
    flat = " ".join(text.split())
    assert "abeclamp33 is not drawn yet, so every one of its blocks is " \
           "simulated on its schematic" in flat
    assert "read from signoff/abeclamp33.limits.toml" in flat
    assert "estimates in circuits/abeclamp33.sp" in flat
    assert "it has no area to set beside the kit clamp's" in flat
    assert "all blocks" not in text
    assert "abeclamp33 meets every row compared" in text
    assert "The kit clamp misses poweron_current" in text


def test_drawn_record_keeps_its_text():
    blocks = [("abeclamp_detector", 10.0, 5.0, 50.0, "drawn"),
              (comparison.KIT_CELL, 3.0, 30.0, 90.0, "kit")]
    flat = " ".join(comparison.format_record(
        ["title"], [("abeclamp", "extracted")], table(), blocks, []).split())
    assert "Areas are the bounding boxes of the drawn cells." in flat
    assert "read from signoff/abeclamp.limits.toml" in flat
    assert "not drawn" not in flat


def test_hv_cell_kept():
    deck = f".SUBCKT {HV_CELL} drn_hvc ogc_hvc src_bdy_hvc\n"
    comparison.kit_kept(deck, HV_CELL)
    with pytest.raises(ValueError, match=HV_CELL):
        comparison.kit_kept(deck.replace("hvclamp", "lvclamp"), HV_CELL)


def test_variant_plot_written(tmp_path):
    path = tmp_path / "plot.png"
    comparison.plot(table(), CORNERS, [(HV_CELL, 75.0, 200.0, 15000.0, "kit")],
                    "caption", path, UNDRAWN33)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_drawn_variant_plot_written(tmp_path):
    path = tmp_path / "plot.png"
    blocks = [("abeclamp33_detector", 143.0, 57.0, 8231.0, "drawn"),
              ("abeclamp33_bigfet", 187.0, 76.0, 14249.0, "drawn"),
              ("abeclamp33_pad", 84.0, 59.0, 4946.0, "drawn"),
              (HV_CELL, 75.0, 200.0, 15000.0, "kit")]
    comparison.plot(table(), CORNERS, blocks, "caption", path, PAIRING33)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_unknown_variant_fails(capsys):
    assert comparison.main(["--variant", "abeclamp18"]) == 1
    assert "unknown variant" in capsys.readouterr().err
