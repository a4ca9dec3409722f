# ==============================================================================
# test_variants.py  Checks of the variant table and the kit bench wrappers
# ==============================================================================

import re
from pathlib import Path

import pytest

from measure import variants
from measure.variants import (corner_entry, deck_param, library_cells,
                              limits_data, row_corner, row_limit, variant)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = limits_data(CASES / "limits_variant.toml")


# ------------------------------------------------------------------------------
# Variant table
# ------------------------------------------------------------------------------

def test_default_keeps_the_plain_names():
    macro = variant()
    assert macro.name == "abeclamp" and macro.drawn
    assert macro.config == "signoff/abeclamp.toml"
    assert macro.include == 'include = "signoff/abeclamp.limits.toml"'
    assert macro.output("runs", "tlp_iv", "txt") == "runs/tlp_iv.txt"
    assert macro.deck("tlp_iv") == "benches/tlp_iv.sp"
    assert macro.made_by("tlp-iv", "runs/tlp_iv.py") == \
        "make tlp-iv (runs/tlp_iv.py)"


def test_variant_names_its_files():
    macro = variant("abeclamp33")
    assert macro.drawn
    assert macro.limits == "signoff/abeclamp33.limits.toml"
    assert macro.output("doc", "standby_temp", "png") == \
        "doc/standby_temp33.png"
    assert macro.deck("kit_glitch") == "benches/abeclamp33/kit_glitch.sp"
    assert macro.command("kit-comparison") == \
        "make kit-comparison VARIANT=abeclamp33"


@pytest.mark.parametrize("name", ["abeclamp18", "", "ABECLAMP33"])
def test_unknown_variant_raises(name):
    with pytest.raises(ValueError, match="unknown variant"):
        variant(name)


def test_every_variant_has_its_files():
    for macro in variants.VARIANTS.values():
        assert (ROOT / macro.config).is_file()
        assert (ROOT / macro.limits).is_file()
        assert (ROOT / macro.deck("leakage")).is_file()
        assert macro.include in (ROOT / macro.config).read_text().splitlines()


# ------------------------------------------------------------------------------
# Deck levels and locked rows
# ------------------------------------------------------------------------------

def test_deck_levels_read():
    deck = CASES / "variant_deck.sp"
    assert deck_param(deck, "vmax") == 3.6
    assert deck_param(deck, "vglitch") == 5.5
    assert deck_param(deck, "vrail") == 5.5


@pytest.mark.parametrize("name", ["vmax", "vrail", "vglitch", "vhold1p"])
def test_garbled_or_missing_level_raises(name):
    with pytest.raises(ValueError):
        deck_param(CASES / "variant_deck_garbled.sp", name)


def test_missing_deck_raises():
    with pytest.raises(OSError):
        deck_param(CASES / "no_such_deck.sp", "vrail")


def test_row_limits_not_swapped():
    assert row_limit(LIMITS, "rail_1a") == 7.0
    assert row_limit(LIMITS, "rail_2a") == 7.8
    assert row_limit(LIMITS, "holding_voltage", "min") == 3.85


@pytest.mark.parametrize("name, bound", [("rail_3a", "max"),
                                         ("holding_voltage", "max"),
                                         ("twice", "max")])
def test_row_missing_bound_or_twice_raises(name, bound):
    with pytest.raises(ValueError):
        row_limit(LIMITS, name, bound)


def test_row_corner():
    assert row_corner(LIMITS, "leakage_typical")["vdd"] == 3.30
    assert row_corner(LIMITS, "leakage_hot")["vdd"] == 3.60
    with pytest.raises(ValueError, match="2 corners"):
        row_corner(LIMITS, "leakage_both")
    with pytest.raises(ValueError, match="0 corners"):
        row_corner(LIMITS, "rail_1a")
    with pytest.raises(ValueError):
        corner_entry(LIMITS, "ss_cold")


def test_library_cells():
    cells = library_cells(ROOT / "signoff" / "abeclamp33.toml")
    assert "abeclamp33_bigfet" in cells and len(cells) == 3
    with pytest.raises(ValueError, match="no library cells"):
        library_cells(CASES / "config_no_library.toml")


# ------------------------------------------------------------------------------
# Kit bench wrappers
# ------------------------------------------------------------------------------

KIT_CELLS = {"benches": "sky130_fd_io__top_lvclamp",
             "benches/abeclamp33": "sky130_fd_io__top_hvclamp"}
LEVELS = {"kit_poweron": ("vmax",), "kit_glitch": ("vmax", "vglitch"),
          "kit_tlp_1a": ("vrail",)}


@pytest.mark.parametrize("folder", KIT_CELLS)
@pytest.mark.parametrize("bench", ["kit_leakage", *LEVELS])
def test_kit_wrapper_shape(folder, bench):
    text = (ROOT / folder / f"{bench}.sp").read_text()
    body = "common" if folder == "benches" else "../common"
    assert re.search(rf"^xdut\s+vdd vdd \S+\s+{KIT_CELLS[folder]}$", text,
                     re.MULTILINE)
    assert f".include {body}/{bench}.sp" in text
    assert "sky130_fd_io.spice" in text
    assert ".control" not in text


def test_lvclamp_levels_unchanged():
    levels = {name: deck_param(ROOT / "benches" / f"{bench}.sp", name)
              for bench, names in LEVELS.items() for name in names}
    assert levels == {"vmax": 1.98, "vglitch": 3.0, "vrail": 3.5}


@pytest.mark.parametrize("bench", LEVELS)
def test_hvclamp_levels_are_the_variant_levels(bench):
    twin = bench.removeprefix("kit_")
    for name in LEVELS[bench]:
        kit = deck_param(ROOT / "benches/abeclamp33" / f"{bench}.sp", name)
        macro = deck_param(ROOT / "benches/abeclamp33" / f"{twin}.sp", name)
        assert kit == macro
