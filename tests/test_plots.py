# ==============================================================================
# test_plots.py  Checks of the curve plots and their data
# ==============================================================================

import dataclasses
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.record import read_tables
from measure.variants import variant
from runs import plot_cdomain_sweep, plot_standby_temp, plot_tlp_iv
from runs.plotting import footnote, load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPTS = {"plot_tlp_iv": "record_tlp_iv.txt",
           "plot_cdomain_sweep": "record_cdomain_sweep.txt",
           "plot_standby_temp": "record_standby_temp.txt"}
LARGEST_PNG = 150_000


def run_plot(script, record, png):
    return subprocess.run([sys.executable, str(ROOT / "runs" / f"{script}.py"),
                           str(record), str(png)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("script", SCRIPTS)
def test_plot_written(script, tmp_path):
    png = tmp_path / "plot.png"
    result = run_plot(script, CASES / SCRIPTS[script], png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < LARGEST_PNG


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("record", ["record_tlp_iv_failed.txt",
                                    "record_tlp_iv_garbled.txt",
                                    "no_such_record.txt"])
def test_bad_record_fails(script, record, tmp_path):
    png = tmp_path / "plot.png"
    result = run_plot(script, CASES / record, png)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not png.exists()


def test_record_of_another_plot_fails(tmp_path):
    png = tmp_path / "plot.png"
    result = run_plot("plot_standby_temp", CASES / "record_tlp_iv.txt", png)
    assert result.returncode != 0
    assert not png.exists()


def test_footnote_names_run_and_view():
    header, _ = load(CASES / "record_tlp_iv.txt", ())
    text = footnote(header, "runs/tlp_iv.txt", "runs/plot_tlp_iv.py")
    for part in ("make tlp-iv", "0000000", "typed test case",
                 "runs/tlp_iv.txt", "runs/plot_tlp_iv.py"):
        assert part in text.replace("\n", " ")


# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------

IV = read_tables((CASES / "record_tlp_iv.txt").read_text())


def test_iv_curve_axes_not_swapped():
    rail, current = plot_tlp_iv.curve(IV, "ss_hot")
    assert list(rail) == [2.8052, 2.8802, 4.4580]
    assert list(current) == [0.5, 1.0001, 1.9992]


def test_rail_at_one_ampere():
    assert plot_tlp_iv.rail_at(IV, "tt", 1.0) == 3.1406
    assert plot_tlp_iv.rail_at(IV, "ff_hot", 1.0) == 2.8258
    with pytest.raises(ValueError):
        plot_tlp_iv.rail_at(IV, "tt", 1.5)


def test_cdomain_series_in_order():
    tables = {"glitch_tt": {"cdomain_pf": np.array([1000.0, 1.0, 10000.0]),
                            "current_ua": np.array([0.17, 0.15, 675.0])}}
    cdomain, values = plot_cdomain_sweep.series(tables, "glitch", "tt",
                                                "current_ua")
    assert list(cdomain) == [1.0, 1000.0, 10000.0]
    assert list(values) == [0.15, 0.17, 675.0]


def test_cdomain_zero_raises():
    tables = {"glitch_tt": {"cdomain_pf": np.array([0.0, 1.0]),
                            "current_ua": np.array([0.1, 0.2])}}
    with pytest.raises(ValueError):
        plot_cdomain_sweep.series(tables, "glitch", "tt", "current_ua")


def test_standby_series_and_floor():
    tables = read_tables((CASES / "record_standby_temp.txt").read_text())
    temp, current = plot_standby_temp.series(tables, "ff_hot", "schematic")
    assert list(temp) == [-40.0, 27.0, 85.0]
    assert list(current) == [0.1715, 0.2298, 3.6356]
    assert plot_standby_temp.gmin_floor(tables, "tt") == pytest.approx(1.8)
    assert plot_standby_temp.gmin_floor(tables, "ff_hot") == pytest.approx(1.98)


@pytest.mark.parametrize("currents", [[1.9, 0.0], [1.9, -0.1]])
def test_standby_current_not_positive_raises(currents):
    tables = {"tt_extracted": {"temp_c": np.array([-40.0, 85.0]),
                               "supply_na": np.array(currents)}}
    with pytest.raises(ValueError):
        plot_standby_temp.series(tables, "tt", "extracted")


def test_standby_floor_differing_raises():
    tables = {"tt_extracted": {"gmin_na": np.array([1.8, 1.98])}}
    with pytest.raises(ValueError):
        plot_standby_temp.gmin_floor(tables, "tt")


# ------------------------------------------------------------------------------
# Plots of the 3.3 V variant
# ------------------------------------------------------------------------------

# record_standby_temp33.txt is the variant's record from before it was
# drawn, on its schematic alone; record_standby_temp33_drawn.txt is the
# drawn variant's, with both views.
VARIANT_SCRIPTS = {"plot_tlp_iv": "record_tlp_iv33.txt",
                   "plot_standby_temp": "record_standby_temp33_drawn.txt"}
IV33 = read_tables((CASES / "record_tlp_iv33.txt").read_text())
STANDBY33 = read_tables((CASES / "record_standby_temp33.txt").read_text())
UNDRAWN33 = dataclasses.replace(variant("abeclamp33"), drawn=False)


def run_variant_plot(script, variant_name, record, png):
    return subprocess.run([sys.executable, str(ROOT / "runs" / f"{script}.py"),
                           "--variant", variant_name, str(record), str(png)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("script", VARIANT_SCRIPTS)
def test_variant_plot_written(script, tmp_path):
    png = tmp_path / "plot.png"
    result = run_variant_plot(script, "abeclamp33",
                              CASES / VARIANT_SCRIPTS[script], png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < LARGEST_PNG


@pytest.mark.parametrize("script", VARIANT_SCRIPTS)
def test_variant_plot_of_unknown_variant_fails(script, tmp_path):
    png = tmp_path / "plot.png"
    result = run_variant_plot(script, "abeclamp18",
                              CASES / VARIANT_SCRIPTS[script], png)
    assert result.returncode != 0
    assert "unknown variant" in result.stderr
    assert not png.exists()


def test_schematic_record_lacks_the_drawn_views(tmp_path):
    png = tmp_path / "plot.png"
    result = run_variant_plot("plot_standby_temp", "abeclamp",
                              CASES / "record_standby_temp33.txt", png)
    assert result.returncode != 0
    assert "tt_extracted" in result.stderr
    assert not png.exists()


def test_iv_limits_of_each_variant():
    assert plot_tlp_iv.limits(variant()) == ((4.0, 1.0), (4.5, 2.0))
    assert plot_tlp_iv.limits(variant("abeclamp33")) == ((7.0, 1.0),
                                                         (7.8, 2.0))


def test_rail_axis_covers_curves_and_stretch():
    assert plot_tlp_iv.rail_axis(IV, 4.5) == (2.5, 5.0)
    assert plot_tlp_iv.rail_axis(IV33, 7.8) == (3.5, 8.5)
    assert plot_tlp_iv.rail_axis(IV33, 6.0) == (3.5, 7.0)


def test_variant_iv_curve():
    rail, current = plot_tlp_iv.curve(IV33, "ss_hot")
    assert list(rail) == [4.3495, 4.8613, 6.3264]
    assert plot_tlp_iv.rail_at(IV33, "ff_hot", 1.0) == 4.7272


def test_standby_settings_of_the_variant():
    supplies, labels, limits = plot_standby_temp.settings(variant("abeclamp33"))
    assert supplies == {"tt": 3.3, "ff_hot": 3.6}
    assert labels == {"tt": "tt, 3.30 V", "ff_hot": "ff, 3.60 V"}
    assert limits == [("tt", 27.0, 200.0), ("ff_hot", 85.0, 5000.0)]
    supplies, labels, limits = plot_standby_temp.settings(variant())
    assert labels == {"tt": "tt, 1.80 V", "ff_hot": "ff, 1.98 V"}


def test_standby_floor_of_the_schematic_rows():
    assert plot_standby_temp.floor_view(variant("abeclamp33")) == "extracted"
    assert plot_standby_temp.floor_view(UNDRAWN33) == "schematic"
    assert plot_standby_temp.floor_view(variant()) == "extracted"
    assert plot_standby_temp.gmin_floor(STANDBY33, "tt", "schematic") == \
        pytest.approx(0.033)
    assert plot_standby_temp.gmin_floor(STANDBY33, "ff_hot", "schematic") == \
        pytest.approx(0.036)
    temp, current = plot_standby_temp.series(STANDBY33, "tt", "schematic")
    assert list(temp) == [-40.0, 27.0, 85.0]
    assert list(current) == [0.2198, 0.3839, 4.8817]


def test_standby_plot_notes():
    drawn, = plot_standby_temp.notes(variant(), 1.8)
    assert "about 1.8 nA at 1.8 V" in drawn
    schematic, = plot_standby_temp.notes(UNDRAWN33, 3.3)
    assert "33 pA at 3.3 V" in schematic and "not drawn" in schematic
