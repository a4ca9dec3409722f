# ==============================================================================
# test_poweron_post.py  Checks of the poweron post script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import poweron_post
from measure.coupling import coupling_gain

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "poweron_post.py"
GOOD_LOG = (CASES / "poweron_run_good.log").read_text()

# Figures typed into the good log
GOOD_GAIN = coupling_gain(cgd=0.3412345e-12, cgs=(0.36 + 0.08) * 1e-12,
                          cgb=0.30e-12, rn=40e3, freq=50e6, ct=0.02e-12)


# Rn times every capacitance at A in the good log, 40 kOhm and 1.1012345 pF
GOOD_TAU = 40e3 * (0.3412345 + 0.36 + 0.30 + 0.08 + 0.02) * 1e-12


def run_post(run_dir):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_good_log_gain():
    assert poweron_post.gain_from_log(GOOD_LOG) == pytest.approx(GOOD_GAIN)


def test_good_log_output(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"coupling_gain = {GOOD_GAIN:.4f}",
                                          f"tau_a_ns = {GOOD_TAU * 1e9:.3f}"]


def test_good_log_time_constant():
    assert poweron_post.time_constant_from_log(GOOD_LOG) == pytest.approx(GOOD_TAU)
    assert GOOD_TAU == pytest.approx(44.05e-9, rel=1e-3)


def test_time_constant_needs_rn():
    text = GOOD_LOG.replace("rn_kohm", "rn_ohms")
    with pytest.raises(ValueError):
        poweron_post.time_constant_from_log(text)


def test_two_values_rejected():
    with pytest.raises(ValueError):
        poweron_post.gain_from_log(GOOD_LOG + "rn_kohm = 3.9e+01\n")


def test_negative_value_rejected():
    text = GOOD_LOG.replace("detector_ct_pf = 2.0", "detector_ct_pf = -2.0")
    with pytest.raises(ValueError):
        poweron_post.gain_from_log(text)


def without_name(text, name):
    return "\n".join(line for line in text.splitlines()
                     if not line.startswith(name))


@pytest.mark.parametrize("case", ["unset", "no_file", "empty",
                                  "name_missing", "garbled"])
def test_bad_run_fails(tmp_path, case):
    log = tmp_path / "run.log"
    if case == "empty":
        log.write_text("")
    elif case == "name_missing":
        log.write_text(without_name(GOOD_LOG, "detector_cup_pf"))
    elif case == "garbled":
        log.write_text((CASES / "poweron_run_garbled.log").read_text())

    result = run_post(None if case == "unset" else tmp_path)
    assert result.returncode != 0
    assert "coupling_gain" not in result.stdout
    assert result.stderr.strip()
