#!/usr/bin/env python3
"""Trains the logic on the word-level lane: python3 verif/train.py PARAMS.json CODES.json [WORK_DIR]

Runs the bring-up case on Icarus with the given parameter set and writes the final codes and status.
Exits non-zero when the simulation fails, a check of the case fails, or the lane ends without lock,
with cal_fail or with adapt_fail.
"""
import json
import sys
import tempfile
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1])]

import runner  # noqa: E402
from model.wordlane import WordLane  # noqa: E402

CODE_NAMES = ("h1", "dlev", "offp_a", "offn_a", "offp_b", "offn_b", "off_ea", "off_eb")


def train(params_path, codes_path, work):
    params_path, codes_path, work = Path(params_path).resolve(), Path(codes_path).resolve(), Path(work).resolve()
    WordLane.from_file(params_path, seed=0)
    codes_path.unlink(missing_ok=True)
    results = work / "results"
    results.mkdir(parents=True, exist_ok=True)
    runner.simulate(runner.BENCH_TOP, ["train"], work, {"LOGIC_PARAMS": str(params_path),
                                                         "LOGIC_CODES": str(codes_path),
                                                         "LOGIC_RESULTS": str(results)})
    if not codes_path.exists():
        raise RuntimeError(f"the bring-up case wrote no codes (see {work})")
    summary = json.loads(codes_path.read_text())
    problems = [name for name in ("cal_fail", "adapt_fail") if summary[name]]
    if not summary["locked"]:
        problems.append("not locked")
    if summary["failed_checks"]:
        problems.append(f"{summary['failed_checks']} failed checks")
    missing = [name for name in CODE_NAMES if name not in summary]
    if missing:
        problems.append(f"codes missing: {', '.join(missing)}")
    return summary, problems


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    work = Path(arguments[2]) if len(arguments) == 3 else Path(tempfile.mkdtemp(prefix="train_"))
    try:
        summary, problems = train(arguments[0], arguments[1], work)
    except (OSError, ValueError, KeyError, RuntimeError, json.JSONDecodeError) as problem:
        print(f"training failed: {problem}", file=sys.stderr)
        return 1
    print(json.dumps(summary))
    if problems:
        print(f"training failed: {'; '.join(problems)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
