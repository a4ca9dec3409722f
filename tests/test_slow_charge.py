# ==============================================================================
# test_slow_charge.py  Firings, level and relaxation of the slow charge
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.firing import (FiringError, firing_times, level, read_waveform,
                            relaxation)
from measure.record import read_tables
from runs import slow_charge

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
WAVE = CASES / "slow_charge_wave_good.txt"
OUTPUTS = [(CASES / f"sim_slow_charge_{name}.log").read_text()
           for name in ("10nf", "1nf")]
LARGEST_PNG = 120_000

# Known relaxation
# Pulses of 0.5 A that rise in 2 ns, stay 10 ns and fall in 20 ns, every
# 137 ns from 300 ns, on a 0.1 ns grid. Each passes 10 mA 0.04 ns after it
# starts to rise and 31.6 ns after that on its way down.
STEP = 0.1e-9
PERIOD = 137e-9
STARTS = 300e-9 + PERIOD * np.arange(6)


def pulses(starts=STARTS, stop=1.2e-6):
    time = np.arange(round(stop / STEP) + 1) * STEP
    current = np.zeros_like(time)
    for start in starts:
        shape = np.interp(time, start + np.array([0, 2, 12, 32]) * 1e-9,
                          [0, 0.5, 0.5, 0], left=0, right=0)
        current = np.maximum(current, shape)
    return time, current


# ------------------------------------------------------------------------------
# Firings
# ------------------------------------------------------------------------------

def test_firings_on_rising_edges():
    time, current = pulses()
    firings = firing_times(time, current)
    assert len(firings) == len(STARTS)
    assert firings == pytest.approx(STARTS + 0.04e-9, abs=1e-12)


def test_period_of_known_relaxation():
    time, current = pulses()
    cycle = relaxation(firing_times(time, current))
    assert cycle.cycles == len(STARTS) - 2
    assert cycle.period == pytest.approx(PERIOD, rel=1e-4)
    assert cycle.spread == pytest.approx(0, abs=1e-12)


def test_first_cycle_left_out():
    cycle = relaxation([100e-9, 250e-9, 350e-9, 450e-9])
    assert cycle.period == pytest.approx(100e-9)
    assert cycle.cycles == 2


def test_level_at_first_firing():
    time, current = pulses()
    rail = 10e6 * time
    first, rail_at_first = level(time, rail, current)
    assert first == pytest.approx(300.04e-9, abs=1e-12)
    assert rail_at_first == pytest.approx(3.0004, abs=1e-6)


def test_dip_while_on_is_one_firing():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    current = np.array([0, 0.2, 0.008, 0.2, 0.001, 0.2, 0])
    expected = [0.05e-9, (4 + 0.009 / 0.199) * 1e-9]
    assert firing_times(time, current) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("firings", [[], [1e-7], [1e-7, 3e-7]])
def test_no_whole_cycle_gives_no_period(firings):
    assert relaxation(firings) is None


def test_never_firing_raises():
    time, current = pulses(starts=())
    with pytest.raises(FiringError):
        level(time, np.ones_like(time), current)


@pytest.mark.parametrize("time, current", [
    ([0, 1e-9], [0, 1, 2]),
    ([0, 2e-9, 1e-9], [0, 1, 0]),
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([0], [0]),
])
def test_garbled_signal_raises(time, current):
    with pytest.raises(FiringError):
        firing_times(time, current)


def test_rearm_above_threshold_raises():
    time, current = pulses()
    with pytest.raises(FiringError):
        firing_times(time, current, threshold=0.01, rearm=0.02)


@pytest.mark.parametrize("firings", [[3e-7, 2e-7, 4e-7], [1e-7, np.inf]])
def test_garbled_firings_raise(firings):
    with pytest.raises(FiringError):
        relaxation(firings)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_wrdata_file_known_answer():
    time, rail, current = read_waveform(WAVE)
    firings = firing_times(time, current)
    assert firings == pytest.approx(np.array([100.1, 300.1, 500.1, 700.1])
                                    * 1e-9, abs=1e-13)
    assert level(time, rail, current)[1] == pytest.approx(3.996, abs=1e-6)
    assert relaxation(firings).period == pytest.approx(200e-9, rel=1e-6)


@pytest.mark.parametrize("name", ["slow_charge_wave_garbled.txt",
                                  "no_such_wave.txt"])
def test_bad_wrdata_file_raises(name):
    with pytest.raises(FiringError):
        read_waveform(CASES / name)


# ------------------------------------------------------------------------------
# Limit of the slow-charge rows
# ------------------------------------------------------------------------------

def rows_root(tmp_path, rows):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / rows, tmp_path / "signoff" / "abeclamp.toml")
    (tmp_path / "signoff" / "abeclamp.limits.toml").write_text("")
    return tmp_path


def test_limit_of_covering_rows(tmp_path):
    limit, rows = slow_charge.peak_limit(
        rows_root(tmp_path, "slow_charge_rows.toml"))
    assert limit == 4.5
    assert rows == ["slow_charge_peak_10", "slow_charge_peak"]


def test_differing_limits_raise(tmp_path):
    with pytest.raises(ValueError):
        slow_charge.peak_limit(
            rows_root(tmp_path, "slow_charge_rows_split.toml"))


def test_case_without_row_raises(tmp_path):
    root = rows_root(tmp_path, "slow_charge_rows.toml")
    with pytest.raises(ValueError):
        slow_charge.peak_limit(root, cases=(slow_charge.Case(5e-9, 1e7),))


def test_rows_of_other_corners_do_not_cover():
    row = {"at": {"cdomain": 1e-8, "rate": [1e7]}, "corners": ["ss_cold"]}
    assert not slow_charge.covers(row, slow_charge.Case(1e-8, 1e7))
    assert slow_charge.covers(row, slow_charge.Case(1e-8, 1e7), ("ss_cold",))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def wave_root(tmp_path, wave=WAVE):
    for case in slow_charge.CASES:
        for corner in slow_charge.CORNERS:
            folder = (tmp_path / case.out / "spec" / slow_charge.BENCH
                      / f"{corner}_case")
            folder.mkdir(parents=True)
            shutil.copy(wave, folder / slow_charge.WAVES)
    return tmp_path


def record_tables(blocks):
    text = "\n".join(["Test", "", "Status:  complete", ""]
                     + [line for block in blocks for line in block + [""]])
    return read_tables(text)


def test_tables_from_runs_and_waves(tmp_path):
    tables = record_tables(slow_charge.tables(OUTPUTS, wave_root(tmp_path)))
    for corner in slow_charge.CORNERS:
        assert list(tables[corner]["cdomain_nf"]) == [10, 1]
        assert list(tables[f"{corner}_level"]["level_v"]) == [3.996, 3.996]
        assert list(tables[corner]["firings"]) == [4, 4]
        assert list(tables[f"{corner}_cycle"]["period_ns"]) == [200, 200]


def test_latched_rail_has_no_period(tmp_path):
    blocks = slow_charge.tables(
        OUTPUTS, wave_root(tmp_path, CASES / "slow_charge_wave_latched.txt"))
    tables = record_tables(blocks)
    assert not [name for name in tables if name.endswith("_cycle")]
    assert list(tables["tt"]["firings"]) == [1, 1]
    assert list(tables["tt_level"]["level_v"]) == [3.996, 3.996]
    assert blocks[-1][0] == "No relaxation period:"
    assert len(blocks[-1]) == 5
    assert all("one firing" in line for line in blocks[-1][1:])


def test_held_rail_has_no_level(tmp_path):
    blocks = slow_charge.tables(
        OUTPUTS, wave_root(tmp_path, CASES / "slow_charge_wave_held.txt"))
    tables = record_tables(blocks)
    assert not [name for name in tables if name.endswith(("_level", "_cycle"))]
    assert list(tables["ss_cold"]["firings"]) == [0, 0]
    assert blocks[-1][0] == "No relaxation period:"
    assert len(blocks[-1]) == 5
    assert all("no firing" in line and "3.429 V" in line
               for line in blocks[-1][1:])
    row = slow_charge.case_row(tables, "tt", slow_charge.CASES[1])
    assert row["firings"] == 0 and "level_v" not in row


def test_level_row_of_run_without_firing_raises(tmp_path):
    tables = record_tables(slow_charge.tables(OUTPUTS, wave_root(tmp_path)))
    tables["tt"]["firings"][0] = 0
    with pytest.raises(ValueError):
        slow_charge.case_row(tables, "tt", slow_charge.CASES[0])


def test_printed_peak_must_match_wave(tmp_path):
    outputs = [output.replace("rail_peak_v=4,", "rail_peak_v=4.1,")
               for output in OUTPUTS]
    with pytest.raises(ValueError):
        slow_charge.tables(outputs, wave_root(tmp_path))


def test_missing_wave_raises(tmp_path):
    with pytest.raises(ValueError):
        slow_charge.tables(OUTPUTS, tmp_path)


def test_missing_corner_raises():
    output = "\n".join(line for line in OUTPUTS[0].splitlines()
                       if " ss_cold " not in line)
    with pytest.raises(ValueError):
        slow_charge.case_runs(output, slow_charge.CASES[0])


def test_run_of_another_case_raises():
    with pytest.raises(ValueError):
        slow_charge.case_runs(OUTPUTS[1], slow_charge.CASES[0])


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def run_plot(record, png, waves):
    return subprocess.run([sys.executable,
                           str(ROOT / "runs" / "plot_slow_charge.py"),
                           "--waves", str(waves), str(record), str(png)],
                          cwd=ROOT, capture_output=True, text=True)


def test_plot_written(tmp_path):
    png = tmp_path / "plot.png"
    result = run_plot(CASES / "record_slow_charge.txt", png,
                      wave_root(tmp_path / "waves"))
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < LARGEST_PNG


@pytest.mark.parametrize("record", ["record_slow_charge_wrong_level.txt",
                                    "record_tlp_iv_failed.txt",
                                    "record_tlp_iv.txt",
                                    "no_such_record.txt"])
def test_bad_record_fails(record, tmp_path):
    png = tmp_path / "plot.png"
    result = run_plot(CASES / record, png, wave_root(tmp_path / "waves"))
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not png.exists()


def test_plot_without_waves_fails(tmp_path):
    png = tmp_path / "plot.png"
    result = run_plot(CASES / "record_slow_charge.txt", png, tmp_path)
    assert result.returncode != 0
    assert not png.exists()
