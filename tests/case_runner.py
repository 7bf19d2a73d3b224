#!/usr/bin/env python3
# ----------------------------------------------------------------------
# case_runner.py   runner of the Python case scripts
# ----------------------------------------------------------------------

import shutil
import sys
from pathlib import Path


# Each case returns why it failed, or "". A script with groups lists
# and runs the groups named after --list or alone, and every group when
# none is named.
def main(script, groups, arguments):
    name = Path(script).name
    listing = arguments[:1] == ["--list"]
    chosen = arguments[listing:] or list(groups)
    unknown = [group for group in chosen if group not in groups]
    if unknown:
        print(f"{name}: no group {unknown[0]}; the groups are {' and '.join(groups)}", file=sys.stderr)
        return 2
    if listing:
        print("\n".join(case for group in chosen for case, _ in groups[group]))
        return 0

    passed = failed = 0
    for group in chosen:
        for case, check in groups[group]:
            try:
                reason = check()
            except Exception as problem:
                reason = f"could not run: {problem}"
            if reason:
                print(f"FAIL {case}: {reason}", flush=True)
                failed += 1
            else:
                print(f"pass {case}", flush=True)
                passed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


# ----------------------------------------------------------------------
# Helpers of the cases
# ----------------------------------------------------------------------

SCRATCH = Path(__file__).resolve().parent.parent / "build" / "tests"


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# Why calling function(*arguments) did not raise an error of the given
# kind naming words, or ""
def refused(kind, words, function, *arguments):
    try:
        result = function(*arguments)
    except kind as problem:
        return "" if words in str(problem) else f"the message '{problem}' does not say '{words}'"
    return f"no error, returned {str(result)[:80]}"
