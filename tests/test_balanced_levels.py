import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "verif"))

import cases  # noqa: E402
from model import prbs  # noqa: E402


def params(cursors, noise=0.0, aggressors=((0.0,), (0.0,))):
    offsets = {name: 0.0 for name in ("pa", "na", "pb", "nb", "ea", "eb")}
    dac = {name: 2.0 for name in ("h1", "offset", "dlev", "err_h1", "err_offset")}
    return {"pre_cursors": 1, "cursors_mv": list(cursors), "aggressor_cursors_mv": [list(a) for a in aggressors],
            "dac_mv_per_code": dac, "slicer_offsets_mv": offsets, "noise_rms_mv": noise}


@pytest.mark.parametrize("h1", [30.0, -4.0, 0.0])
def test_spans_close_on_h1_and_h0_without_further_cursors(h1):
    spans = cases.balanced_levels(params([0.0, 200.0, h1]), prbs.prbs7(127 * 16))
    assert spans["h1"] == pytest.approx((h1, h1), abs=1e-9)
    assert spans["dlev"] == pytest.approx((200.0, 200.0), abs=1e-9)


def test_later_cursors_widen_the_spans_around_h1_and_h0():
    spans = cases.balanced_levels(params([0.0, 200.0, 20.0, 0.0, 12.0], noise=1.0), prbs.prbs7(127 * 16))
    low, high = spans["h1"]
    assert low < 20.0 < high
    assert 5.0 < high - low < 30.0
    assert spans["dlev"][0] < 200.0 < spans["dlev"][1]


def test_a_garbled_parameter_set_fails():
    broken = params([0.0, 200.0, 20.0])
    del broken["noise_rms_mv"]
    with pytest.raises(ValueError):
        cases.balanced_levels(broken, prbs.prbs7(127 * 16))
