#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py  self-checking bench of the sequencer on the model
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic_reports import ReportError, read_count  # noqa: E402
from logic_sim import ROOT, run_testbench  # noqa: E402

BENCH = ["bench/logic/fold_sequencer_modes.sv", "bench/logic/fold_sequencer_tb.sv",
         "bench/logic/fold_sequencer_harness.sv", "rtl/fold_sequencer.sv"]


def model_sources():
    sources = sorted(path.relative_to(ROOT).as_posix()
                     for path in (ROOT / "model").glob("*.sv"))
    if "model/converter_model.sv" not in sources:
        raise ReportError("model/converter_model.sv is missing")
    return sources


def main():
    try:
        text = run_testbench("logic_bench", "fold_sequencer_tb", BENCH + model_sources(),
                             "end of logic bench")
        failures = read_count(text, "failures")
        checks = read_count(text, "checks")
        conversions = read_count(text, "conversions")
        skipped = read_count(text, "skipped_folds")
    except ReportError as error:
        print(f"logic_bench: {error}")
        return 1

    for line in text.splitlines():
        if line.startswith("FAIL") or " count at " in line:
            print(line)
    print(f"conversions = {conversions}")
    print(f"skipped_folds = {skipped}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
