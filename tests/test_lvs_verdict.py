# ==============================================================================
# test_lvs_verdict.py  Checks of the netgen verdict reader
# ==============================================================================

from pathlib import Path

import pytest

from measure.lvs_verdict import main, unique_match, verdict_lines

CASES = Path(__file__).resolve().parent / "cases"

PROPERTY_VERDICT = [
    "Circuits match uniquely.",
    "Property errors were found.",
    "The following cells had property errors:",
    "abeclamp_pad",
]


def run(name, capsys):
    code = main([str(CASES / name)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def test_unique_match_passes(capsys):
    code, out, _ = run("lvs_unique.txt", capsys)
    assert code == 0
    assert [line.strip() for line in out[:-1]] == ["Circuits match uniquely."]
    assert out[-1].endswith("unique match")


def test_unique_match_with_property_errors_passes(capsys):
    code, out, _ = run("lvs_unique_property.txt", capsys)
    assert code == 0
    assert [line.strip() for line in out[:-1]] == PROPERTY_VERDICT


def test_mismatch_fails(capsys):
    code, out, err = run("lvs_mismatch.txt", capsys)
    assert code == 1
    assert out[0].strip() == "Netlists do not match."
    assert "no unique match" in err


def test_port_errors_fail(capsys):
    code, out, _ = run("lvs_port_errors.txt", capsys)
    assert code == 1
    assert [line.strip() for line in out] == ["Circuits match uniquely with port errors."]


@pytest.mark.parametrize("name", ["lvs_no_verdict.txt", "lvs_empty.txt", "lvs_absent.txt"])
def test_report_without_verdict_fails(name, capsys):
    code, out, err = run(name, capsys)
    assert code == 1
    assert out == []
    assert "no verdict" in err


# ------------------------------------------------------------------------------
# Verdict lines
# ------------------------------------------------------------------------------

def test_verdict_taken_from_final_lines_only():
    text = (CASES / "lvs_no_verdict.txt").read_text() + "\nFinal result: Netlists do not match.\n"
    assert verdict_lines(text) == ["Netlists do not match."]


def test_two_final_results_raise():
    text = (CASES / "lvs_unique.txt").read_text() * 2
    with pytest.raises(ValueError):
        verdict_lines(text)


def test_marker_alone_raises():
    with pytest.raises(ValueError):
        verdict_lines("Final result: \n\n")


@pytest.mark.parametrize("verdict", [
    ["Circuits match uniquely.", "Property errors were found."],
    PROPERTY_VERDICT[:3],
    PROPERTY_VERDICT + ["The following subcells failed to match:", "cell(0)"],
    ["Circuits match uniquely.", "Port matching may fail to disambiguate symmetries."],
    ["Circuits match with 2 symmetries."],
    ["Subcell(s) failed matching."],
    ["Top level cell failed pin matching."],
])
def test_other_verdicts_fail(verdict):
    assert not unique_match(verdict)
