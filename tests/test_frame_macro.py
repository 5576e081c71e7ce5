# ---------------------------------------------------------------------------
# test_frame_macro.py  Iref probe of the extracted macro
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from frame_bench import build_deck, probed_top, reference_outputs  # noqa: E402
from frame_math import FrameError  # noqa: E402

MACRO = """* sokfoldslope, extracted by Magic
.subckt other a b
X9 iref g s vdd sky130_fd_pr__pfet_01v8 w=1 l=20
.ends
.subckt sokfoldslope vdd vss vpol we ibias clk up dn rst comp
X241 iref dn_b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X293 iref ibias xreference_aref vdd sky130_fd_pr__pfet_01v8 w=1 l=20
X12 xreference_bref ibias iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
X14 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16
Cw370 iref vdd 2.27e-15
.ends
"""


# known answer: drain on iref reads -id, source on iref reads +id
def test_pmos_on_iref_in_both_orders():
    assert reference_outputs(MACRO) == [
        "-@m.xdut.x293.msky130_fd_pr__pfet_01v8[id]",
        "+@m.xdut.x12.msky130_fd_pr__pfet_01v8_lvt[id]",
    ]


def test_macro_deck_saves_and_averages_the_devices():
    deck = build_deck(ROOT, "header.spice", "netlist.spice", 4e-9, macro=MACRO)
    assert ".save @m.xdut.x293.msky130_fd_pr__pfet_01v8[id]" in deck
    assert ("let iref_out = -@m.xdut.x293.msky130_fd_pr__pfet_01v8[id] "
            "+@m.xdut.x12.msky130_fd_pr__pfet_01v8_lvt[id]") in deck
    assert "vprobe_iref" not in deck
    assert ".subckt sokfoldslope" not in deck


# broken netlists
def test_macro_without_reference_output_fails():
    with pytest.raises(FrameError, match="no PMOS device on iref"):
        reference_outputs(MACRO.replace(" iref ", " iref_x "))


def test_empty_netlist_fails():
    with pytest.raises(FrameError):
        reference_outputs("")


# the schematic top keeps its wire estimates
def test_schematic_top_gets_wire_estimates():
    top = probed_top(ROOT)
    assert top.index("cw_isns  isns  vss 15f") < top.index(".ends sokfoldslope")
    assert top.count("cw_") == 6
