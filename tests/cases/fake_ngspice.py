#!/usr/bin/env python3
# ----------------------------------------------------------------------
# fake_ngspice.py   stand-in for ngspice in the sweep runner's tests
# ----------------------------------------------------------------------

# Called as "ngspice -b DECK" from a folder on the test's PATH. It writes
# the waveform that the deck names: a clean divided output at the deck's
# frequency, or a stuck one at each GHz in FAKE_STUCK_GHZ from the phases
# in FAKE_STUCK_PHASES (every phase when unset). FAKE_SAY is printed, and
# FAKE_EXIT is the exit status.

import os
import re
import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(TESTS))

import test_divide  # noqa: E402


def numbers(name):
    text = os.environ.get(name, "")
    return {int(word) for word in text.split(",") if word}


def main():
    deck = Path(sys.argv[-1]).read_text()
    ghz = round(float(re.search(r"(?m)^\.param frequency = (\S+)$", deck)[1]) / 1e9)
    phase = int(re.search(r"(?m)^\.param phase = (\S+)$", deck)[1])
    name = re.search(r"(?m)^wrdata (\S+) out clock$", deck)[1]
    stuck = ghz in numbers("FAKE_STUCK_GHZ") and (not numbers("FAKE_STUCK_PHASES")
                                                 or phase in numbers("FAKE_STUCK_PHASES"))
    rows = test_divide.synthetic(ghz, shape=(lambda moment, out: 0.2) if stuck else None)
    test_divide.write_waveform(name, rows)
    print(os.environ.get("FAKE_SAY", "fake run done"))
    return int(os.environ.get("FAKE_EXIT", "0"))


if __name__ == "__main__":
    sys.exit(main())
