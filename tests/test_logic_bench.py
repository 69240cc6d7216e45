import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

JUNIT = """<testsuites><testsuite name="cases">
<testcase name="bringup" classname="cases"/>
<testcase name="wake" classname="cases"><failure message="assert"/></testcase>
<testcase name="reset_outputs" classname="cases"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def record(case, *results):
    return {"case": case, "checks": [{"name": f"check {k}", "ok": ok, "detail": ""} for k, ok in enumerate(results)],
            "figures": {}}


def test_junit_outcome(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT)
    assert logic.failed_tests(path) == {"bringup": False, "wake": True, "reset_outputs": True}


def test_garbled_or_missing_junit_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(logic.BenchError):
        logic.failed_tests(path)
    with pytest.raises(logic.BenchError):
        logic.failed_tests(tmp_path / "absent.xml")


def test_failed_checks_add_up_over_cases():
    outcome = {"a": True, "b": True, "c": False}
    records = {"a": record("a", True, False, False), "b": record("b", False), "c": record("c", True, True)}
    assert logic.count_failures(["a", "b", "c"], outcome, records) == (3, [])


def test_failed_case_without_a_failed_check_counts_once():
    outcome = {"a": True, "b": False}
    records = {"a": record("a", True), "b": record("b", True)}
    assert logic.count_failures(["a", "b"], outcome, records) == (1, [])


def test_missing_or_empty_case_counts():
    outcome = {"a": False, "b": True, "c": False}
    records = {"a": record("a", True), "c": record("c")}
    failures, lost = logic.count_failures(["a", "b", "c", "d"], outcome, records)
    assert failures == 3
    assert lost == ["b", "c", "d"]


def test_every_case_of_the_cocotb_module_is_run():
    import ast

    tree = ast.parse((ROOT / "verif" / "cases.py").read_text())
    tests = {node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
             and any("cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list)}
    run = {case for cases in logic.CASES.values() for case in cases}
    # train is the entry of verif/train.py, a bring-up on another parameter set
    assert tests - {"train"} == run
    assert "train" in tests


def cases_module():
    import sys

    sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location("logic_cases", ROOT / "verif" / "cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trace(h1, cal, ready, every_words=8):
    return {"every_words": every_words, "h1": h1, "cal": cal, "ready": ready}


def test_zero_run_counts_only_between_calibration_and_ready():
    cases = cases_module()
    # zeros during calibration and after ready lie outside the adaptation
    h1 = [0, 0, 0, 0, 3, 0, 0, 0, 2, 0, 0, 0, 0, 0]
    cal = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    ready = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert cases.longest_zero_run_words(trace(h1, cal, ready)) == 16
    assert cases.longest_zero_run_words(trace(h1, cal, ready, every_words=16)) == 32
    assert cases.longest_zero_run_words(trace([0, 4, 0, 0, 0, 0, 7, 0], [1, 0, 0, 0, 0, 0, 0, 0],
                                              [0, 0, 0, 0, 0, 0, 0, 1])) == 24


def test_zero_run_without_calibration_or_ready_is_none():
    cases = cases_module()
    assert cases.longest_zero_run_words(trace([0, 0, 0], [0, 0, 0], [0, 0, 1])) is None
    assert cases.longest_zero_run_words(trace([0, 0, 0], [1, 0, 0], [0, 0, 0])) is None
    with pytest.raises(KeyError):
        cases.longest_zero_run_words({"h1": [0], "cal": [1]})
