import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRAIN = ROOT / "verif" / "train.py"


def train(tmp_path, params, work=None):
    params_path = tmp_path / "params.json"
    params_path.write_text(json.dumps(params) if isinstance(params, dict) else params)
    codes_path = tmp_path / "codes.json"
    work = work or tmp_path / "work"
    result = subprocess.run([sys.executable, str(TRAIN), str(params_path), str(codes_path), str(work)],
                            capture_output=True, text=True, cwd=tmp_path)
    codes = json.loads(codes_path.read_text()) if codes_path.exists() else None
    return result, codes


def typical():
    return json.loads((ROOT / "verif" / "params_tt.json").read_text())


def test_typical_parameter_set_trains(tmp_path):
    params = typical()
    result, codes = train(tmp_path, params)
    assert result.returncode == 0, result.stderr[-2000:]
    assert codes["locked"] == 1 and codes["cal_fail"] == 0 and codes["adapt_fail"] == 0
    pre = params["pre_cursors"]
    h0, h1 = params["cursors_mv"][pre], params["cursors_mv"][pre + 1]
    steps = params["dac_mv_per_code"]
    # h1 settles on the error slicer's own h1 step, where sign-sign LMS compares
    assert abs(codes["h1"] * steps["err_h1"] - h1) <= steps["err_h1"]
    assert abs(codes["dlev"] * steps["dlev"] - h0) <= 2 * steps["dlev"]
    offsets = params["slicer_offsets_mv"]
    for name, slicer, step in (("offp_a", "pa", "offset"), ("offn_a", "na", "offset"), ("offp_b", "pb", "offset"),
                               ("offn_b", "nb", "offset"), ("off_ea", "ea", "err_offset"),
                               ("off_eb", "eb", "err_offset")):
        assert abs(codes[name] * steps[step] + offsets[slicer]) <= steps[step] + 3 * params["noise_rms_mv"], name


def test_trace_follows_the_bring_up_to_the_trained_codes(tmp_path):
    result, codes = train(tmp_path, typical(), work="relative")
    assert result.returncode == 0, result.stderr[-2000:]
    trace = json.loads((tmp_path / "relative" / "results" / "train.json").read_text())["figures"]["trace"]
    for name in ("h1", "dlev", "offp_a", "offn_a", "offp_b", "offn_b", "off_ea", "off_eb"):
        assert trace[name][-1] == codes[name], name
    assert trace["word"][1] - trace["word"][0] == trace["every_words"] == 8
    calibration = trace["cal"].index(1)
    adaptation = next(index for index, value in enumerate(trace["h1"]) if value)
    assert 0 < calibration < adaptation < trace["ready"].index(1)
    assert set(trace["h1"][:adaptation]) == {0}


def test_offset_out_of_trim_range_fails(tmp_path):
    params = typical()
    params["slicer_offsets_mv"]["pb"] = -300.0
    result, codes = train(tmp_path, params)
    assert result.returncode != 0
    assert codes["cal_fail"] == 1
    assert codes["cal_index"] == 2


def test_garbled_parameter_set_fails(tmp_path):
    result, codes = train(tmp_path, '{"cursors_mv": [')
    assert result.returncode != 0
    assert codes is None
