# ---------------------------------------------------------------------------
# test_frame_bench.py  frame processes side by side or one after another
# ---------------------------------------------------------------------------

import os
import pathlib
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from frame_bench import (build_deck, check_sequencer_images, frames_at_once,  # noqa: E402
                         probed_top, run_frames)
from frame_math import FrameError  # noqa: E402

# Stands in for ngspice: reads the sensor current from the deck and prints
# a count from it after a delay. FAKE_MODE picks a broken run.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, re, sys, time
deck = open(sys.argv[2]).read()
current = float(re.search(r"\\.param sensor_current=(\\S+)", deck).group(1))
mode = os.environ.get("FAKE_MODE", "good")
if (current > 0 and mode == "signal_fails") or (current == 0 and mode == "zero_fails"):
    print("frame error: operating point has WE at 0.73 V")
    sys.exit(1)
time.sleep(float(os.environ.get("FAKE_SECONDS", "1")))
count = 3 + round(current * 128 / 5e-9)
if current > 0 and mode == "garbled":
    print("count = 1O7")
else:
    print(f"count = {count}")
print("up_clocks = 128")
print(f"iref_na = {5.0 + current * 1e9:.3f}")
print("supply_ua = 27.5")
print("we_drift_mv = 0")
print("residue_mv = -1.8")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "runs"


def frames(folder, at_once=None):
    return run_frames(ROOT, folder, "header.spice", "netlist.spice",
                      {"zero": 0.0, "signal": 4e-9}, at_once=at_once)


# known answer
def test_each_run_gets_its_own_current(fake_ngspice):
    figures = frames(fake_ngspice)
    assert figures["zero"]["count"] == 3
    assert figures["signal"]["count"] == 105
    assert figures["signal"]["iref_na"] == pytest.approx(9.0)
    deck = (fake_ngspice / "signal" / "frame.sp").read_text()
    assert ".param sensor_current=4e-09" in deck


def test_runs_overlap(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_SECONDS", "2")
    start = time.monotonic()
    frames(fake_ngspice)
    assert time.monotonic() - start < 3.5


def test_one_at_a_time_runs_in_turn(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_SECONDS", "1.5")
    start = time.monotonic()
    figures = frames(fake_ngspice, at_once=1)
    assert time.monotonic() - start >= 3.0
    assert figures["signal"]["count"] == 105
    zero_end = (fake_ngspice / "zero" / "frame.log").stat().st_mtime
    signal_start = (fake_ngspice / "signal" / "frame.sp").stat().st_mtime
    assert signal_start >= zero_end


def test_frames_at_once_defaults_to_one(monkeypatch):
    monkeypatch.delenv("FRAME_AT_ONCE", raising=False)
    assert frames_at_once() == 1
    monkeypatch.setenv("FRAME_AT_ONCE", "2")
    assert frames_at_once() == 2


# broken runs
def test_frames_at_once_must_be_a_number(monkeypatch):
    monkeypatch.setenv("FRAME_AT_ONCE", "two")
    with pytest.raises(FrameError, match="whole number"):
        frames_at_once()


def test_no_frame_at_a_time_fails(fake_ngspice):
    with pytest.raises(FrameError, match="at least one frame"):
        frames(fake_ngspice, at_once=0)


def test_failed_first_run_starts_no_second(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "zero_fails")
    with pytest.raises(FrameError, match="exited with 1"):
        frames(fake_ngspice, at_once=1)
    assert not (fake_ngspice / "signal").exists()


def test_failed_run_ends_the_other(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "signal_fails")
    monkeypatch.setenv("FAKE_SECONDS", "60")
    start = time.monotonic()
    with pytest.raises(FrameError, match="exited with 1"):
        frames(fake_ngspice)
    assert time.monotonic() - start < 10


def test_garbled_count_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "garbled")
    with pytest.raises(FrameError, match="not a number"):
        frames(fake_ngspice)


def test_waves_are_written_before_the_end_of_control(tmp_path):
    from frame_bench import build_deck
    deck = build_deck(ROOT, "header.spice", "netlist.spice", 4e-9,
                      waves=str(tmp_path / "signal_wave.txt"))
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert f"wrdata {tmp_path / 'signal_wave.txt'} v(xdut.vint)" in control
    assert "wrdata" not in build_deck(ROOT, "header.spice", "netlist.spice", 4e-9)


def test_progress_lines_name_frame_and_count(tmp_path, monkeypatch):
    import frame_bench
    log = tmp_path / "progress.log"
    monkeypatch.setenv("FRAME_PROGRESS", str(log))
    frame_bench.progress("zero frame at tt_27C_1v80: ended after 3.7 min, count 3")
    frame_bench.progress("signal frame at tt_27C_1v80: ended after 5.1 min, count 105")
    lines = log.read_text().splitlines()
    assert len(lines) == 2
    assert lines[0].endswith("zero frame at tt_27C_1v80: ended after 3.7 min, count 3")
    assert lines[1].endswith("count 105")


# the reference probe
def test_reference_probe_splices_the_top(tmp_path):
    deck = build_deck(ROOT, "header.spice", "netlist.spice", 1e-9)
    assert "vprobe_iref iref_probe iref 0" in deck
    assert "xreference ibias iref_probe " in deck
    assert "i(v.xdut.vprobe_iref)" in deck


def test_reference_probe_needs_the_reference(tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "sokfoldslope.sp").write_text(
        ".subckt sokfoldslope vdd vss\n.ends\n")
    with pytest.raises(FrameError, match="reference exactly once"):
        probed_top(tmp_path)


def test_missing_sequencer_image_stops_the_bench(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "frame_circuit.cir").write_text(
        'a1 [a] [b] sequencer\n.model sequencer d_cosim simulation="ivlng" '
        'sim_args=["$ROOT/build/rtl/fold_sequencer_short.vvp"]\n')
    with pytest.raises(FrameError, match="make rtl"):
        check_sequencer_images(tmp_path)
    image = tmp_path / "build" / "rtl" / "fold_sequencer_short.vvp"
    image.parent.mkdir(parents=True)
    image.write_text("")
    check_sequencer_images(tmp_path)
