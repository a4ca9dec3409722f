# ==============================================================================
# test_pad_substrate.py  Checks of the substrate-current record's tables
# ==============================================================================

from pathlib import Path

import pytest

from measure.record import read_tables
from runs import pad_substrate

CASES = Path(__file__).resolve().parent / "cases"


def test_tables_give_each_corner_its_own_figures():
    text = (CASES / "sim_pad_substrate_good.log").read_text()
    blocks = pad_substrate.tables(text)
    record = "\n".join(["Test", "", "Status:  complete", ""]
                       + [line for block in blocks for line in block + [""]])
    tables = read_tables(record)
    assert tables["pad_substrate_tt"]["substrate_ma"][0] == pytest.approx(850.5)
    assert tables["pad_substrate_ss_cold"]["substrate_ma"][0] == pytest.approx(800.25)
    assert tables["pad_substrate_ff_hot"]["substrate_fraction"][0] == pytest.approx(0.91)


def test_missing_corner_fails():
    text = (CASES / "sim_pad_substrate_missing.log").read_text()
    with pytest.raises(ValueError, match="0 runs at ss_hot"):
        pad_substrate.tables(text)


def test_garbled_line_fails():
    text = (CASES / "sim_pad_substrate_garbled.log").read_text()
    with pytest.raises(ValueError):
        pad_substrate.tables(text)
