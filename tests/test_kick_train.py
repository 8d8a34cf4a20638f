import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest
from support import CASES, ROOT

SCRIPT = ROOT / "model" / "kick_train.py"

sys.path.insert(0, str(ROOT / "model"))
specification = importlib.util.spec_from_file_location("kick_train", SCRIPT)
kick_train = importlib.util.module_from_spec(specification)
specification.loader.exec_module(kick_train)

CONVERSIONS = 3


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"]})


# DAC AND TIMING

def test_bit_charges_of_a_4096_unit_dac():
    charges = kick_train.bit_charges()
    assert len(charges) == 12
    assert charges[0] == pytest.approx(2048e-15 * 1.0)
    assert charges[-1] == pytest.approx(1e-15 * 1.0)
    assert sum(charges) == pytest.approx(4095e-15)


def test_trials_fill_the_conversion_after_sampling():
    trials = kick_train.trial_times(1)
    assert trials[0] == pytest.approx(kick_train.SETTLE + 1e-6 + 200e-9)
    assert trials[-1] + kick_train.bit_cycle() == pytest.approx(kick_train.SETTLE + 2e-6)
    decisions = kick_train.decision_times(CONVERSIONS)
    assert decisions.shape == (CONVERSIONS, 12)
    assert np.all(decisions[:, :-1] < np.array([kick_train.trial_times(k)[1:] for k in range(CONVERSIONS)]))


# ERRORS AT THE DECISIONS

def stepped_output(levels):
    """OUT at 1 V that holds the given error from each decision's trial until the next trial."""
    decisions = kick_train.decision_times(CONVERSIONS)
    times = np.linspace(0, kick_train.SETTLE + CONVERSIONS * kick_train.PERIOD, 400001)
    outputs = np.full_like(times, 1.0)
    for conversion in range(CONVERSIONS):
        for bit, trial in enumerate(kick_train.trial_times(conversion)):
            chosen = (times >= trial) & (times <= trial + kick_train.bit_cycle())
            outputs[chosen] = 1.0 + levels[conversion][bit]
    return times, outputs, decisions


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_is_the_largest_magnitude_in_both_orders(sign):
    levels = np.zeros((CONVERSIONS, 12))
    levels[1][0] = sign * 5e-3
    levels[2][4] = -sign * 3e-3
    levels[:, -1] = 40e-6
    errors = kick_train.errors_at_decisions(*stepped_output(levels))
    assert errors == pytest.approx(levels, abs=1e-9)
    values = kick_train.figures(errors)
    assert values["kick_error_worst_mv"] == pytest.approx(sign * 5.0)
    assert values["kick_error_worst_bit"] == 1
    assert values["kick_error_worst_conversion"] == 2
    assert values["kick_error_msb_mv"] == pytest.approx(sign * 5.0)
    assert values["kick_error_lsb_uv"] == pytest.approx(40.0)
    assert values["kick_error_last_conversion_mv"] == pytest.approx(-sign * 3.0)


def test_waveform_short_of_the_train_fails():
    times, outputs, decisions = stepped_output(np.zeros((CONVERSIONS, 12)))
    keep = times < decisions[-1][-1] - 10e-9
    with pytest.raises(kick_train.KickError, match="cover"):
        kick_train.errors_at_decisions(times[keep], outputs[keep], decisions)


# FILES

def test_missing_card_exits_non_zero(tmp_path):
    result = run_script(str(tmp_path / "absent.spice"), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_garbled_card_exits_non_zero(tmp_path):
    result = run_script(str(CASES / "kick_card_garbled.spice"), "--dir", str(tmp_path), "--conversions", "2")
    assert result.returncode != 0
    assert result.stdout == ""
