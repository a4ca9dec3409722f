# ==============================================================================
# test_curves.py  Checks of the curve drivers' own logic
# ==============================================================================

import sys
from pathlib import Path

import pytest

from measure.record import read_tables
from measure.simlines import parse_runs
from runs import cdomain_sweep, curves, standby_temp, tlp_iv

CASES = Path(__file__).resolve().parent / "cases"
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
