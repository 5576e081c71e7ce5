#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_reset.py  reset test of the sequencer in Icarus
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic_reports import ReportError, read_count  # noqa: E402
from logic_sim import run_testbench  # noqa: E402

SOURCES = ["bench/logic/fold_sequencer_reset_tb.sv", "rtl/fold_sequencer.sv"]


def main():
    try:
        text = run_testbench("logic_reset", "fold_sequencer_reset_tb", SOURCES,
                             "end of reset test")
        unknown = read_count(text, "unknown_outputs")
        clocks = read_count(text, "clocks_checked")
        conversions = read_count(text, "conversions")
    except ReportError as error:
        print(f"logic_reset: {error}")
        return 1

    for line in text.splitlines():
        if line.startswith("unknown output"):
            print(line)
    print(f"clocks_checked = {clocks}")
    print(f"conversions = {conversions}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
