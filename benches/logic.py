#!/usr/bin/env python3
import json
import os
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "verif"))

import runner  # noqa: E402

CASES = {
    runner.BENCH_TOP: ["bringup", "bringup_offsets", "cal_fail_high", "cal_fail_low", "cal_timeout",
                       "restart_after_timeout", "adapt_from_top", "adapt_h1_zero",
                       "adapt_h1_negative", "adapt_stalled_h1_zero", "adapt_fail_dlev", "wake", "prbs_clean",
                       "prbs_bit_errors", "prbs_loss", "prbs_errors_register", "prbs_saturation"],
    runner.LOGIC_TOP: ["reset_outputs"],
}


class BenchError(RuntimeError):
    pass


def failed_tests(results_xml):
    """Names of the cocotb tests in a JUnit file, each with True where it failed."""
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as problem:
        raise BenchError(f"cannot read {results_xml}: {problem}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        outcome[case.get("name")] = any(child.tag in ("failure", "error") for child in case)
    return outcome


def count_failures(expected, outcome, records):
    """Failed checks over all cases, and one more for a failed case that recorded no failed check."""
    failures = 0
    lost = []
    for case in expected:
        record = records.get(case)
        failed_checks = sum(not check["ok"] for check in record["checks"]) if record else 0
        if record is None or case not in outcome:
            lost.append(case)
            failures += 1
        elif not record["checks"]:
            lost.append(case)
            failures += 1
        else:
            failures += failed_checks
            if outcome[case] and failed_checks == 0:
                failures += 1
    return failures, lost


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    results = work / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)

    outcome, simulator_cpu = {}, 0.0
    for toplevel, cases in CASES.items():
        xml, cpu = runner.simulate(toplevel, cases, work, {"LOGIC_RESULTS": str(results)})
        simulator_cpu += cpu
        outcome.update(failed_tests(xml))

    records = {}
    for path in results.glob("*.json"):
        record = json.loads(path.read_text())
        records[record["case"]] = record

    expected = [case for cases in CASES.values() for case in cases]
    failures, lost = count_failures(expected, outcome, records)
    for case in expected:
        for check in records.get(case, {}).get("checks", []):
            if not check["ok"]:
                print(f"failed: {case}: {check['name']} ({check['detail']})", file=sys.stderr)
    for case in lost:
        print(f"failed: {case} ended without a result", file=sys.stderr)

    print(f"failures = {failures}")
    reset = records.get("reset_outputs", {}).get("figures", {})
    if "unknown_outputs" in reset:
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    wake = records.get("wake", {}).get("figures", {})
    if "wake_clocks" in wake:
        print(f"wake_clocks = {wake['wake_clocks']}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + simulator_cpu:.1f}")

    if "unknown_outputs" not in reset or "wake_clocks" not in wake:
        raise BenchError("the reset test or the wake case gave no figure")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
