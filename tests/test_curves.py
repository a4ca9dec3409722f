# ==============================================================================
# test_curves.py  Checks of the curve drivers' own logic
# ==============================================================================

import dataclasses
import sys
from pathlib import Path

import pytest

from measure.record import read_tables
from measure.simlines import parse_runs
from measure.variants import corner_entry, limits_data, variant
from runs import cdomain_sweep, curves, standby_temp, tlp_iv

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIMITS33 = limits_data(CASES / "limits_variant.toml")
GOOD_IV = (CASES / "sim_tlp_iv_good.log").read_text()
GOOD_STANDBY = (CASES / "sim_standby_good.log").read_text()
LIMITS = CASES / "limits_corners.toml"

# Holding pass that follows the windows of benches/cdomain_sweep.sp
HOLD = dict(vhold_1pf=3.0529, threshold_v=2.7476, reach_hold_ns=37.73,
            on_from_ns=47.73, on_to_ns=132.73, mean_from_ns=67.73,
            mean_to_ns=127.73)
RAIL = dict(reach_1a_ns=28.724, rail_from_ns=58.724, rail_to_ns=118.72)


def complete_record(blocks, tmp_path):
    text = "\n".join(["Test", "", "Status:  complete", ""]
                     + [line for block in blocks for line in block + [""]])
    (tmp_path / "record.txt").write_text(text)
    return read_tables(text)


# ------------------------------------------------------------------------------
# TLP I-V
# ------------------------------------------------------------------------------

def test_iv_tables_in_current_order(tmp_path):
    runs = parse_runs(GOOD_IV, "tlp_iv", tlp_iv.NAMES)
    tables = complete_record(tlp_iv.tables(runs, ("tt", "ff_hot"),
                                           (1.0, 0.5)), tmp_path)
    assert list(tables["tt"]["target_a"]) == [0.5, 1.0]
    assert list(tables["tt"]["rail_v"]) == [3.0939, 3.1406]
    assert list(tables["ff_hot"]["rail_v"]) == [2.7683, 2.8092]
    assert list(tables["ff_hot"]["rail_peak_v"]) == [3.3465, 3.7005]


def test_iv_missing_point_raises():
    runs = parse_runs(GOOD_IV, "tlp_iv", tlp_iv.NAMES)
    with pytest.raises(ValueError):
        tlp_iv.tables(runs, ("tt", "ff_hot"), (0.5, 1.0, 2.0))


def test_iv_sweep_is_ten_points_or_more():
    assert len(tlp_iv.CURRENTS) >= 10
    assert min(tlp_iv.CURRENTS) == 0.1 and max(tlp_iv.CURRENTS) == 2.0


# ------------------------------------------------------------------------------
# Windows of the cdomain sweep
# ------------------------------------------------------------------------------

def test_windows_pass():
    cdomain_sweep.check_hold(HOLD)
    cdomain_sweep.check_rail(RAIL)


@pytest.mark.parametrize("change", [
    dict(on_from_ns=37.73),
    dict(mean_from_ns=57.73, mean_to_ns=117.73),
    dict(mean_from_ns=127.73, mean_to_ns=67.73),
    dict(on_from_ns=132.73, on_to_ns=47.73),
    dict(reach_hold_ns=-1.0),
    dict(threshold_v=3.0529),
    dict(reach_hold_ns=107.73, on_from_ns=117.73, on_to_ns=202.73,
         mean_from_ns=137.73, mean_to_ns=197.73),
])
def test_hold_window_off_raises(change):
    with pytest.raises(ValueError):
        cdomain_sweep.check_hold({**HOLD, **change})


@pytest.mark.parametrize("change", [
    dict(rail_from_ns=48.724),
    dict(rail_from_ns=118.72, rail_to_ns=58.724),
    dict(reach_1a_ns=120.0, rail_from_ns=150.0, rail_to_ns=210.0),
])
def test_rail_window_off_raises(change):
    with pytest.raises(ValueError):
        cdomain_sweep.check_rail({**RAIL, **change})


def test_short_window_raises(monkeypatch):
    monkeypatch.setattr(cdomain_sweep, "MEAN_WINDOW", (30.0, 80.0))
    figures = {**RAIL, "rail_to_ns": 108.724}
    with pytest.raises(ValueError, match="shorter"):
        cdomain_sweep.check_rail(figures)


def test_sweep_points():
    needed = (1e-12, 1e-11, 1e-10, 1e-9, 2e-9, 5e-9, 1e-8)
    assert all(value in cdomain_sweep.CDOMAINS for value in needed)


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

def test_gmin_current():
    assert standby_temp.gmin_na("extracted", 1.8) == pytest.approx(1.8)
    assert standby_temp.gmin_na("schematic", 1.8) == pytest.approx(0.018)
    assert standby_temp.gmin_na("extracted", 1.98) == pytest.approx(1.98)


@pytest.mark.parametrize("view, vdd", [("layout", 1.8), ("extracted", 0.0),
                                       ("extracted", -1.8),
                                       ("extracted", float("nan"))])
def test_gmin_bad_input_raises(view, vdd):
    with pytest.raises(ValueError):
        standby_temp.gmin_na(view, vdd)


def test_corner_supplies():
    supplies = standby_temp.corner_supplies(LIMITS)
    assert supplies == {"tt": 1.80, "ff_hot": 1.98}
    with pytest.raises(ValueError, match="ss_hot"):
        standby_temp.corner_supplies(LIMITS, ("tt", "ss_hot"))


def test_standby_tables(tmp_path):
    tables = complete_record(standby_temp.tables(
        [GOOD_STANDBY, GOOD_STANDBY], {"tt": 1.8}, ("tt",), (85.0, -40.0)),
        tmp_path)
    assert list(tables["tt_extracted"]["temp_c"]) == [-40.0, 85.0]
    assert list(tables["tt_extracted"]["supply_na"]) == [1.8869, 4.0741]
    assert tables["tt_extracted"]["less_gmin_na"][0] == pytest.approx(0.0869)
    assert tables["tt_schematic"]["less_gmin_na"][0] == pytest.approx(1.8689)


def test_standby_one_view_missing_raises():
    with pytest.raises(ValueError):
        standby_temp.tables([GOOD_STANDBY], {"tt": 1.8}, ("tt",),
                            (-40.0, 85.0))


# ------------------------------------------------------------------------------
# Scratch configuration and record
# ------------------------------------------------------------------------------

def test_scratch_config_appends(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / curves.CONFIG).write_text(curves.INCLUDE + "\n")
    path = curves.scratch_config("test.toml",
                                 [curves.bench_block("b", "benches/b.sp")],
                                 root=tmp_path)
    text = (tmp_path / path).read_text()
    assert text.startswith(curves.INCLUDE + "\n")
    assert 'deck = "benches/b.sp"' in text


def test_scratch_config_without_include_raises(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / curves.CONFIG).write_text('include = "elsewhere.toml"\n')
    with pytest.raises(ValueError, match="include"):
        curves.scratch_config("test.toml", [], root=tmp_path)


def fake_sim(text, code=0):
    return [sys.executable, "-c",
            f"import sys; print({text!r}); sys.exit({code})"]


def test_record_of_good_run(tmp_path):
    line = GOOD_IV.splitlines()[1]
    status = curves.make_record(
        "record.txt", "Test", "test", "typed", [fake_sim(line)],
        lambda outputs: tlp_iv.tables(
            parse_runs(outputs[0], "tlp_iv", tlp_iv.NAMES), ("tt",), (0.5,)),
        root=tmp_path)
    text = (tmp_path / "record.txt").read_text()
    assert status == 0
    assert read_tables(text)["tt"]["rail_v"][0] == 3.0939
    assert line in text


@pytest.mark.parametrize("output, code", [
    (GOOD_IV.splitlines()[1], 1),
    ("tlp_iv tt itarget=0.5: ngspice: Error: stopped", 0),
    ("nothing", 0),
])
def test_record_of_failed_run(tmp_path, output, code):
    status = curves.make_record(
        "record.txt", "Test", "test", "typed", [fake_sim(output, code)],
        lambda outputs: tlp_iv.tables(
            parse_runs(outputs[0], "tlp_iv", tlp_iv.NAMES), ("tt",), (0.5,)),
        root=tmp_path)
    text = (tmp_path / "record.txt").read_text()
    assert status == 1
    assert "Status:  FAILED" in text
    assert output in text
    with pytest.raises(ValueError, match="status"):
        read_tables(text)


# Exit status of signoff sim

MISSED = (CASES / "sim_rows_missed.log").read_text()


def test_missed_rows_alone_pass():
    assert curves.only_rows_missed(MISSED, 1)


def test_exit_zero_or_two_is_not_a_missed_row():
    assert not curves.only_rows_missed(MISSED, 0)
    assert not curves.only_rows_missed(MISSED, 2)


def test_missing_value_or_error_fails():
    no_value = MISSED.replace("met: 3.1 %", "not measured: 1 of 1 runs gave no value:")
    assert not curves.only_rows_missed(no_value, 1)
    error = "ngspice: Error: no such device\n" + MISSED
    assert not curves.only_rows_missed(error, 1)


def test_cut_output_fails():
    assert not curves.only_rows_missed(MISSED.rsplit("Not a sign-off", 1)[0], 1)
    assert not curves.only_rows_missed("", 1)


# ------------------------------------------------------------------------------
# Variants of the curves
# ------------------------------------------------------------------------------

MACRO = variant()
MACRO33 = variant("abeclamp33")
# The variant as it stood before it was drawn, for the schematic-only path
UNDRAWN33 = dataclasses.replace(MACRO33, drawn=False)
GOOD_STANDBY33 = (CASES / "sim_standby33_good.log").read_text()


def variant_root(tmp_path, vrail="5.5"):
    """A project root holding the 3.3 V deck and the typed limits."""
    (tmp_path / "benches/abeclamp33").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    deck = (ROOT / MACRO33.deck("tlp_iv")).read_text()
    deck = deck.replace(".param vrail = 5.5", f".param vrail = {vrail}")
    (tmp_path / MACRO33.deck("tlp_iv")).write_text(deck)
    (tmp_path / MACRO33.limits).write_text(
        (CASES / "limits_variant.toml").read_text())
    return tmp_path


def test_view_follows_the_layout():
    assert curves.view(MACRO) == curves.EXTRACTED
    assert curves.view(MACRO33) == curves.EXTRACTED
    assert curves.view(UNDRAWN33) == curves.UNDRAWN
    assert curves.UNDRAWN.startswith("schematic, every block on its schematic")


def test_scratch_config_of_the_variant(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / MACRO33.config).write_text(MACRO33.include + "\n")
    path = curves.scratch_config("test.toml", [], root=tmp_path,
                                 variant=MACRO33)
    assert (tmp_path / path).read_text().startswith(MACRO33.include + "\n")
    (tmp_path / MACRO33.config).write_text(MACRO.include + "\n")
    with pytest.raises(ValueError, match="abeclamp33.toml"):
        curves.scratch_config("test.toml", [], root=tmp_path, variant=MACRO33)


def test_iv_notes_of_the_variant(tmp_path):
    text = " ".join(tlp_iv.notes(MACRO33, variant_root(tmp_path))[0])
    assert "(benches/abeclamp33/tlp_iv.sp)" in text
    assert "plus 5.5 V in the first pass" in text
    assert "limit is 7.0 V at 1 A" in text
    assert "asks for 7.8 V at 2 A" in text


def test_iv_notes_follow_the_deck(tmp_path):
    text = " ".join(tlp_iv.notes(MACRO33, variant_root(tmp_path, "6"))[0])
    assert "plus 6.0 V in the first pass" in text


def test_iv_notes_of_both_variants_from_the_locked_files():
    text = " ".join(tlp_iv.notes(MACRO)[0])
    assert "plus 3.5 V" in text and "4.0 V at 1 A" in text
    assert "4.5 V at 2 A" in text and "(benches/tlp_iv.sp)" in text
    text = " ".join(tlp_iv.notes(MACRO33)[0])
    assert "plus 5.5 V" in text and "7.0 V at 1 A" in text
    assert "7.8 V at 2 A" in text


def test_iv_notes_without_level_raise(tmp_path):
    root = variant_root(tmp_path)
    deck = root / MACRO33.deck("tlp_iv")
    deck.write_text(deck.read_text().replace(".param vrail = 5.5", ""))
    with pytest.raises(ValueError, match="vrail"):
        tlp_iv.notes(MACRO33, root)


def test_unknown_variant_fails_before_any_run(capsys):
    assert tlp_iv.main(["--variant", "abeclamp18"]) == 1
    assert standby_temp.main(["--variant", "abeclamp18"]) == 1
    assert "unknown variant" in capsys.readouterr().err


def test_views_of_each_variant():
    assert standby_temp.views_of(MACRO) == ("extracted", "schematic")
    assert standby_temp.views_of(MACRO33) == ("extracted", "schematic")
    assert standby_temp.views_of(UNDRAWN33) == ("schematic",)


def test_gmin_current_of_the_variant():
    assert standby_temp.gmin_na("schematic", 3.3) == pytest.approx(0.033)
    assert standby_temp.gmin_na("schematic", 3.6) == pytest.approx(0.036)


def test_corner_and_limit_text():
    assert standby_temp.corner_text(corner_entry(LIMITS33, "tt")) == \
        "tt (3.30 V)"
    assert standby_temp.corner_text(corner_entry(LIMITS33, "ff_hot")) == \
        "ff_hot (ff, 3.60 V, resistors and capacitors low)"
    assert standby_temp.limit_text(LIMITS33, "leakage_typical") == \
        "200 nA at tt, 3.3 V, 27 C"
    assert standby_temp.limit_text(LIMITS33, "leakage_hot") == \
        "5 uA at ff, 3.6 V, 85 C"
    with pytest.raises(ValueError):
        standby_temp.limit_text(LIMITS33, "leakage_both")


def test_current_text_units():
    assert standby_temp.current_text(200.0) == "200 nA"
    assert standby_temp.current_text(5000.0) == "5 uA"
    assert standby_temp.current_text(999.0) == "999 nA"


def test_standby_notes_of_each_view():
    drawn = " ".join(" ".join(lines) for lines in standby_temp.notes(MACRO))
    assert "1.8 nA at 1.8 V and 1.98 nA at 1.98 V" in drawn
    assert "(18 pA at 1.8 V)" in drawn
    assert "200 nA at tt, 1.8 V, 27 C and 5 uA at ff, 1.98 V, 85 C" in drawn
    drawn33 = " ".join(" ".join(lines) for lines in standby_temp.notes(MACRO33))
    assert "about 3.3 nA at 3.3 V and 3.6 nA at 3.6 V" in drawn33
    schematic = " ".join(" ".join(lines)
                         for lines in standby_temp.notes(UNDRAWN33))
    assert "33 pA at 3.3 V and 36 pA at 3.6 V" in schematic
    assert "(benches/abeclamp33/leakage.sp)" in schematic
    assert "tt (3.30 V) and ff_hot (ff, 3.60 V" in schematic
    assert "extracted BigFET is one device" not in schematic


def test_standby_tables_of_the_schematic_alone(tmp_path):
    tables = complete_record(standby_temp.tables(
        [GOOD_STANDBY33], {"tt": 3.3, "ff_hot": 3.6}, ("tt", "ff_hot"),
        (85.0, -40.0), views=("schematic",)), tmp_path)
    assert sorted(tables) == ["ff_hot_schematic", "tt_schematic"]
    assert list(tables["ff_hot_schematic"]["supply_na"]) == [0.2056, 11.166]
    assert tables["tt_schematic"]["gmin_na"][0] == pytest.approx(0.033)
    assert tables["ff_hot_schematic"]["less_gmin_na"][1] == \
        pytest.approx(11.13)


def test_standby_tables_of_the_schematic_count_outputs():
    with pytest.raises(ValueError, match="2 outputs for 1 views"):
        standby_temp.tables([GOOD_STANDBY33, GOOD_STANDBY33],
                            {"tt": 3.3, "ff_hot": 3.6}, ("tt", "ff_hot"),
                            (85.0, -40.0), views=("schematic",))
